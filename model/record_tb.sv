// Drives the ERMOT model with a tone or through the self-test and writes what it does.
`timescale 1ns / 1ps

`ifndef ERMOT_CORNER_PARAMS
`define ERMOT_CORNER_PARAMS .VREF_V(0.55)
`endif

module record_tb #(
    parameter int IDEAL = 0   // 1: OTAs of infinite gain, bandwidth and swing
);

    logic       clk = 1'b1;
    logic       pd = 1'b1;
    logic       test = 1'b0;
    real        in_diff = 0.0;
    logic       run;
    logic [5:0] trim;
    real        out_diff;
    logic       en;
    logic       osc;
    logic       done, pass;

    generate
        if (IDEAL) begin : ideal
            ermot_model #(.OTA_GAIN(1e15), .OTA_GBW_HZ(1e15), .OTA_SLEW_V_PER_S(1e15),
                          .OTA_SWING_V(1e6), .OTA_LIMIT_V(1e6)) dut (.*);
        end else begin : corner
            ermot_model #(`ERMOT_CORNER_PARAMS) dut (.*);
        end
    endgenerate

    controller control (.clk(clk), .en(en), .osc(osc), .run(run), .trim(trim), .done(done),
                        .pass(pass));

    always #500 clk = ~clk;

    // SETTINGS
    string  mode;
    string  path;
    real    level, amplitude, frequency;
    real    test_us, wake_us;
    integer settle, clocks;
    integer handle;
    integer clock;

    // Input as G samples it: the value at the next CLK rising edge
    function automatic real stimulus(real time_ns);
        return level + amplitude * $sin(6.283185307179586 * frequency * 1e-9 * time_ns);
    endfunction

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "tone";
        if (!$value$plusargs("out=%s", path)) path = "record.txt";
        if (!$value$plusargs("level=%f", level)) level = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
        if (!$value$plusargs("wake_us=%f", wake_us)) wake_us = 2.0;
        if (!$value$plusargs("test_us=%f", test_us)) test_us = 14.73;
        if (!$value$plusargs("settle=%d", settle)) settle = 200;
        if (!$value$plusargs("clocks=%d", clocks)) clocks = 1000;
        handle = $fopen(path, "w");
        if (handle == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end
    end

    // STIMULUS
    initial begin
        #(1000.0 * wake_us) pd = 1'b0;
    end

    initial begin
        #1;
        if (mode == "selftest") begin
            #(1000.0 * test_us - 1.0) test = 1'b1;
        end
    end

    always @(negedge clk) in_diff = stimulus($realtime + 500.0);

    // RECORD
    // Tone: one line a clock from the wake plus settle, with the sample G took at the last CLK
    // rising edge and the output V2 left by that p2. Self-test: the controller's pins a clock.
    initial begin
        real sampled;
        clock = 0;
        if (mode == "selftest") $fdisplay(handle, "time_us en run trim osc done pass");
        else $fdisplay(handle, "clock input output");
        wait (!pd);
        forever begin
            @(posedge clk);
            sampled = in_diff;
            @(negedge clk);
            #1;
            clock = clock + 1;
            if (mode == "selftest")
                $fdisplay(handle, "%.1f %0d %0d %0d %0d %0d %0d", ($realtime - 1.0) / 1000.0, en, run,
                          trim[5] ? -int'(trim[4:0]) : int'(trim[4:0]), osc, done, pass);
            else if (clock > settle)
                $fdisplay(handle, "%0d %.12e %.12e", clock - settle, sampled, out_diff);
            if (clock == settle + clocks) begin
                $fclose(handle);
                $display("RECORD %s %0d clocks", path, clocks);
                $finish;
            end
        end
    end

endmodule
