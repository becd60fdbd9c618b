// Self-test sequencer: relay hold, signed offset-trim search, forced reversal and four-period count.
`timescale 1ns / 1ps

module controller #(
    parameter int HOLD = 40,          // clocks with the relay still before the search
    parameter int BIT_CLOCKS = 2,     // clocks per trim bit
    parameter int BAND_LOW = 206,     // four-period count that passes, inclusive
    parameter int BAND_HIGH = 218,
    parameter int TIMEOUT = 250       // clocks after the reversal
) (
    input  logic       clk,
    input  logic       en,
    input  logic       osc,
    output logic       run,
    output logic [5:0] trim,
    output logic       done,
    output logic       pass
);

    typedef enum logic [1:0] {HOLDING, SEARCHING, COUNTING, FINISHED} state_t;

    state_t     state;
    logic [7:0] timer;       // hold and bit clocks, then clocks since the reversal
    logic       negative;
    logic [4:0] magnitude;
    logic [4:0] probe;       // magnitude bit under trial, one-hot
    logic       previous;    // osc at the last falling edge
    logic       started;
    logic [2:0] edges;       // osc edges after the first one, modulo 8
    logic [7:0] count;       // clocks since the first edge

    logic       edge_seen;
    logic       keep;
    logic [8:0] next_count;

    assign trim = {negative, magnitude};
    assign edge_seen = osc != previous;
    assign next_count = count + 9'd1;

    // A trial bit stays while the trimmed sense keeps the sign found first.
    assign keep = osc == negative;

    // Every register moves on the falling clock edge, between p1 and p2, so an output never
    // changes inside p2. The trim set here is seen in this clock's p2 and its decision is
    // sampled at the next falling edge. en low clears at once, so the outputs are defined from
    // the moment the supply comes up, before the first clock edge.
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            state     <= HOLDING;
            timer     <= '0;
            negative  <= 1'b0;
            magnitude <= '0;
            probe     <= '0;
            previous  <= 1'b0;
            started   <= 1'b0;
            edges     <= '0;
            count     <= '0;
            run       <= 1'b0;
            done      <= 1'b0;
            pass      <= 1'b0;
        end else begin
            case (state)

                // HOLD
                HOLDING: begin
                    if (timer == 8'(HOLD - 1)) begin
                        negative  <= osc;
                        magnitude <= 5'b10000;
                        probe     <= 5'b10000;
                        timer     <= '0;
                        state     <= SEARCHING;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end

                // TRIM SEARCH
                SEARCHING: begin
                    if (timer == 8'(BIT_CLOCKS - 1)) begin
                        magnitude <= (keep ? magnitude : magnitude & ~probe) | (probe >> 1);
                        probe     <= probe >> 1;
                        timer     <= '0;
                        if (probe[0]) begin
                            // The reversal drives osc low, the level it is compared with, so the
                            // count starts at the loop's first own crossing, half a period later.
                            // The half-period right after the kick starts from the held state and
                            // runs short.
                            previous <= 1'b0;
                            run      <= 1'b1;
                            state    <= COUNTING;
                        end
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end

                // COUNT
                COUNTING: begin
                    timer    <= timer + 8'd1;
                    previous <= osc;
                    if (started) begin
                        count <= next_count[7:0];
                        if (edge_seen) edges <= edges + 3'd1;
                    end else if (edge_seen) begin
                        started <= 1'b1;
                    end

                    if (started && edge_seen && edges == 3'd7) begin
                        done  <= 1'b1;
                        pass  <= next_count >= 9'(BAND_LOW) && next_count <= 9'(BAND_HIGH);
                        state <= FINISHED;
                    end else if ((started && next_count > 9'(BAND_HIGH)) || timer == 8'(TIMEOUT - 1)) begin
                        done  <= 1'b1;
                        state <= FINISHED;
                    end
                end

                // RESULT
                default: ;
            endcase
        end
    end

endmodule
