# ERMOT

ERMOT is a fully differential switched-capacitor low-pass biquad with a built-in oscillation
self-test, for the photodiode monitor channel of an optical-link transceiver on IHP SG13G2. It is
a Fleischer-Laker biquad (LP3) with a 20 kHz Butterworth corner and unity DC gain set by capacitor
ratios, untrimmed, clocked at 1 MHz from 1.08 to 1.32 V and -40 to 85 C. In test the low-pass
rule of Kac and Novak ("Reconfiguration Schemes of SC Biquad Filters for Oscillation Based Test",
section 2.2) turns the filter into an oscillator whose period checks the capacitor ratios.

Every analog block is hand-written SPICE on the kit's sg13_lv devices and cap_cmim capacitors.

## Block diagram

```
           +--------------------------------- core -----------------------------------+
 INP/INN --+-[G]--> OTA1 (integrates on D, p1) --V1--[A]--> OTA2 (integrates on B, p2) -+--> OUTP/OUTN
           |  ^                   ^                                      |  [F] damping  |
           |  | relay in test     +-------------[C] own switches <-------+               |
           +--|------------------------------------------------------------------------+
              |                        V1, V2
              +-- clkgen relay <-- comparator (sense V1 + V2/7, auto-zeroed, trimmed) --> OSC
 CLK, PD, TEST --> clkgen: p1/p2, early copies, reset, test decode --> every switch
 bias: beta multiplier, start-up, biasok --> OTA1, OTA2, comparator;  VREF --> common mode
 controller (SystemVerilog): en, decision --> run (relay hold), trim --> comparator; DONE, PASS
```

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential input, common mode at VREF |
| OUTP, OUTN | output | differential output V2, valid at the end of p2 (sample just before CLK rises). It steps at the start of each phase and settles within the phase |
| VREF | input | 0.55 V from the system, signal and output common mode, relay level in test |
| CLK | input | 1 MHz, 50% duty; p1 while high |
| PD | input | 1 = power-down: no current, filter state reset |
| TEST | input | 1 = oscillation self-test |
| OSC | output | comparator decision, one per clock; low until the self-test loop starts |
| DONE, PASS | output | self-test verdict from the controller; PASS = 1 only with a count in the band |

## Design

- The filter counts are A = C = G = 4, B = 32, D = 30 and F = 6 units of 100 fF a side. The ideal
  z-domain gain is -2.99 dB at 20 kHz and the formula period of the self-test is 53.0 clocks
  (`python3 design/ratios.py` prints these and the loop sweeps).
- The OTA inputs sit at VSS, so every top-plate switch is an NMOS and the OTAs have PMOS input
  pairs. Bottom plates switch between the signal and VREF through transmission gates.
- In test, G's switches hold it as an unswitched capacitor between the relay and OTA1, C keeps
  its own switches, and the relay drives G's bottom plates to VREF or VSS, crossed between the
  sides, from the decision. A relay step then moves V1 by G/D of the step in the direction of the
  decision just made, which the loop needs to oscillate near the formula's frequency. The
  comparator decides as p2 falls and the relay moves at the next p2 rising edge.
- The comparator senses V1 + V2/7 on whole units (Cs1 = 7 and Cs2 = 1 a side), the cheapest
  whole-unit ratio that the calculator's offset sweep found clearly better than 6 to 1. Its offset trim
  (trim5 the sign, trim4 to trim0 the magnitude) moves one 100 fF unit per bit beside Cs1 from
  VREF in p1 to a tap 2^k x 3.5 mV below VREF in p2, which is 2^k x 0.5 mV at V1. The n side moves
  for a positive trim and the p side for a negative one. The taps are on an rppd string from
  VREF that draws about 1.2 uA, and only while the comparator is enabled. The output latch takes
  its set inputs only in p1, so the decision holds through the relay's sampling edge.
- The OTA's folding sinks are wide (22.4 and 11.2 um at 4 um) so that their Vdsat stays under
  the fold level when hot. The fold reference is a sink replica pushed into triode plus an rppd
  drop, which follows the sinks' Vdsat over corners.
- TEST is sampled at CLK rising and again one clock later. While the two samples differ the
  reset is cleared, so both TEST edges reset the integrators for about two and a half clocks,
  and the second sample, not the pin, drives the comparator enable, G's and C's switch modes and
  the relay inside that reset. Power-down clears both samples, and that clear holds whether CLK
  runs or rests at either level. The relay register's clock is p2 gated by en and by the
  controller's run, and OSC is held low until the forced reversal.
- Power-down and reset tie the virtual grounds to VSS and short each output pair, so every wake
  starts from zero. The relay register is set during reset and its first update is forced low, so
  the self-test starts even when TEST is already high at wake-up.
- The clock generator gates each early phase from CLK with a NAND3 and ends the late phase
  through one slow-rise stage (a weak PMOS charging a 100 fF unit), so the early copy leads the
  late falling edge. The other phase waits for a second slow-rise stage, the non-overlap. The
  reset synchroniser is four set latches that stop switching once released.
