// Self-checking bench of the self-test controller around the model, every case side by side.
`timescale 1ns / 1ps

module logic_tb;

    localparam int CASES = 25;

    logic clk;
    logic [CASES-1:0] finished;
    logic [CASES-1:0] missed;

    // CLOCK
    // 1 MHz, p1 while high, starting high at time zero as the transistor benches' clock
    always begin
        clk = 1'b1;
        #500;
        clk = 1'b0;
        #500;
    end

    // WORKING LOOP AT EACH CORNER
    logic_case #(.NAME("typical"), .CORNER("typical")) typical (clk, finished[0], missed[0]);
    logic_case #(.NAME("slow"), .CORNER("slow")) slow (clk, finished[1], missed[1]);
    logic_case #(.NAME("fast"), .CORNER("fast")) fast (clk, finished[2], missed[2]);

    // ONE-UNIT FAULTS
    // B and D within one unit stay inside the band in the calculator's fault table, so they are
    // printed and not judged.
    logic_case #(.NAME("a_minus_1"), .EXPECT("fail"), .UNITS_A(3)) a_minus_1 (clk, finished[3], missed[3]);
    logic_case #(.NAME("a_plus_1"), .EXPECT("fail"), .UNITS_A(5)) a_plus_1 (clk, finished[4], missed[4]);
    logic_case #(.NAME("c_minus_1"), .EXPECT("fail"), .UNITS_C(3)) c_minus_1 (clk, finished[5], missed[5]);
    logic_case #(.NAME("c_plus_1"), .EXPECT("fail"), .UNITS_C(5)) c_plus_1 (clk, finished[6], missed[6]);
    logic_case #(.NAME("f_minus_1"), .EXPECT("fail"), .UNITS_F(5)) f_minus_1 (clk, finished[7], missed[7]);
    logic_case #(.NAME("f_plus_1"), .EXPECT("fail"), .UNITS_F(7)) f_plus_1 (clk, finished[8], missed[8]);
    logic_case #(.NAME("b_minus_1"), .EXPECT("report"), .UNITS_B(31)) b_minus_1 (clk, finished[9], missed[9]);
    logic_case #(.NAME("b_plus_1"), .EXPECT("report"), .UNITS_B(33)) b_plus_1 (clk, finished[10], missed[10]);
    logic_case #(.NAME("d_minus_1"), .EXPECT("report"), .UNITS_D(29)) d_minus_1 (clk, finished[11], missed[11]);
    logic_case #(.NAME("d_plus_1"), .EXPECT("report"), .UNITS_D(31)) d_plus_1 (clk, finished[12], missed[12]);

    // SENSE OFFSET AT THE TRIM'S RANGE
    // 6.1 mV at OTA2's input is 2.5 times that at the sense, +-15.25 mV against the trim's 15.5 mV.
    logic_case #(.NAME("offset_plus"), .OTA2_OFFSET_V(6.1e-3)) offset_plus (clk, finished[13], missed[13]);
    logic_case #(.NAME("offset_minus"), .OTA2_OFFSET_V(-6.1e-3)) offset_minus (clk, finished[14], missed[14]);

    // OSC FORCED
    logic_case #(.NAME("osc_stuck_low"), .SCENARIO("stuck_low"), .EXPECT("fail")) osc_stuck_low (clk, finished[15], missed[15]);
    logic_case #(.NAME("osc_stuck_high"), .SCENARIO("stuck_high"), .EXPECT("fail")) osc_stuck_high (clk, finished[16], missed[16]);
    logic_case #(.NAME("osc_toggling"), .SCENARIO("toggling"), .EXPECT("fail")) osc_toggling (clk, finished[17], missed[17]);

    // TEST AND PD
    logic_case #(.NAME("test_in_pd"), .SCENARIO("pd_test")) test_in_pd (clk, finished[18], missed[18]);
    logic_case #(.NAME("test_dropped"), .SCENARIO("test_drop"), .EXPECT("cleared")) test_dropped (clk, finished[19], missed[19]);

    // BAND EDGES, DIRECTED
    logic_case #(.NAME("count_205"), .SCENARIO("directed"), .EXPECT("fail"), .DIRECTED_COUNT(205)) count_205 (clk, finished[20], missed[20]);
    logic_case #(.NAME("count_206"), .SCENARIO("directed"), .EXPECT("pass"), .DIRECTED_COUNT(206)) count_206 (clk, finished[21], missed[21]);
    logic_case #(.NAME("count_218"), .SCENARIO("directed"), .EXPECT("pass"), .DIRECTED_COUNT(218)) count_218 (clk, finished[22], missed[22]);
    logic_case #(.NAME("count_219"), .SCENARIO("directed"), .EXPECT("fail"), .DIRECTED_COUNT(219)) count_219 (clk, finished[23], missed[23]);

    // Edges before the reversal must not start the count, so 206 still passes at its own clock.
    logic_case #(.NAME("early_toggling"), .SCENARIO("directed"), .EXPECT("pass"), .DIRECTED_COUNT(206),
                 .DIRECTED_EARLY(1'b1)) early_toggling (clk, finished[24], missed[24]);

    initial begin
        integer failures;
        $display("logic bench %0d cases", CASES);
        wait (&finished);
        #1;
        failures = 0;
        for (int i = 0; i < CASES; i++) failures = failures + missed[i];
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
