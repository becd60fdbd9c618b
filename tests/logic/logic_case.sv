// One self-test case: the controller closing the loop around the model, or around a directed stimulus.
`timescale 1ns / 1ps

module logic_case #(
    parameter NAME = "typical",
    parameter CORNER = "typical",         // model/corners file
    parameter SCENARIO = "loop",          // loop, stuck_low, stuck_high, toggling, pd_test, test_drop, directed
    parameter EXPECT = "pass",            // pass, fail, cleared, report
    parameter int UNITS_A = 4, UNITS_B = 32, UNITS_C = 4, UNITS_D = 30, UNITS_F = 6, UNITS_G = 4,
    parameter real OTA1_OFFSET_V = 0.0,
    parameter real OTA2_OFFSET_V = 0.0,
    parameter int DIRECTED_COUNT = 212,   // clocks across the four periods of the directed loop
    parameter bit DIRECTED_EARLY = 1'b0,  // directed osc toggling every clock before the reversal
    parameter real END_US = 480.0
) (
    input  logic clk,
    output logic finished,
    output logic missed
);

    localparam int DONE_LIMIT = 300;      // clocks from en, the time-out's end
    localparam int LEAD = 27;             // directed loop, clocks from the reversal to its first crossing
    localparam real TEST_US = 14.73;      // in a p2, as the transistor self-test record
    localparam real PD_TEST_US = 5.73;
    localparam real WAKE_US = 2.0;
    localparam real PD_WAKE_US = 60.0;
    localparam real DROP_US = 200.73;     // about 130 clocks after the reversal

    logic       pd = 1'b1;
    logic       test = 1'b0;
    real        in_diff = 0.0;
    real        out_diff;
    logic       en;
    logic       osc;
    logic       run;
    logic [5:0] trim;
    logic       done;
    logic       pass;

    controller control (.clk(clk), .en(en), .osc(osc), .run(run), .trim(trim), .done(done), .pass(pass));

    // DIRECTED LOOP OR MODEL
    // Each corner file defines the same macro, so it is included where it is used and dropped
    // after; CASE_MODEL is the one model instance that every corner's branch takes.
`define CASE_MODEL \
        ermot_model #(`ERMOT_CORNER_PARAMS, .UNITS_A(UNITS_A), .UNITS_B(UNITS_B), .UNITS_C(UNITS_C), \
                      .UNITS_D(UNITS_D), .UNITS_F(UNITS_F), .UNITS_G(UNITS_G), \
                      .OTA1_OFFSET_V(OTA1_OFFSET_V), .OTA2_OFFSET_V(OTA2_OFFSET_V)) model ( \
            .clk(clk), .pd(pd), .test(test), .in_diff(in_diff), .run(run), .trim(trim), \
            .out_diff(out_diff), .en(en), .osc(osc));
    if (SCENARIO == "directed") begin : stimulus
        logic directed_en = 1'b0;
        logic directed_osc = 1'b0;
        integer decisions = 0;

`include "loop_decision.svh"

        always @(posedge clk) begin
            #20;
            if (run !== 1'b1 && DIRECTED_EARLY) begin
                directed_osc <= ~directed_osc;
            end else if (run !== 1'b1) begin
                directed_osc <= (trim[5] ? -real'(trim[4:0]) : real'(trim[4:0])) + 3.2 > 0.0;
            end else begin
                directed_osc <= loop_decision(decisions, DIRECTED_COUNT, LEAD);
                decisions = decisions + 1;
            end
        end

        initial begin
            #(TEST_US * 1000.0);
            @(posedge clk);
            #100 directed_en = 1'b1;
        end

        assign en = directed_en;
        assign osc = directed_osc;
    end else if (CORNER == "slow") begin : slow
`include "slow.svh"
        `CASE_MODEL
`undef ERMOT_CORNER_PARAMS
    end else if (CORNER == "fast") begin : fast
`include "fast.svh"
        `CASE_MODEL
`undef ERMOT_CORNER_PARAMS
    end else begin : typical
`include "typical.svh"
        `CASE_MODEL
`undef ERMOT_CORNER_PARAMS
    end
