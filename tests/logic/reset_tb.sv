// Reset test of the self-test controller: outputs defined from power-up by en low, and kept known while running.
`timescale 1ns / 1ps

module reset_tb;

    // Left undriven on purpose, so that clk, en and osc start as X like every register.
    logic       clk;
    logic       en;
    logic       osc;
    logic       run;
    logic [5:0] trim;
    logic       done;
    logic       pass;

    controller dut (.clk(clk), .en(en), .osc(osc), .run(run), .trim(trim), .done(done), .pass(pass));

    integer checks;
    integer unknowns;            // summed over the checks after en first went low
    integer clocks;
    integer random_state;
    logic   clock_running;

    function automatic integer unknown_outputs();
        logic [8:0] pins;
        integer total;
        pins = {run, trim, done, pass};
        total = 0;
        for (int i = 0; i < 9; i++) begin
            if (pins[i] !== 1'b0 && pins[i] !== 1'b1) total = total + 1;
        end
        return total;
    endfunction

    task automatic check(input string phase, input logic counted);
        integer found;
        found = unknown_outputs();
        if (counted) begin
            $display("check %0d %s clock %0d en %b unknown %0d", checks, phase, clocks, en, found);
            checks = checks + 1;
            unknowns = unknowns + found;
        end else begin
            $display("before reset %s en %b unknown %0d", phase, en, found);
        end
    endtask

    // CLOCK
    // CLK high is p1. The first rising edge comes after en is low, so the clear comes from en alone.
    always begin
        wait (clock_running);
        clk = 1'b1;
        #500;
        clk = 1'b0;
        #500;
    end

    // OSC STIMULUS
    // A fixed-seed random decision, taken just after CLK rises like the comparator's latch.
    always @(posedge clk) begin
        #20;
        osc <= $random(random_state) & 1;
    end

    // CHECKS WHILE RUNNING
    always @(negedge clk) begin
        #1;
        if (en === 1'b1) begin
            clocks = clocks + 1;
            check("running", 1'b1);
        end
    end

    initial begin
        checks = 0;
        unknowns = 0;
        clocks = 0;
        random_state = 7;
        clock_running = 1'b0;

        // Power-up, every register unknown
        #10;
        check("power-up", 1'b0);

        // en low with no clock yet
        #90 en = 1'b0;
        #10;
        check("en-low", 1'b1);

        // Clock runs with en still low
        clock_running = 1'b1;
        repeat (4) begin
            @(negedge clk);
            #1 check("en-low-clocked", 1'b1);
        end

        // en rises just after a rising edge, as the sampled TEST does
        @(posedge clk);
        #100 en = 1'b1;
        repeat (330) @(negedge clk);
        #2;
        check("finished", 1'b1);

        // en falls in mid-sequence of a second run
        @(posedge clk);
        #100 en = 1'b0;
        #10 check("cleared", 1'b1);
        @(posedge clk);
        #100 en = 1'b1;
        repeat (120) @(negedge clk);
        #300 en = 1'b0;
        #10 check("cleared", 1'b1);

        $display("reset checks %0d unknown %0d", checks, unknowns);
        $finish;
    end

endmodule
