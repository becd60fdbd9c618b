// Directed testbench for the self-test controller, driven by plusargs from tests/test_controller.py.
`timescale 1ns / 1ps

module controller_tb;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       osc = 1'b0;
    logic       run;
    logic [5:0] trim;
    logic       done;
    logic       pass;

    controller dut (.clk(clk), .en(en), .osc(osc), .run(run), .trim(trim), .done(done), .pass(pass));

    // STIMULUS SETTINGS
    real    offset;          // sense offset in trim LSB
    integer early;           // before the reversal: 0 comparator, 1 toggling
    integer late;            // after it: 0 loop, 1 stuck low, 2 stuck high, 3 toggling
    integer loop_count;      // clocks across the four periods counted
    integer lead;            // clocks from the reversal to the loop's first crossing
    integer clocks;          // falling edges since en rose
    integer decisions;       // decisions since the reversal
    integer run_clock;
    integer done_clock;
    integer errors;
    logic [5:0] held_trim;

    function automatic real trim_value(logic [5:0] code);
        return code[5] ? -real'(code[4:0]) : real'(code[4:0]);
    endfunction

`include "loop_decision.svh"

    always #500 clk = ~clk;

    // COMPARATOR
    // The latch strobes just after CLK rises, on the trim that p2 saw.
    always @(posedge clk) begin
        #20;
        if (run !== 1'b1) begin
            if (early == 1) osc <= ~osc;
            else osc <= offset + trim_value(trim) > 0.0;
        end else begin
            case (late)
                1:       osc <= 1'b0;
                2:       osc <= 1'b1;
                3:       osc <= decisions % 2 == 1;
                default: osc <= loop_decision(decisions, loop_count, lead);
            endcase
            decisions = decisions + 1;
        end
    end

    // MONITOR
    always @(negedge clk) begin
        #1;
        if (en) clocks = clocks + 1;
        if (run && run_clock < 0) begin
            run_clock = clocks;
            held_trim = trim;
        end
        if (en && run_clock >= 0 && (!run || trim !== held_trim)) begin
            $display("ERROR run or trim moved after the reversal at clock %0d", clocks);
            errors = errors + 1;
        end
        if (done && done_clock < 0) done_clock = clocks;
        if (!done && pass) begin
            $display("ERROR pass without done at clock %0d", clocks);
            errors = errors + 1;
        end
        if (done_clock >= 0 && !done) begin
            $display("ERROR done fell at clock %0d", clocks);
            errors = errors + 1;
        end
        if ((^{run, trim, done, pass}) === 1'bx) begin
            $display("ERROR unknown output at clock %0d", clocks);
            errors = errors + 1;
        end
    end

    initial begin
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("early=%d", early)) early = 0;
        if (!$value$plusargs("late=%d", late)) late = 0;
        if (!$value$plusargs("count=%d", loop_count)) loop_count = 212;
        if (!$value$plusargs("lead=%d", lead)) lead = 27;
        clocks = 0;
        decisions = 0;
        run_clock = -1;
        done_clock = -1;
        errors = 0;

        // en rises just after a rising edge, as the sampled TEST does
        repeat (3) @(posedge clk);
        #100 en = 1'b1;
        repeat (420) @(posedge clk);

        $display("RESULT trim=%0d run_clock=%0d done_clock=%0d done=%0d pass=%0d errors=%0d",
                 $rtoi(trim_value(held_trim)), run_clock, done_clock, done, pass, errors);

        // A falling en clears every output at the next falling edge
        en = 1'b0;
        @(negedge clk);
        #1;
        $display("CLEARED run=%0d trim=%0d done=%0d pass=%0d", run, trim, done, pass);
        $finish;
    end

endmodule
