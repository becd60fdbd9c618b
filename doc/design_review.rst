Design review
=============

The plan was reviewed before design work, and a second reading of the plan and specification
followed. Each finding is listed with its failing case, severity, fix and the test or run that
covers it. Where a cover is not built yet, its key stands in `signoff/pending`.

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 38

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A DC error of 0.6% of the relay amplitude at the comparator stops the self-test, and an
       un-zeroed 1 um2 pair has about 5.5 mV sigma.
     - blocks self-test rows
     - DC error budget at the sense point of 0.3% of Vr (1.65 mV, 3 sigma); auto-zeroed
       preamplifier; counter time-out.
     - `design/ratios.py` DC-error sweep (locks to 0.40% of Vr, 0.65% at nominal loss);
       `selftest` bench at every corner and on 10 seeds; comparator block bench (flip point within
       0.12 mV); `selftest_dc` bench at typical with 1.65 mV at V1 (0.3% of Vr) added at the
       sense point once the trim is held (`make selftest-cases`: pass 1, -1.84%);
       `logic` bench around the model with OTA2 offsets that take the trim to either end of
       its range, OSC stuck high and low, and OSC toggling every clock (`logic.failures`).
   * - The +-3% window holds only one even period when the formula period is 52.2 clocks.
     - blocks corners
     - Counts A = C = G = 4, B = 32, D = 30, F = 6 give a formula period of 53.0 clocks, so both
       even neighbours are inside at +-1.9%; decision timing fixed by the clock; weight from the
       calculator.
     - `tests/test_ratios.py` (53.0 clocks, loop within +-3%); calculator delay, weight, loss and
       DC-error sweeps; `selftest` bench.
   * - One clock of extra decision delay lets a wrong decision lock the loop at 500 kHz.
     - blocks self-test pass
     - The latch strobes as p2 falls and the relay moves at the next p2 rising edge, half a
       clock later. One clock later already fails in the calculator.
     - Calculator relay-edge table (54 of 54 wrong decisions recover at the chosen edge, 4 of 54
       one clock later); `selftest` bench entering TEST at four clock phases (the self-test
       rows, and three more at typical in `make selftest-cases`).
   * - Wake-up from power-down restarts from the old state of B and D, 107 us in the duty-cycled
       case.
     - blocks wake-up
     - Power-down and reset tie the virtual grounds to VSS and short each output pair; reset is
       released at the second falling clock edge after biasok.
     - `wakeup` bench, the worse of a start from power-up at -0.4 V and a wake to +0.04 V after
       filtering -0.4 V.
   * - The plan's example unit counts give -4.13 dB at 20 kHz.
     - minor
     - Counts chosen by the calculator.
     - `tests/test_ratios.py` known answers.
   * - CI time of about 40 whole-circuit transients was not budgeted.
     - costs margin
     - Caps on simulated time per bench; CPU time recorded per run.
     - `rusage` in every whole-circuit deck; CPU times in the README.
   * - beta times GBW was set at typical and falls by about 1.46 at slow.
     - minor
     - beta*GBW >= 3 MHz at slow with the wcs resistor and real load.
     - `stability` bench prints `bgbw1_mhz` and `bgbw2_mhz` (13.9 and 7.7 MHz at slow).
   * - OTA offsets alone put about 1.8 Vos1 + 2.5 Vos2 at the sense point in test, about 2.9 mV
       sigma with the present OTA (0.93 mV sigma), above the 0.55 mV sigma budget. Auto-zeroing
       the comparator removes none of it.
     - blocks self-test under mismatch
     - A signed digital trim at the comparator input, set by successive approximation in the
       self-test controller while the relay is held after the reset.
     - `selftest` bench on 10 seeds (row `selftest_freq_mismatch`); `logic` bench cases at the
       trim range's ends.
   * - TEST set during power-down: the loop wakes at rest, and a DC error of the decision's sign
       holds it there.
     - blocks self-test pass
     - The relay register is set during reset and its first update after release is forced low,
       a full reversal, before the comparator takes over.
     - Calculator start-from-reset cases (stuck without the reversal, 216 clocks with it);
       `selftest_entry` case with TEST set in power-down (`make selftest-cases`).
   * - The counter's time-out runs during power-down and reports a failure before the channel
       wakes.
     - blocks self-test pass
     - The counter must be held clear until the forced reversal, which comes after TEST = 1,
       PD = 0, the reset release and the trim.
     - `logic` bench: TEST set while PD is held high for 60 us, with no `en`, `run` or DONE
       before the wake and a pass after it; TEST dropped in mid-count clears every output.

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed with its netlists, benches and calculator. The findings
below are listed in the same form. Rows marked open are in `signoff/pending`.

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 38

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With the transient stops cured, OSC toggles at every clock. The relay took the inverted
       decision, and through the held G a relay step moves V1 by G/D of the step the same way as
       the relay, so the step reverses the sense at the next strobe.
     - blocks every self-test row
     - The relay register follows the decision.
     - `selftest` bench at every corner; `loopsign` deck and its row `loop_sign` at every corner
       (a relay step after a forced decision of 1 moves V1 by +148 mV at typical, schematic).
   * - "Timestep too small": a Newton iterate goes to NaN in the PSP devices on a sharp phase
       edge reached without a breakpoint. Gain at slow, power at fast and every self-test run
       stopped.
     - blocks most rows
     - A step limiter in every whole-circuit bench (`benches/steplimit.inc`) holds the step
       near 1 ns over the 31 ns after each clock edge and near 0.25 ns over the clock's ramp,
       with breakpoints every nanosecond over the first 12 ns of each edge.
     - Every whole-circuit bench at every corner in `make test`.
   * - The disabled comparator conducts 141 uA at typical (224 uA at fast and 85 C): its tails
       were clamped to VDD with the inputs at VSS.
     - blocks supply and power-down rows
     - Tails clamped to VSS with the other preamplifier nodes.
     - `power` bench, `power.idd_ua` at typical and `power.ipd_ua` at fast.
   * - OTA offsets put about 2.6 mV sigma at the sense point, against a window of +-0.40% of Vr.
     - blocks self-test under mismatch
     - A signed trim at the comparator input: 100 fF units beside Cs1 move in p2 to taps of an
       rppd string from VREF, 0.5 mV a step at V1 and about +-15.4 mV in all, set by the
       controller's successive-approximation search during the hold.
     - `comparator` bench at every corner (LSB, trip points of both signs, disabled current);
       `selftest` bench on 10 seeds (`selftest_freq_mismatch`).
   * - TEST entry is asynchronous and overdrives OTA1; the relay clock can get a runt pulse.
     - blocks self-test rows
     - TEST is sampled at CLK rising and again a clock later; while the samples differ the reset is
       cleared, and the second sample drives the whole test decode inside that reset.
     - `clkgen` bench (reset at both TEST edges, decode and relay sequence); `selftest` bench
       enters from a running filter with a tone, in a p2 at every corner, and 5 ns before, 12 ns
       after and 250 ns after a CLK rising edge at typical (`make selftest-cases`).
   * - The folding sinks sit at the triode edge when hot.
     - costs margin
     - Sinks twice as wide at the same length; the fold reference is a sink replica in triode plus
       an rppd drop, so it follows the sinks' Vdsat (36 to 48 mV above it at the three corners).
     - Operating points of the `stability` bench; `stability` at the crossings (`make crossings`).
   * - The stability bench uses an ideal bias current and OTA1's p2 load only.
     - costs margin
     - The bench runs the real bias block, OTA1 integrating in p1 and holding in p2 with the
       filter's and the test's loads, and OTA2 in p2. `pm1_deg` is the worst of OTA1's three.
     - `stability` bench at every corner.
   * - Whole-circuit simulation costs 6.5 CPU-s per simulated us.
     - blocks CI time
     - Partly fixed. A clock generator whose edges end within 21 ns, so the step is held short
       over 31 ns of each edge; the disabled comparator no longer conducts; a step limiter, with a
       breakpoint grid over the first 12 ns of each edge. The trim, the TEST samplers and the controller brought it
       back, and it stands at 5.8 CPU-s per us for the self-test at typical on the extracted core
       (clean-clone run of 35b54e2, eight records sharing the cores), against the target of 3
       (pending). `reltol=3e-4` cut the Newton
       iterations by 26%, but two self-test records stopped with it (Design failures, "Simulation cost and stops"), and
       so did the drawn core's gain record at slow, so both configurations run at 1e-4.
     - CPU time of every whole-circuit run, in its log and in the README.
   * - Non-overlap of 6.1 ns at slow against the budget of 10 ns; stale comments; the power-down
       current read while the OTA bias still decays.
     - minor
     - Non-overlap 11.7 ns at slow with the present clock generator; the stale comments mended;
       the power bench also prints the floor over the last 2 us (`ipd_floor_ua`).
     - `clkgen` block bench at every corner; `power` bench.
   * - The comparator's V2 sense capacitor is 82 fF and the OTAs' CMFB and booster capacitors
       55 fF, under the 100 fF unit.
     - blocks the capacitor rule
     - Sense caps of 7 and 1 units a side (w = 1/7), chosen by the calculator's sweep over 6:1
       (65 of 4500 cases out of the window against 4); CMFB sense, refresh and booster caps and
       the bias block's detector cap of 100 fF units.
     - `tests/test_netlists.py` checks every cap_cmim of `spice/` and the sense caps' units.
   * - At the fast corner the comparator's decision flipped for a few ns at every p2 rising edge,
       where the relay register samples it: the latch reset and the input step both start there.
     - blocks self-test rows
     - The output latch takes its set inputs only in the auto-zero phase (p1).
     - `comparator` bench at fast (a flipped decision fails its measurement).
   * - The counter would be released before the loop starts.
     - blocks self-test pass
     - The controller ignores OSC until the reversal, and the OSC pin is held low until then.
     - `tests/test_controller.py` (OSC toggling before the reversal); `clkgen` bench
       (`osc_hold_mv`).