- Every whole-circuit bench includes a step limiter (`benches/steplimit.inc`): small sine
  sources into 1 pF capacitors that touch nothing in the circuit, switched on inside windows, so
  that ngspice's truncation-error check holds the step near 1 ns over the first 31 ns after each
  clock edge, where all phase edges fall, near 0.25 ns over the clock's own ramp, where the reset
  synchroniser's latches flip, and through the bias start-up. Breakpoints every nanosecond over
  the first 12 ns of each edge (`benches/breakpoints.inc`), where the late phases fall and the
  comparator latch regenerates, restart the integration there. Without these the PSP devices'
  Newton iterate diverges on a sharp phase edge and ngspice stops with "timestep too small".
- Every whole-circuit record ramps the supplies from zero in 1 us with PD high (`tran ... uic`,
  `benches/powerup.inc`), with the step limiter held near 1 ns through the ramp. A start from the
  operating point solved with PD high saved no time, and at -40 C that operating point does not
  converge (gmin and source stepping fail, and ngspice falls back to a transient start).
  ngspice keeps its default charge tolerance: at 1e-12 C the records were up to 2.35 times
  cheaper, but latches flipped inside a single step and the self-test failed
  (Design failures, "Simulation cost and stops").
- Both configurations run ngspice with `method=gear reltol=1e-4 trtol=30`. A clean-clone run with
  3e-4 for the whole circuit took 26% fewer Newton iterations, but two self-test records stopped
  with "timestep too small", and the drawn core's own gain record, which kept 3e-4, stopped at
  slow once its stimulus changed, so both went back to 1e-4 (Design failures, "Simulation cost and stops").