`undef CASE_MODEL

    // INPUT TONE
    // 10 kHz at 0.3 V peak differential, as in the transistor self-test record
    always #50 in_diff = 0.3 * $sin(2.0 * 3.14159265358979 * 10.0e3 * $realtime * 1.0e-9);

    // FORCED OSC
    // Forced on the net at the controller's input, over the model's own decision, from power-up.
    logic toggle = 1'b0;
    always @(posedge clk) #20 toggle <= ~toggle;

    initial begin
        if (SCENARIO == "stuck_low") force osc = 1'b0;
        if (SCENARIO == "stuck_high") force osc = 1'b1;
        if (SCENARIO == "toggling") force osc = toggle;
    end

    // PD AND TEST
    initial begin
        if (SCENARIO == "pd_test") begin
            #(PD_TEST_US * 1000.0) test = 1'b1;
            #((PD_WAKE_US - PD_TEST_US) * 1000.0) pd = 1'b0;
        end else if (SCENARIO != "directed") begin
            #(WAKE_US * 1000.0) pd = 1'b0;
            #((TEST_US - WAKE_US) * 1000.0) test = 1'b1;
            if (SCENARIO == "test_drop") begin
                #((DROP_US - TEST_US) * 1000.0) test = 1'b0;
            end
        end
    end

    // MONITOR
    integer clocks = 0;          // falling edges with en high, as the controller sees them
    logic   en_in_p1 = 1'b0;
    integer run_clock = -1;
    integer done_clock = -1;
    real    done_us = -1.0;
    integer errors = 0;
    logic   started_in_pd = 1'b0;
    logic   running_at_drop = 1'b0;
    logic   done_after_drop = 1'b0;
    logic   cleared_after_drop = 1'b0;
    logic   en_seen_low = 1'b0;
    logic [5:0] held_trim;

    task automatic error(input string what);
        if (errors < 4) $display("  %s: %s at %0.2f us", NAME, what, $realtime / 1000.0);
        errors = errors + 1;
    endtask

    // en is read in the middle of p1, since the model may move it on the falling edge itself.
    always @(posedge clk) #250 en_in_p1 = en;

    always @(negedge clk) begin
        #400;
        if (en === 1'b0) en_seen_low = 1'b1;
        if (en_in_p1 === 1'b1) clocks = clocks + 1;

        // Power-down
        if (pd && (en !== 1'b0 || run !== 1'b0 || done !== 1'b0)) started_in_pd = 1'b1;

        // Sequence
        if (en === 1'b1 && run === 1'b1 && run_clock < 0) begin
            run_clock = clocks;
            held_trim = trim;
        end
        if (en === 1'b1 && run_clock >= 0 && (run !== 1'b1 || trim !== held_trim))
            error("run or trim moved after the reversal");
        if (en === 1'b1 && done === 1'b1 && done_clock < 0) begin
            done_clock = clocks;
            done_us = $realtime / 1000.0 - 0.4;
        end
        if (pass === 1'b1 && done !== 1'b1) error("pass without done");
        if (en === 1'b1 && done_clock >= 0 && done !== 1'b1) error("done fell");
        if (en_seen_low && (^{run, trim, done, pass}) === 1'bx) error("unknown output");
        if (SCENARIO != "directed" && en_seen_low && ^{en, osc} === 1'bx) error("unknown en or osc");

        // TEST dropped
        if (SCENARIO == "test_drop" && !test) begin
            if ($realtime < (DROP_US + 1.0) * 1000.0 && $realtime > DROP_US * 1000.0)
                running_at_drop = run === 1'b1 && done === 1'b0;
            if ($realtime > (DROP_US + 5.0) * 1000.0 && $realtime < (DROP_US + 6.0) * 1000.0)
                cleared_after_drop = {en, run, trim, done, pass} === 10'b0;
            if ($realtime > DROP_US * 1000.0 && done !== 1'b0) done_after_drop = 1'b1;
        end
    end

    // VERDICT
    function automatic logic expected();
        logic finished_in_time;
        finished_in_time = done === 1'b1 && done_clock >= 0 && done_clock <= DONE_LIMIT;
        if (errors != 0) return 1'b0;
        if (SCENARIO == "directed" && done_clock != run_clock + 1 + LEAD + DIRECTED_COUNT) return 1'b0;
        if (SCENARIO == "pd_test" && started_in_pd) return 1'b0;
        case (EXPECT)
            "pass":    return finished_in_time && pass === 1'b1;
            "fail":    return finished_in_time && pass === 1'b0;
            "cleared": return running_at_drop && cleared_after_drop && !done_after_drop;
            default:   return 1'b1;
        endcase
    endfunction

    initial begin
        logic [5:0] shown;
        string verdict;
        finished = 1'b0;
        missed = 1'b0;
        #(END_US * 1000.0);
        shown = run_clock >= 0 ? held_trim : trim;
        missed = EXPECT != "report" && !expected();
        if (EXPECT == "report") verdict = "reported";
        else if (missed) verdict = "MISSED";
        else verdict = "ok";

        // -1 stands for a clock or time that never came
        $display("case %0s expect %0s done %b pass %b count %0d trim %0d run_clock %0d done_clock %0d done_us %0.2f errors %0d result %0s",
                 NAME, EXPECT, done, pass, control.count,
                 shown[5] ? -$signed({1'b0, shown[4:0]}) : $signed({1'b0, shown[4:0]}),
                 run_clock, done_clock, done_us, errors, verdict);
        finished = 1'b1;
    end

endmodule
