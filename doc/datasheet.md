# ERMOT datasheet

ERMOT is a fully differential switched-capacitor low-pass filter for the photodiode monitor
channel of an optical-link transceiver, on IHP SG13G2. It is a Fleischer-Laker biquad with a
20 kHz Butterworth corner and unity DC gain set by capacitor ratios alone, untrimmed, clocked at
1 MHz from a 1.08 to 1.32 V supply over -40 to 85 C. A built-in oscillation self-test turns the
filter into an oscillator whose period checks its capacitor ratios, counted by a small digital
controller that reports DONE and PASS.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential input, common mode at VREF |
| OUTP, OUTN | output | differential output V2, loaded by 2 pF a side in the benches, valid at the end of p2 (sample just before CLK rises). It steps at the start of each phase and settles within the phase |
| VREF | input | 0.55 V, signal and output common mode and relay level in test; driven through 1 kOhm in the benches |
| CLK | input | 1 MHz, 50% duty; p1 while high |
| PD | input | 1 = power-down |
| TEST | input | 1 = oscillation self-test |
| OSC | output | comparator decision, one per clock; low until the self-test loop starts |
| DONE, PASS | output | self-test verdict; PASS = 1 only with a count in the band |

The controller is logic for the chip's digital supply. In the benches it shares VDD.

## Modes

| PD | TEST | mode |
|---|---|---|
| 1 | x | power-down: every bias current off, clocks stopped, integrators shorted |
| 0 | 0 | filter |
| 0 | 1 | self-test |

- Power-down stops every current and ties both integrators to zero, so each wake starts from the
  same state. When PD falls the bias starts, and the reset is released at the second falling CLK
  edge after the bias is good. The output then follows the filter's own step response and is
  within 1% of its final value in under 60 us.
- TEST is sampled on CLK rising and again one clock later. Each edge of TEST resets the
  integrators for about two and a half clocks, and only the sampled TEST reconfigures the core,
  so TEST may change at any phase of the clock and also while PD is high.
- In self-test the controller holds the relay for 40 clocks, sets the comparator's offset trim by
  a signed successive-approximation search (two clocks a bit), forces one relay reversal and then
  counts clocks across four periods of OSC. DONE rises with PASS = 1 for a count of 206 to 218
  clocks (the +-3% window around four periods of the formula, 53.0 clocks each). A count past 218
  or no crossing within 250 clocks of the reversal ends with PASS = 0. A fault-free circuit counts
  216 clocks and raises DONE about 295 us after TEST is sampled.
- The filter's input is disconnected from the core in self-test; its output carries the
  oscillation.

## Performance

Every row of the specification, from the clean-clone sign-off run named under "Results" in the
README. Typical is tt, 1.20 V, 27 C; slow is ss, 1.08 V, -40 C; fast is ff, 1.32 V, 85 C. The
whole circuit runs with the drawn core extracted from its layout (capacitance only, its fingers
merged by `layout/reduce.py`), the bias block, clock generator and comparator as transistor
schematics, and the controller in Icarus; the drawn core's own rows run on the same extracted
netlist. Block benches run the OTA and bias schematics. Model figures come from the
real-number model with each corner's OTA figures from block benches at that corner.
The gain, offset and wake-up figures read OUTP and OUTN 10 ns before CLK rises, at the end of p2.