- Besides the self-test records of the sign-off, which enter TEST in a p2, `make selftest-cases`
  (`design/selftest_cases.toml`, outside CI) runs five more at typical. One sets TEST at 1.5 us,
  in power-down, half a microsecond before PD falls. Three enter TEST 5 ns before the CLK rising
  edge that samples it, 12 ns after that edge where p1 begins, and in the middle of p1 (bench
  parameter `test_us`). The fourth (`selftest_dc`) adds a DC error at the
  sense point from the forced reversal on, once the trim is held: 2.53 nA into the p side's
  sense top plate, which moved the comparator bench's trip point by 1.650 mV at V1, 0.3% of the
  relay's 0.55 V step. The self-test benches share `benches/selftest.inc`. In `make
  selftest-cases` at 038ab4a (schematic, 1739 to 1766 CPU-s each) the last four passed with -1.84%
  (54 clocks), DONE at 309.5 and 310.5 us for the entries and 308.5 us with the DC error. The
  power-down case alone, with `signoff sim` at 253971f on the extracted core, passed with -1.84%
  and DONE at 296.5 us (1915 CPU-s).
- The planted circuit fault `relay_drive_uncrossed` wires the relay switches of G's bottom plates
  uncrossed, so a relay step moves V1 against the decision; the loop-sign row must fail on it.
  It makes the same slip in the core's schematic and in its layout script, and its rerun draws
  and extracts the core again, so the loop-sign benches simulate the faulted layout.

## Self-test controller

The controller (`rtl/controller.sv`) sequences the self-test once the sampled TEST is high and
the reset is released. It runs in every transient through `d_cosim` and Icarus
(`spice/controller.sp`, built by `make rtl`).

| port | direction | function |
|---|---|---|
| clk | input | CLK; every register moves on its falling edge, between p1 and p2 |
| en | input | clock generator's `en`; low clears the controller at once |
| osc | input | comparator decision, 1 when the trimmed sense is positive |
| run | output | low holds the relay at its reset level; rises once, after the trim |
| trim[5:0] | output | sign and magnitude of the offset trim at the comparator input, held through the count |
| done, pass | output | verdict; pass is 1 only for a count inside the band |

- The relay is held for 40 clocks while the filter settles to its own DC state. A signed
  successive-approximation search then sets the trim, two clocks a bit. A trim code set at a
  falling edge is seen in that clock's p2, and its decision is sampled at the next falling edge.
- run rises with the last trim bit, and the relay's first update after it is the forced reversal.
  The reversal drives osc low, and the count starts at the loop's first crossing half a period
  later. The half-period right after the kick starts from the held state and runs about two
  clocks short, which would put a 2% integrator loss on the band's low edge.
- done rises after four periods with pass = 1 for 206 to 218 clocks, at clock 293 at the latest
  from en in the calculator. A count past 218 ends with pass = 0 at once, and no crossing within
  250 clocks of the reversal ends it at clock 300.
- The trim LSB is 0.5 mV referred to V1 (range +-15.5 mV, 6.1 sigma of the sense offset). The
  calculator chose the hold as the longest whose time-out still ends by clock 300, and checked
  that it settles the held sense to a quarter LSB by the last trim decision.

### Controller views

- The `logic` bench (`benches/logic.py`) builds two Icarus benches. The reset test
  (`tests/logic/reset_tb.sv`) starts the controller with every input unknown, clears it with `en`
  low, then runs 330 clocks with a random `osc` and two drops of `en`, and counts the outputs that
  are X or Z at each check (`logic.reset_unknowns`). The self-checking bench
  (`tests/logic/logic_tb.sv`) runs the controller around the real-number model in 25 cases and
  counts those that miss their expected verdict (`logic.failures`): the loop at each corner's model
  parameters, A, C and F one unit up and down (caught), B and D one unit up and down (printed, not
  judged), OTA2 offsets that take the trim to either end of its range, OSC stuck high, stuck low
  and toggling every clock, TEST set during power-down, TEST dropped in mid-count, and directed
  counts of 205, 206, 218 and 219 clocks at the band's edges.
- The `flow` bench (`flow/run.sh`) takes the controller through the kit's stock OpenROAD flow
  (`flow/config.mk`, `flow/controller.sdc`, two cores), then times the routed block at the kit's
  slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one loaded at a time, with a 5%
  derate, and reads the detailed router's violations. The outputs must settle within 5 ns after
  CLK falls, so that nothing changes inside p2. The library has no falling-edge flip-flop, so the
  flow places a clock inverter beside each of the 38 registers.
- The planted logic fault `band_one_clock_off` compares the band with the count before its last
  increment; the directed band-edge cases of the `logic` bench fail on it.

## Real-number model

`model/ermot_model.sv` models the analog circuit around the controller in SystemVerilog with
`real` state, in Icarus: the TEST samplers and the reset release of the clock generator, the
FLB's charge equations in each phase, the comparator's trimmed sense V1 + V2/7, and the relay on
L = G in test. Each OTA leaves its output over its gain as charge on the virtual ground, settles
with one time constant after slewing, and loses gain with output swing as
A0 / (1 + (v / swing)^n), up to a hard limit. The OTA figures come from block benches at each
corner on signoff's netlist (`model/corner_params.py`): gain and bandwidth from the `stability`
deck, the gain against output and OTA2's slew in p2 from `benches/otalarge.sp`. The model takes
the decision itself as OSC and does not model the pin's gating before the kick.

The `model` bench (`model/bench.py`) runs those block benches at its corner, writes the
parameters, runs the model for THD at 5 kHz and 0.4 Vpp differential (20 coherent cycles, 500
clocks after the wake) and for the gain at 20 kHz relative to DC, and runs the gain bench's whole
circuit on transistors beside them. `model.gain_err_db` is the model's gain at 20 kHz relative
to DC less the transistors'. With ideal OTAs the model's gain at 20 kHz matches the calculator's
z-domain transfer within 1e-12 dB, and its self-test sequence (trim, decisions and DONE clock)
equals the calculator's (`tests/test_model.py`). `model/corners/*.svh` keep each corner's
parameters for the `logic` bench, made by `make model-corners`.

| corner | OTA gain | loop bandwidth | slew, a side | swing, a side (gain down 6 dB) |
|---|---|---|---|---|
| typical | 7982 | 7.98 MHz | 1.25 V/us | 0.260 V |
| slow | 11335 | 6.86 MHz | 0.84 V/us | 0.212 V |
| fast | 5627 | 9.48 MHz | 1.84 V/us | 0.215 V |

The planted circuit fault `ota_fold_reference_double` draws the OTA's fold reference resistor
twice its length (`tests/faults/ota_fold_reference_double.patch`). The boosters then hold the fold
nodes twice as far above the sink replica, and the swing shrinks most at fast. In runs of the
whole model bench on a copy with the fault (2026-12-25, schematic), the OTA read a swing of 0.187,
0.217 and 0.062 V a side and a gain of 7122, 11113 and 537 at typical, slow and fast. The model's
THD read -93.8, -109.9 and -30.6 dB, so the THD row fails at fast, and the clean-clone run at
0a999bc caught it so. Its rerun of the model bench kept `faults` going for 13.5 minutes, so it
runs with `--release` only until the records cost less (`fault_circuit_model` in
`signoff/pending`). Three times the length had
left the fast corner without a value (Design failures, "Planted fault for the model"). The THD
measurement counts the 2nd to the 10th harmonic. It leaves every higher harmonic out of the
record's floor as well, so a clipped tone still gives a figure.

## Layout

The core is drawn by `layout/core.py`, a klayout.db script that places the kit's PCells one at a
time and wires them in drawn metal (`make layout` writes `build/layout/core.gds`, `make snapshot`
redraws `doc/core_layout.png`). Device sizes sit in tables at the top of the script and must follow
`spice/core.sp` and `spice/ota.sp`, which LVS checks.

- Devices stand in rows. Gates drop on Metal2 to a channel of Metal3 tracks below the row, drains
  and sources rise to one above it, and a vertical Metal4 trunk for each net on the right joins the
  channels. The ports are labelled on these trunks.
- Each side's 80 units of the capacitor array (D, B, G, C, A and F) fill an 8 by 10 grid in
  mirrored pairs about its centre, so every ratio is common-centroid. A ring of dummy units, both
  plates on VSS, surrounds each grid. Top plates leave on TopMetal1 and drop through TopVia1 beside
  the bottom plate.
- The two halves are routed alike. Every virtual ground and top plate runs between two VSS
  tracks, in each channel and in the trunk corridor, so no two of them and no other signal lie
  side by side. They take the tracks nearest the row, which keeps their own straps short. Every
  other net runs beside its twin, with VSS on the outer side of the pair. The tracks of a pair
  span the union of both nets' pins and their trunks the same height, so the p and n wires have
  the same length and the same neighbours. The VSS tracks run past the last trunk and land on
  every VSS trunk they cross.
- Top plates are kept off the bottom-plate wires. With the two plates' tracks side by side, G
  coupled 16 fF a unit across itself against about 0.9 fF for D and B, a 9% ratio error.
- Taps flank the output reset switches. Each switch joins the two outputs of one OTA, and without
  the tap V1 and V2 would run side by side on one half only.
- Each OTA's input pair is interdigitated (tail halves at the ends, ABBA in pieces of two fingers)
  and its folding sinks are common-centroid, one finger a piece.
- Substrate and n-well ties are placed at least every 15 um along each row for latch-up. The
  n-well tie sits mid-row, because its buried layer must lie inside the one the DRC deck derives
  from the well.

The whole circuit simulates the core as signoff extracts it from this layout (Magic,
capacitance only), reduced by `layout/reduce.py` (`make core-netlist`). Magic gives one device a
finger and keeps the dummy units of the ring. The reduction merges the fingers of each transistor
(same model, gate, bulk and length, and the same two nets at drain and source, in either order)
into one device whose w and junction areas and perimeters are the sums, with each finger's drain
and source taken to the net it sits on, and whose `ng` counts the fingers, so the kit's PSP model
sees the drawn finger width. It drops the 80 dummy units whose plates both sit on VSS and keeps
every wiring capacitor. The 256 fingers become 146 devices, as many as in the schematic. signoff
checks the reduced netlist against the schematic and Magic's capacitance (`pex`, 16548 fF of
wiring). A merged device draws its mismatch once, for its whole area, as the schematic's does.

We compare the halves on the extracted core by summing the coupling capacitors of each net pair
against the pair with p and n swapped. Before the halves were routed alike the worst pairs
differed by 100 fF on the outputs to VSS and by 35 to 50 fF on couplings that one half had and
the other lacked. Every pair now agrees within 2 fF or 5%.

| Coupling (fF) | p side before | n side before | p side now | n side now |
|---|---|---|---|---|
| V1 to VSS | 98.9 | 199.4 | 484.1 | 489.4 |
| V2 to VSS | 112.0 | 178.6 | 509.4 | 515.9 |
| vg1 to vg2, same side | 128.1 | 78.1 | 16.2 | 16.1 |
| V2 to bottom plate of A | 50.0 | 0.6 | 0.7 | 0.6 |
| VREF to input | 45.3 | 0.6 | 0.7 | 0.8 |

The shields and the longer n-side tracks cost area and load. The core grew from 303 by 538 um
to 326 by 709 um, and the wiring capacitance of each output rose to about 1 pF and that of each
virtual ground to about 0.7 pF, almost all of it to VSS.

The couplings of 2 to 16 fF left between a virtual ground and another signal are equal on both
sides. Those to VDD and between the two inputs of one OTA come from the input pair. The rest
appear to lie in the array itself, where neighbouring units face each other across a 1.8 um gap.
D and B meet at 32 unit edges a side, and their top plates couple 16 fF.

## Commands

- `make` runs the gain and self-test records of the whole circuit at typical side by side, prints
  the CPU time of each record every minute while they run (`tools/watch.sh`), then their figures.
- `make test` regenerates the calculator's include, builds the controller, runs the unit tests and
  `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` and its own
  CPU time, children included.
- `make selftest-seeds` runs the self-test at typical on ten mismatch samples drawn apart from the
  sign-off's (`--seed 2`), outside CI; its last run is written up in `doc/` under "Self-test on
  further mismatch samples": all ten ran to their end and passed with 54 clocks, with SPARSE 1.3
  at 62125a1, with KLU at 6f7e97f and on the extracted core at aecd870.
- `make model` runs the model alone at typical on the committed corner file (about 2 s);
  `make model-corners` remakes `model/corners/*.svh` from the block benches (about 2 minutes).
- `make flow` takes the controller through the stock OpenROAD flow and times it (about 100 s).
- `make plots` runs three transistor records at typical (`design/plots.toml`) and the model,
  and draws the datasheet's plots into `doc/` (`design/plots.py`, which needs matplotlib).
- `make layout` draws the core (`build/layout/core.gds`); `make snapshot` redraws its picture.
- `make core-netlist` extracts the drawn core with `signoff extract` (Magic, capacitance only,
  through `design/extract.toml`) and reduces it with `layout/reduce.py` into
  `build/extracted/core_reduced.spice`, the core that every whole-circuit bench and the core's own
  gain bench simulate. `make`, `make test` and the other simulation targets run it first.
- `make crossings` runs the block benches at the crossings of the ranges (`doc/crossings.rst`).
- `make selftest-cases` runs the five self-test cases of the design review outside CI (TEST set in
  power-down, entry at three more clock phases, and a DC error at the sense point), about 30
  CPU-min each.
- `make sweep` runs the calculator's offset-seed sweep of the self-test sequence (about 70 s) and
  keeps its output in `build/sweep.txt`.

`signoff` is a tool this project needs: it is the project's sign-off and is installed on the
machine (`signoff help` is its manual). Only a last line of `SIGNOFF PASS` is signed off. While any
row or part stands in `signoff/pending` the verdict is `SIGNOFF OPEN`.

The project also needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog
(`iverilog`, `vvp` and the `ivlng` library that ngspice loads), KLayout with the kit's PCells,
Magic and Netgen (for `signoff extract`),
Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` with the kit's platform, Python 3
with numpy, and pytest, which `.ci/run` installs. `make plots` also needs matplotlib.

## Results

The figures below come from one clean-clone `.ci/run` of 35b54e2, started on 2026-12-27 at 00:52
on an 8-core machine with no other simulation on it (another sign-off run was started for 25 s
at 00:53 and stopped with no simulation of its own running). It took 76.6 minutes of wall time, nearly all
of it `make test`, which printed 575.9 CPU-min, children included. The 223 unit tests passed.
`signoff run` ended `SIGNOFF PASS` for the drawn core and `SIGNOFF PASS` for the whole circuit:
every row passed (`spec` took 73.2 minutes), and the three planted faults of the whole circuit
that CI runs were caught (`faults`, 2.9 minutes). The model's planted fault runs with
`--release` only: in the clean-clone run of 0a999bc it was caught, and its rerun of the model
bench at three corners kept `faults` going for 13.5 of that run's 89.3 minutes
(`fault_circuit_model` in `signoff/pending`). The commits after 35b54e2 change documents only. A
second clean-clone `.ci/run`, of f706f77 from 02:12 the same night, alone on the machine,
ended `SIGNOFF PASS` for both configurations with every figure identical in 73.3 minutes and
547.8 CPU-min.
In `signoff/ermot.toml` every whole-circuit bench simulates the drawn core, extracted by signoff
(capacitance only) and reduced by `layout/reduce.py` (below, "The drawn core in the whole
circuit"); the bias block, clock generator and comparator are schematics, and so are the OTA and
bias in their block benches. The drawn core's own gain rows run on the same reduced netlist.
Typical is tt, 1.20 V, 27 C; slow is ss, 1.08 V, -40 C; fast is ff, 1.32 V, 85 C. CPU time is
that of each record's ngspice process (`cpu_s`), with the records sharing the 8 cores. No record
stopped with "timestep too small" or ran out of time. The datasheet (`doc/datasheet.md`) gives
the same figures by corner.

| figure | limit | result | source | records, CPU-s each |
|---|---|---|---|---|
| DC gain, offset cancelled (`gain.dc_db`) | -0.1 to 0.1 dB | -0.0190 to -0.0013 dB at -40, 27 and 85 C at each corner; -0.0131 to -0.0041 dB over seeds 1 to 5 | extracted core | 15 of 65 us, 359 to 396 |
| output offset (`gain.offset_mv`) | none | +0.044 to +0.147 mV at the corners; -5.21 to +3.10 mV over seeds 1 to 5 | extracted core | the same |
| gain at 20 kHz relative to DC (`gain.rel_20k_db`) | -3.35 to -2.65 dB | -2.9917 to -2.9803 dB at the corners and temperatures; -2.9898 to -2.9793 dB over seeds 1 to 5 | extracted core | the same |
| self-test (`selftest.pass`, `selftest.fosc_err_pct`) | pass 1, -3 to 3% | pass 1, -1.84% (54 clocks a period), DONE at 309.5 us at typical, slow and fast and at seeds 1 to 8 and 10, 310.5 us at seed 9 | extracted core | 13 of 315 us, 1663 to 1833 |
| wake-up (`wakeup.t_us`) | at most 100 us | 57.0 us at typical and fast, 58.0 us at slow | extracted core | 3 of 170 us, 906 to 929 |
| supply current while filtering | at most 200 uA | 84.0 uA at typical | extracted core | 2 of 78 us, 274 to 284 |
| supply current in power-down, TEST low, CLK running (`power.ipd_ua`) | at most 1 uA | 0.452 uA at fast | extracted core | the same |
| supply current in power-down: TEST high with CLK running, CLK stopped high with TEST high, and with TEST low again | at most 1 uA each | 0.442, 0.418 and 0.417 uA at fast | extracted core | the same |
| loop sign (`loopsign.sense_sign`, `calculator_agrees`) | 1 | 1 and 1 at each corner | extracted core | 3 of 14.5 us, 86 to 93 |
| THD at 5 kHz, 0.4 Vpp differential (`model.thd_db`) | at most -60 dB | -120.8, -107.6 and -101.7 dB at typical, slow and fast | model | block benches |
| model minus transistors at 20 kHz (`model.gain_err_db`) | -0.2 to 0.2 dB | -0.0019, -0.0078 and +0.0006 dB at typical, slow and fast | model and extracted core | 3 of 65 us, 326 to 342 (transistor record) |
| phase margins of OTA1, OTA2 and the common-mode loop | 60, 60 and 50 deg | 75.9, 83.6 and 76.0 deg at the worst corner | schematic | block benches |
| output noise (estimate) | at most 300 uVrms | 144.5 to 158.0 uVrms | schematic | block bench |
| bias start-up | at most 20 us | 0.85 to 1.04 us | schematic | block bench |
| controller bench (`logic.failures`, `logic.reset_unknowns`) | 0 and 0 | 0 and 0 (25 cases) | model and RTL | Icarus, seconds |
| routed controller: setup, hold slack, route violations (`flow`) | at least 0, 0, at most 0 | 4.087 ns, 0.180 ns, 0 | routed layout | about 100 s on two cores |
| drawn core's gain at 20 kHz (`coregain`) | -3.35 to -2.65 dB | -2.9899 to -2.9804 dB; DC -0.0191 to -0.0013 dB | extracted core, filter path without the comparator | 3 of 65 us, 232 to 261 |

Three planted faults of the whole circuit were caught in this run (the bias start-up kick, the
uncrossed relay drive, drawn in the core's layout as in its schematic, and the count band one
clock off in the controller), and the drawn core's layout fault in its own configuration. The
fourth, the OTA's fold reference resistor twice its length, runs with `--release` only; in the
clean-clone run of 0a999bc it failed the model's THD row at fast with -30.6 dB, the other corners
reading -93.8 and -109.9 dB. Over the five mismatch seeds the output offset reaches 5.21 mV while
the offset-cancelled DC gain stays within 0.014 dB of unity.

### The drawn core in the whole circuit

Magic's extraction gives the core 256 MOS fingers and 257 MIM units; `layout/reduce.py` merges
the fingers into 146 devices and drops the 80 dummy units with both plates on VSS (section
"Layout"). Three 80 us gain records at typical and 27 C, started together on 2026-12-25 at 23:17
with nothing else on the machine, compare the cores (schematic run with `signoff/ermot.toml` of
44e3c0e, the extracted ones with its copies given the core's layout key, and for the reduced
one the `extracted` key as well):

| core | CPU-s | timepoints | Newton iterations | `dc_db` | `rel_20k_db` | `offset_mv` |
|---|---|---|---|---|---|---|
| schematic | 370.5 | 41225 | 136802 | -0.00243 | -2.98722 | 0.010 |
| extracted by signoff | 500.5 | 44279 | 144606 | -0.00864 | -2.98657 | 0.132 |
| extracted and reduced | 415.4 | 44425 | 145240 | -0.00863 | -2.98647 | 0.133 |

The reduction moved the gain by 0.0001 dB and saved 17% of the record. The extracted core costs
1.12 times the schematic: 8% more timepoints and 6% more Newton iterations from its wiring, and
about 6% more CPU time an iteration. In the clean-clone run of aecd870, the first on the
extracted core, the sign-off figures moved against the schematic core (clean-clone run of
6f7e97f) by -0.011 to +0.002 dB in DC gain and by +0.001 to +0.007 dB at 20 kHz at the corners
and temperatures; the output offset at the corners is about 0.1 mV where the
schematic's is a few microvolts, and the supply current while filtering is 1.5 uA higher. Over
the seeds the gain at 20 kHz moved by -0.009 to +0.016 dB and the offset reached 4.98 mV against
1.85 mV. The extracted netlist lists its devices under other names and in another order than the
schematic, so a seed need not draw the same mismatch for a device in both; these are other
samples more than a shift. The self-test, wake-up and loop-sign figures read the same as on the
schematic. A whole sign-off on signoff's own extraction, by a target since removed (`make
extracted` at c3caebf), had met all 23 rows too (Design failures, "Planted relay fault under the
extracted core").

### Simulation cost

The clean-clone `.ci/run` above took 76.6 minutes on 8 cores and `make test` printed 575.9
CPU-min, against a target of 40 minutes. The run before it, of 253971f with 80 us gain, 320 us
self-test and 98 us power records, took 98.1 minutes and 665.3 CPU-min with two more
simulations on the machine for its first 32 minutes, and CI did not finish it within its 120
minutes. Each record now ends where its measurement needs (below), and this run's records did
the same work as that run's up to their new ends: the self-test at typical took 159531
timepoints and 566894 Newton iterations to 315 us against 162181 and 574892 to 320 us, and the
typical gain record 36672 timepoints to 65 us, the same as that run's record up to 65 us. The
thirteen self-test records, 63% of the CPU time then and 67% now, set the wall time: signoff
starts records in the order of the locked rows, eight at a time, so the fifteen gain records
run first (00:53 to 01:08 in this run) and the self-test records follow in two waves of about
30 minutes each (01:01 to 02:06), with the faults after them.

On the same machine `.ci/run` took 57.5 minutes and 435.2 CPU-min at 6f7e97f on the schematic core, 69.3 and 524.0 at 0c7b528 with SPARSE 1.3, 89.3 and 614.9 at 0a999bc with the
model's planted fault in CI as well, and 109.2 and 739.0 at ac0a528, before the records were
shortened. The extracted core costs 1.12 times the schematic on the gain record side by side
(above, "The drawn core in the whole circuit"), and in the clean-clone run of aecd870 its
records took 4 to 8% more timepoints and Newton iterations than in the run of 6f7e97f (the self-test at typical
161057 timepoints and 570766 iterations against 154855 and 539890). Their CPU times rose more,
by 1.19 times for the gain records and 1.30 to 1.33 times for the others (midpoints of the
ranges in the table below). Part of
that is the machine: the schematic gain record at typical cost 370.5 CPU-s at 23:17 that evening
for the same 136802 iterations that cost 326.2 CPU-s in the run of 6f7e97f, 14% more. Two
self-test records at typical, one on each core, started together at 01:09 while eleven other
records shared the machine, cost 1547.0 CPU-s on the extracted core against 1413.9 on the
schematic (1.09 times, 570766 against 539890 iterations, the same figures); the schematic one had
cost 1242.0 CPU-s for the same iterations in the run of 6f7e97f, 14% less. So about 1.1 of the
rise comes from the core and about 1.14 from the machine, which together make the 1.27 times of
`make test`'s CPU time. The target of a third of the earlier
schematic record is far away, so `simulation_cost` stays in `signoff/pending`.

The two clean-clone runs of 0c7b528 and 6f7e97f ran alone on the same machine and differ only in
the solver of the whole-circuit decks. With KLU the records took the same timepoints and Newton iterations within 0.1% (the
self-test at typical 154855 timepoints and 539890 iterations against 154861 and 540040), so the
saving lies in factoring and solving alone, and the figures agree as said under "Results".

| records (CPU-s each) | SPARSE 1.3, 0c7b528 | KLU, 6f7e97f | KLU, extracted core, aecd870 | the same, 253971f | records cut, 35b54e2 |
|---|---|---|---|---|---|
| gain, 15 of 80 us (65 us at 35b54e2) | 354 to 404 | 306 to 342 | 368 to 400 | 418 to 537 | 359 to 396 |
| self-test, 13 of 320 us (315 us) | 1437 to 1556 | 1211 to 1273 | 1528 to 1700 | 1886 to 2049 | 1663 to 1833 |
| wake-up, 3 of 170 us | 838 to 873 | 634 to 655 | 838 to 855 | 927 to 967 | 906 to 929 |
| power, 2 of 80 us (98 us at 253971f, 78 us at 35b54e2) | 312 to 337 | 280 to 285 | 372 to 379 | 436 to 464 | 274 to 284 |
| loop sign, 3 of 14.5 us | 82 to 87 | 69 to 73 | 91 to 95 | 100 to 105 | 86 to 93 |
| model's transistor record, 3 of 80 us (65 us) | 366 to 374 | 320 to 326 | 412 to 432 | 490 to 536 | 326 to 342 |
| drawn core's gain (`coregain`), 3 of 80 us (65 us) | 371 to 393 | 307 to 327 | 245 to 267 | 281 to 289 | 232 to 261 |
| `make test`, CPU-min and wall minutes | 524.0, 69.3 | 435.2, 57.5 | 550.7, 73.3 | 665.3, 98.1 | 575.9, 76.6 |

In the first two runs the drawn core's gain bench ran on signoff's own extraction of the core, in
the last three on the reduced one. Part of each change between columns is the machine, whose cost
an iteration has moved by 14% and more from one evening to the next (above).

The records now
last as long as their measurements need: the gain fit models the filter's natural response from
the wake and from the DC step, so the gain record steps its DC level at 46.75 us and ends at
65 us (140 us, then 80 us, before), and the duty-cycled wake-up takes its final value 74 to 84 us
after its release, as the power-up case does, so that record ends at 170 us (200 us before). The
drawn core's gain bench runs the filter path, bias block, clock generator and core, without the
comparator and controller that filtering holds disabled. The self-test record ends at 315 us,
past DONE of a count at the band's upper edge (218 clocks, DONE at 310.5 us in the controller
bench); a time-out, at 317 us, leaves DONE low at the record's end, which reads as a fail. The
power record keeps each of its power-down cases and averaging windows, 20 us shorter. The gain
records of the run above read within 0.0036 dB in DC gain and 0.0016 dB at 20 kHz (at slow,
-40 C) of the 80 us records of 253971f, and the fit's misfit bar is now 0.05% (Design
failures, "Whole run past CI's time limit"); the self-test, wake-up and power figures read the
same as in that run.

The per-microsecond cost is unchanged. The table compares decks on records of the typical gain
bench at 27 C, run on 2026-12-24 (140 us records). The first three ran beside each
other; the last two ran while the clean-clone run filled the cores, the extracted one inside it. The earlier
deck is the released one before these changes (start from the supply ramp, step limiter and
breakpoints on the clock's corners, schematic core), and its stimulus holds one DC level, so its
DC figure includes the output offset. The present deck on the schematic core was run with that
same stimulus for the comparison.

| deck | core | CPU-s | timepoints | `dc_db` | `rel_20k_db` |
|---|---|---|---|---|---|
| earlier deck | schematic | 799 | 68657 | -0.002629 | -2.9848 |
| start from the operating point with PD high | schematic | 821 | 66761 | -0.002629 | -2.9848 |
| present deck (breakpoint grid 0.1 ns behind the clock) | schematic | 825 | 69810 | -0.002440 | -2.9848 |
| present deck, two DC levels, offset cancelled | schematic | 855 | 69795 | -0.0022 | -2.9885 |
| present deck, two DC levels, offset cancelled | extracted | 1237 | 75485 | -0.0086 | -2.9868 |

Most of the cost is the kit's PSP model: about three quarters of a record's CPU time is spent
evaluating its 532 transistors (schematic core) at every Newton iteration, a third of them in the
comparator, which idles in every record but the self-test's. On 12 us copies of the typical gain
record (2026-12-25), the step limiter and the breakpoint grid cost 1.56 times the Newton
iterations of ngspice's own step control (26417 against 16951), most of it the grid over the
first 12 ns of each clock edge; without them the steps follow the phase edges one after another,
not the OTAs' settling. But whole records without them stopped with "timestep too small": the
gain record at slow at 9.019 us, on the phase edges of p1 after the gap ramp, and the self-test
at fast at 0.362 us, in the supply ramp. The KLU solver, which the decks now use, saves 14 to 24% of
each record's CPU time (table above).
`reltol=1e-3` cost 383.8 CPU-s for a whole typical gain record (schematic core) but moved
`rel_20k_db` to -2.9801 dB, 0.008 dB from the 1e-4 reading (Design failures, "Simulation cost
and stops").

Two more decks were run as whole records on 2026-12-25, each beside today's deck in a clean clone
on one machine, and dropped. The trapezoidal rule took half the timepoints of a 20 us copy, but
its 20 ns steps aliased the step limiter's sines, so the limiter no longer held the supply ramp,
and copies stopped there. A truncation tolerance of 100 in place of 30 (with the limiter scaled to
keep its steps) held the gain within 0.0007 dB and the wake-up and self-test figures exactly, at
0.80 to 0.90 times the CPU time of today's records (gain 633.5 against 794.2 CPU-s at typical),
but the fast self-test record stopped at 199.004 us, and so did two of the four records of `make
selftest-seeds` that had ended when that run was stopped (Design failures, "Truncation tolerance of 100 on the whole
circuit").

### Runs outside sign-off

The self-test controller and the calculator's sequence sweep were run on their own. The sweep
takes 300 offset seeds (0.9 mV sigma for each OTA) at integrator losses of 0, 0.5, 1, 1.5 and 2% and
weights of -5%, 0 and +5%, with 0.2 mV rms of comparator noise (an estimate), and counts a case
in the window when the controller passes it by clock 300 and the settled loop stays in 206 to 218.

| check | result |
|---|---|
| Icarus directed test (`tests/test_controller.py`) | 22 passed |
| controller bench through `d_cosim` (`signoff sim ... controller`) | trim -21, pass 1, run at clock 50, done at clock 290, outputs low before the first clock edge |
| sweep with Cs1 = 6, Cs2 = 1 | 4435 of 4500 in the window; all 65 misses at 2% loss and the nominal (14) or +5% weight (51), counts down to 204 |
| sweep with Cs1 = 7, Cs2 = 1 (drawn) | 4496 of 4500; the 4 misses at zero loss and -5% weight with over 0.5 mV left after the trim, counts up to 219 |
