// Real-number model of the ERMOT analog circuit: clock generator, biquad core, comparator and relay.
`timescale 1ns / 1ps

module ermot_model #(
    // capacitor counts in 100 fF units (benches/ratios.inc)
    parameter int  UNITS_A = 4, UNITS_B = 32, UNITS_C = 4, UNITS_D = 30, UNITS_F = 6, UNITS_G = 4,
    // OTA figures from the block benches (model/corners/typical.svh)
    parameter real OTA_GAIN = 7982.0,          // DC gain at the balanced output, V/V
    parameter real OTA_GBW_HZ = 7.98e6,        // the slower OTA's loop unity-gain frequency, integrating
    parameter real OTA_SLEW_V_PER_S = 1.25e6,  // a side
    parameter real OTA_SWING_V = 0.26,         // a side, where the DC gain has fallen by 6 dB
    parameter real OTA1_OFFSET_V = 0.0, OTA2_OFFSET_V = 0.0,
    parameter real VREF_V = 0.55,              // relay amplitude, differential
    parameter real OTA_SWING_EXPONENT = 9.2,   // sharpness of the gain's fall with output
    parameter real OTA_LIMIT_V = 0.57,         // hard output limit a side
    // comparator and relay (benches/ratios.inc, spice/comparator.sp)
    parameter real SENSE_WEIGHT = 1.0 / 7.0,   // Cs2 / Cs1
    parameter real TRIM_LSB_V = 0.5e-3,        // referred to V1
    parameter real COMPARATOR_OFFSET_V = 0.0,  // referred to V1
    parameter int  RELAY_POLARITY = 1,         // 1: a relay step after a decision of 1 moves V1 up
    // clock generator
    parameter real NONOVERLAP_NS = 10.0,
    parameter real SETTLE_NS = 480.0,          // time an OTA has to settle in its phase
    parameter real BIAS_START_NS = 1000.0
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       test,
    input  real        in_diff,
    input  logic       run,
    input  logic [5:0] trim,
    output real        out_diff,
    output logic       en,
    output logic       osc
);

    localparam real A = UNITS_A, B = UNITS_B, C = UNITS_C, D = UNITS_D, F = UNITS_F, G = UNITS_G;
    localparam real TAU_S = 1.0 / (6.283185307179586 * OTA_GBW_HZ);
    localparam real SLEW = 2.0 * OTA_SLEW_V_PER_S;   // differential
    localparam real LIMIT = 2.0 * OTA_LIMIT_V;

    // BIAS
    // biasok rises a start-up time after PD falls. A shorter release never reaches it.
    logic bias_good;

    assign #(BIAS_START_NS, 0) bias_good = !pd;

    // PHASES
    // Each phase rises a non-overlap gap after its CLK edge and falls on the edge itself.
    logic p1, p2;

    assign #(NONOVERLAP_NS, 0) p1 = clk && !pd;
    assign #(NONOVERLAP_NS, 0) p2 = !clk && !pd;

    // TEST SAMPLING
    logic test_first, test_second;   // ts1 and ts2 of the clock generator
    logic clear;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            test_first  <= 1'b0;
            test_second <= 1'b0;
        end else begin
            test_first  <= test;
            test_second <= test_first;
        end
    end

    assign clear = pd || !bias_good || test_first != test_second;

    // RESET SYNCHRONISER
    // Four set latches, open in turn on CLK high and low, release the reset at the second
    // falling CLK edge after clear ends.
    logic sync1, sync2, sync3, released;
    logic reset;

    always_latch begin
        if (clear) begin
            sync1    <= 1'b0;
            sync2    <= 1'b0;
            sync3    <= 1'b0;
            released <= 1'b0;
        end else begin
            if (clk) sync1 <= 1'b1;
            if (!clk && sync1) sync2 <= 1'b1;
            if (clk && sync2) sync3 <= 1'b1;
            if (!clk && sync3) released <= 1'b1;
        end
    end

    assign reset = !released;
    assign en = test_second && !reset;

    // RELAY
    // Cleared high in reset. Its first update after run is forced low and sets the kick latch,
    // so the loop starts from rest; every later one follows the decision.
    logic decision;
    logic relay_clock;
    logic relay, kick;

    assign relay_clock = p2 && en && run;

    always_ff @(posedge relay_clock or posedge reset) begin
        if (reset) begin
            relay <= 1'b1;
            kick  <= 1'b0;
        end else begin
            relay <= kick && decision;
            kick  <= 1'b1;
        end
    end

    // The controller takes the decision itself. The OSC pin, held low until the kick, is not modelled.
    assign osc = decision;

    // OTA
    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real ota_gain(real output_diff);
        return OTA_GAIN / (1.0 + (magnitude(output_diff) / (2.0 * OTA_SWING_V)) ** OTA_SWING_EXPONENT);
    endfunction

    // Differential virtual-ground voltage that holds the output, with its sign reversed
    function automatic real ground_error(real output_diff);
        return output_diff / ota_gain(output_diff);
    endfunction

    function automatic real limited(real output_diff);
        return output_diff > LIMIT ? LIMIT : (output_diff < -LIMIT ? -LIMIT : output_diff);
    endfunction

    // Output that balances the virtual ground's charge:
    // feedback (v + e(v)) + shunt e(v) = charge, with e the ground error
    function automatic real balanced(real feedback, real shunt, real charge);
        real output_diff;
        output_diff = charge / feedback;
        repeat (6) output_diff = (charge - shunt * ground_error(output_diff)) / feedback
                                 - ground_error(output_diff);
        return limited(output_diff);
    endfunction

    // Linear settling with the loop's time constant, slewing first while the step is too large
    function automatic real settled(real start, real target);
        real step, size, linear_size, slewing, left;
        step = target - start;
        size = magnitude(step);
        linear_size = SLEW * TAU_S;
        if (size <= linear_size) left = size * $exp(-1e-9 * SETTLE_NS / TAU_S);
        else begin
            slewing = (size - linear_size) / SLEW;
            if (1e-9 * SETTLE_NS <= slewing) left = size - SLEW * 1e-9 * SETTLE_NS;
            else left = linear_size * $exp(-(1e-9 * SETTLE_NS - slewing) / TAU_S);
        end
        return step >= 0.0 ? target - left : target + left;
    endfunction

    // CORE STATE
    real v1, v2;              // OTA1 and OTA2 outputs, differential
    real input_held;          // G's sample of the input, normal mode
    real relay_level;         // G's bottom plate in test, differential
    real relay_applied;       // relay level whose charge D already holds
    real sense;
    event core_settled;

    assign relay_level = relay ? VREF_V : -VREF_V;

    initial begin
        v1 = 0.0;
        v2 = 0.0;
        input_held = 0.0;
        relay_applied = VREF_V;
        sense = 0.0;
        out_diff = 0.0;
    end

    // RESET OF THE INTEGRATORS
    // Virtual grounds to VSS and both output pairs shorted. G, held in test, keeps the relay's level.
    always @(posedge reset) begin
        v1 = 0.0;
        v2 = 0.0;
        out_diff = 0.0;
    end

    // P1: OTA1 INTEGRATES ON D
    // C delivers V2 from p2 and G the inverted input. In test G stays on the virtual ground.
    always @(negedge p1) begin
        real charge;
        if (reset) v1 = 0.0;
        else begin
            charge = D * (v1 + ground_error(v1)) + C * (v2 + OTA1_OFFSET_V);
            if (test_second) charge = charge + G * ground_error(v1);
            else charge = charge + G * (OTA1_OFFSET_V - input_held);
            v1 = settled(v1, balanced(D, G + C, charge));
        end
    end

    // P2: RELAY STEP, OTA2 INTEGRATES ON B
    // The relay moves G's bottom plate as p2 rises, and with G held on OTA1's virtual ground
    // the step lands on D. A then delivers V1 and F damps B.
    always @(negedge p2) begin
        real charge;
        if (reset) begin
            v1 = 0.0;
            v2 = 0.0;
        end else begin
            if (test_second && relay_level != relay_applied) begin
                charge = D * (v1 + ground_error(v1)) + G * ground_error(v1)
                         + RELAY_POLARITY * G * (relay_level - relay_applied);
                v1 = settled(v1, balanced(D, G, charge));
            end
            charge = B * (v2 + ground_error(v2)) - A * (v1 - OTA2_OFFSET_V) + F * OTA2_OFFSET_V;
            v2 = settled(v2, balanced(B + F, A, charge));
        end
        relay_applied = relay_level;
        input_held = in_diff;
        out_diff = v2;
        sense = v1 + SENSE_WEIGHT * v2 + trim_offset(trim) + COMPARATOR_OFFSET_V;
        -> core_settled;
    end

    // COMPARATOR
    // Trim code {sign, magnitude}, where the sign bit subtracts the magnitude
    function automatic real trim_offset(logic [5:0] code);
        return (code[5] ? -1.0 : 1.0) * code[4:0] * TRIM_LSB_V;
    endfunction

    // Decides as p2 falls, and stays low while disabled.
    always @(core_settled or negedge en) begin
        decision <= en && sense > 0.0;
    end

endmodule