Review of the changed self-test plan
------------------------------------

The plan's self-test and mode changes that followed the first review were read again against the
specification, with the netlists traced and the calculator run. The findings are listed in the
same form.

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 38

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The comparator is non-inverting and the relay took the inverted decision, so with G held
       the relay step reversed the sense at every clock (the 500 kHz lock). The calculator
       treated the held G as inverting.
     - blocks every self-test row
     - The relay follows the decision. The calculator takes the netlist's polarity and writes it
       into its include.
     - `loopsign` deck (forces one decision; its measurement fails when the V1 step or the sense
       step disagrees with the calculator), run by `make test`; `tests/test_ratios.py` shows the
       2-clock lock for the opposite polarity.
   * - A sense level stored once on capacitors is wiped by the comparator's per-clock auto-zero.
     - blocks the self-test under mismatch
     - No stored level. A signed 5-bit trim at the comparator input, set by successive
       approximation in the controller while the relay is held, and held by logic through the
       count.
     - Calculator sweep of 300 offset seeds with loss and weight (`make sweep`); `selftest`
       bench on 10 seeds.
   * - A stored level droops at fast and 85 C (time constant about 34 us against a 2 ms count).
     - blocks the self-test under mismatch
     - As above; the trim is a logic state and cannot droop.
     - `selftest` bench at fast.
   * - Reset, hold, a skipped period and four periods need about 375 us against a 270 us cap.
     - blocks self-test pass and CI time
     - Hold of 40 clocks, 2 clocks a trim bit, count from the loop's first crossing after the
       reversal with no skipped period; done by clock 300 from the reset release; the record
       runs to 315 us, past the latest DONE of a count in the band.
     - `selftest` bench (`selftest.done_us`); CPU times in the README.
   * - The counter is released before the loop starts, so decisions in the reset, hold and trim
       reach it (188, 223 or 250 clocks on good dice).
     - blocks self-test pass
     - The controller is clear until en and ignores OSC until the reversal, and the OSC pin is
       held low until the forced reversal.
     - `tests/test_controller.py` (OSC toggling before the reversal); `clkgen` bench
       (`osc_hold_mv`).
   * - The TEST pin drove the test decode directly.
     - blocks self-test rows
     - TEST is sampled at CLK rising and again a clock later. While the samples differ the reset
       is cleared, and the second sample drives the comparator enable, G's and C's switch modes
       and the relay, inside the reset.
     - `clkgen` bench (`rst_entry_ns`, `rst_release_test_ns`, `rst_exit_ns`, decode and relay
       sequence); `selftest` bench enters from a running filter.