| figure | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| DC gain (offset cancelled), at -40, 27 and 85 C | -0.1 to 0.1 dB | -0.0126 to -0.0072 dB | -0.0152 to -0.0013 dB | -0.0190 to -0.0076 dB | extracted core |
| gain at 20 kHz relative to DC, at -40, 27 and 85 C | -3.35 to -2.65 dB | -2.9877 to -2.9857 dB | -2.9917 to -2.9803 dB | -2.9897 to -2.9857 dB | extracted core |
| gain at 20 kHz relative to DC, five mismatch samples | -3.35 to -2.65 dB | -2.9898 to -2.9793 dB | | | extracted core |
| self-test frequency error (54 clocks a period) | -3 to 3% | -1.84% | -1.84% | -1.84% | extracted core |
| self-test frequency error, ten mismatch samples | -3 to 3% | -1.84% in each | | | extracted core |
| self-test verdict | PASS 1 | 1 | 1 | 1 | extracted core |
| wake-up to 1% of the final output | at most 100 us | 57.0 us | 58.0 us | 57.0 us | extracted core |
| supply current while filtering | at most 200 uA | 84.0 uA | | | extracted core |
| supply current in power-down | at most 1 uA | | | 0.452 uA | extracted core |
| supply current in power-down, TEST high or CLK stopped high | at most 1 uA | | | 0.417 to 0.442 uA | extracted core |
| THD at 5 kHz, 0.4 Vpp differential | at most -60 dB | -120.8 dB | -107.6 dB | -101.7 dB | model |
| model minus transistors, gain at 20 kHz | -0.2 to 0.2 dB | -0.0019 dB | -0.0078 dB | +0.0006 dB | model and extracted core |
| output noise (estimate from kT/C and OTA .noise) | at most 300 uVrms (stretch) | 144.5 to 158.0 uVrms over the corners | | | schematic |
| phase margin, OTA1 / OTA2 / common-mode loop | 60 / 60 / 50 deg | worst 75.9 / 83.6 / 76.0 deg over the corners | | | schematic |
| bias start-up | at most 20 us | 0.85 to 1.04 us over the corners | | | schematic |
| loop sign of the self-test relay | 1 | 1 | 1 | 1 | extracted core |
| drawn core's gain at 20 kHz relative to DC | -3.35 to -2.65 dB | -2.9866 dB | -2.9804 dB | -2.9899 dB | extracted core |
| controller: failed cases of its bench, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |
| controller routed: setup and hold slack (kit's slow and fast, 5% derate), route violations | at least 0, at least 0, 0 | 4.087 ns, 0.180 ns, 0 | | | layout of the controller |

## Self-test coverage

The band catches a one-unit error of the capacitors A, C or F in either direction. One unit of
B or D is not claimed as caught, because in the calculator's table it can land inside the band.
In the model with the controller (the `logic` bench), B one unit either way and D one unit down
still pass (216, 216 and 208 clocks), and D one unit up reads 219 clocks and fails. OSC stuck at
either level or toggling every clock ends with PASS = 0.

| one unit of | A | C | F | B | D |
|---|---|---|---|---|---|
| down: count in the model, or time-out | time-out | time-out | 184 | 216 | 208 |
| up: count in the model, or time-out | 176 | 176 | time-out | 216 | 219 |
| caught | yes | yes | yes | not claimed | not claimed |

## Using the model

`model/ermot_model.sv` is a real-number SystemVerilog model of the analog circuit for system
simulation. It runs in Icarus (`iverilog -g2012`) with the controller `rtl/controller.sv` beside
it, as `model/record_tb.sv` shows. Its ports follow the circuit, with the differential input and
output as `real` and the controller's pins as logic.

| port | direction | function |
|---|---|---|
| clk, pd, test | input | CLK, PD and TEST |
| in_diff | input | INP - INN, volts |
| run, trim[5:0] | input | from the controller |
| out_diff | output | OUTP - OUTN, volts, updated as p2 ends |
| en | output | sampled TEST through the reset, to the controller |
| osc | output | comparator decision, to the controller |

Each corner's OTA figures are kept in `model/corners/{typical,slow,fast}.svh` as the macro
`ERMOT_CORNER_PARAMS`, so an instance reads `ermot_model #(`ERMOT_CORNER_PARAMS) model (...)`.
The capacitor counts (`UNITS_A` to `UNITS_G`) and the OTA offsets are parameters as well. The
model keeps the filter's charge equations in each phase, the OTA's finite gain, its settling
and slewing in a phase and its gain loss with output swing. It does not model noise, clock
feed-through, switch resistance or the OSC pin's gating before the forced reversal.

The plots below were drawn by `make plots` on 2026-12-26 at aecd870 from transistor records at
typical on the extracted core (`design/plots.toml`, the configuration of the sign-off) and from
the model with the typical corner file. The gain plot's line is the model (-2.9885 dB at 20 kHz)
and its square the transistors at 20 kHz (-2.9865 dB, from the 80 us gain record); at this size
it came out the same, byte for byte, as the plot drawn at 6f7e97f from the schematic core's
record, which read -2.9872 dB. The self-test record passed with DONE at 309.5 us and 54 clocks a
period, and the wake-up record read 56.99 us for both cases. Other simulations shared the
machine, so these records' CPU times (1600, 873 and 424 CPU-s) are not cost figures.

![Gain relative to DC, model and transistors at typical](magnitude.png)

![Self-test on transistors at typical](selftest.png)

![Wake-up on transistors at typical: power-up with -0.4 V applied, then PD and a wake to +0.04 V](wakeup.png)

![Drawn core](core_layout.png)