Review of the self-test, the corners and the drawn core
-------------------------------------------------------

The whole circuit with the controller, the trim and the drawn core was reviewed with the runs behind
it. The findings are listed in the same form. Rows marked open are in `signoff/pending`.

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 38

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The drawn core was not put back into the whole circuit, so no whole-circuit row saw the
       0.7 pF of wiring on each virtual ground and the 1 pF on each output.
     - blocks every whole-circuit row
     - Fixed. `signoff/ermot.toml` gives the core its layout key and the netlist that
       `layout/reduce.py` makes from signoff's extraction, with each transistor's fingers merged
       and the shorted dummy units dropped (1.12 times the schematic's CPU time on a gain record
       side by side, against 1.35 for signoff's own extraction). Every whole-circuit row was met
       on it in the clean-clone run of aecd870 (73.3 minutes on 8 cores).
     - `make test`: every whole-circuit row of `signoff/ermot.toml`; `tests/test_reduce.py` for
       the reduction.
   * - A whole-circuit record costs several CPU-s per simulated us, and CI sits at the edge of
       its walls.
     - blocks CI time
     - Partly fixed. Each deck prints the CPU time of its ngspice process (`cpu_s`), and `make`
       runs its two records side by side. A charge tolerance of 1e-12 C made records up to 2.35
       times cheaper but flipped latches inside a single step, so ngspice's default stays, and
       the operating-point start saved no time. On the extracted core a typical gain record
       costs 1104 CPU-s, 1.38 times the schematic record of the earlier deck (799 CPU-s side by
       side), against a target of a third; its cost is per iteration, from one device a finger,
       the dummy MIM units and the wiring capacitors. About three quarters of the CPU time is
       the kit's PSP model, evaluated for all 532 transistors at each Newton iteration;
       `reltol=1e-3` moved the gain at 20 kHz by 0.008 dB and was not taken (Design failures,
       "Simulation cost and stops"). A clean-clone `make test` at
       424b845, schematic core, took 81.3 minutes on 8 cores against a target of 40, and
       109.2 minutes at ac0a528 with the model's, the controller's and the flow's benches.
       The records were then cut to what their measurements need: the gain record to 80 us,
       its fit opening at 15 us on the filter's natural response, the wake-up record to
       170 us, and the drawn core's gain bench to the filter path without the comparator; a
       clean-clone `make test` at e5cc7f2 took 81.9 minutes and 588 CPU-min with other
       simulations beside it part of the time. The step forcing costs 1.56 times the
       iterations, but records without it stopped within 10 us. The whole-circuit decks then
       took KLU in place of SPARSE 1.3, with the same timepoints and the gain within 0.0002 dB: a clean-clone
       `make test` at 6f7e97f, alone on the machine, took 57.5 minutes and 435.2 CPU-min
       against 69.3 and 524.0 at 0c7b528. With the extracted core in every whole-circuit record
       (aecd870) it took 73.3 minutes and 550.7 CPU-min, on a machine that ran 14% slower an
       iteration that evening. With the gain record cut to 65 us, the self-test to 315 us and
       the power record to 78 us, a clean-clone run at 35b54e2 took 76.6 minutes and
       575.9 CPU-min.
     - CPU time of every record in its log (`cpu_s`) and in the README; `make test` prints its
       total. Open (`simulation_cost`).
   * - The simulator stop moves with every change, so no record is safe.
     - blocks every whole-circuit row
     - Fixed at its cause in the deck. The stops on a clock edge came from ngspice dropping the
       next breakpoint of both the clock and the breakpoint grid where they share a corner, so
       the step after the edge spanned the whole clock ramp; the grid now runs 0.1 ns behind
       the clock. An operating-point start with PD high was tried and dropped, because it does
       not converge at -40 C. A diverged Newton solve still ends a record, because
       ngspice retries the kit's Verilog-A devices from the diverged iterate
       (Design failures, "Simulation cost and stops").
     - Every whole-circuit record of `make test`; `make selftest-seeds` on ten more seeds, run
       at 62125a1, again with KLU at 6f7e97f and on the extracted core at aecd870: all ten and
       the nominal record ran to their end and passed each time.
   * - The gain bench mixes the output offset into the DC gain.
     - blocks the gain rows under mismatch
     - The input holds +0.15 V differential and steps to -0.15 V at 46.75 us, so one fit of the
       filter's natural modes from 15 to 65 us gives the DC gain with the offset cancelled
       (`gain.dc_db`) and the output offset on its own (`gain.offset_mv`).
     - `tests/test_measure.py` (a known biquad with and without offset, a factor of two, an
       inverted filter, one DC level only); `gain` bench at every corner and seed.
   * - The README's results disagreed with each other.
     - minor
     - One table from one clean-clone run of the released commit, with the netlist and CPU time
       of each record.
     - README, Results.
   * - The main job took about 45 minutes, one record after the other.
     - minor
     - `make` runs the gain and self-test records at typical side by side and prints the CPU time
       of each every minute (`tools/watch.sh`).
     - `make`.
   * - The drawn core is four times larger than its capacitors need.
     - costs area
     - Not fixed. It meets its row; a compact core waits until the specification stands.
     - `signoff run signoff/core.toml` (area in the README).
   * - The self-test measurement failed on a faulty circuit instead of reporting it.
     - blocks the self-test rows on a faulty die
     - `selftest.pass` and `done_us` come from DONE and PASS alone; the frequency comes from the
       whole periods that exist, with their number printed (`selftest.periods`), and is left out
       when there is none.
     - `tests/test_measure.py` (too few edges with a known verdict, OSC stuck, half a period,
       no OSC column, no log).
   * - TEST high in power-down: the TEST samplers' master fights their clear, 69 to 137 uA at fast.
     - blocks the power-down row
     - The samplers' master inverter is a NAND with the clear.
     - `power` bench, TEST high with CLK running and stopped high.
