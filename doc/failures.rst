Design failures
===============

Each failure met while building the first whole circuit, with its cause and fix. Figures are
from schematic simulations unless a line says otherwise.

OTA
---

Open-loop gain short at slow
   A plain folded cascode gave 56 to 58 dB at slow, because the lv NMOS output conductance stays
   high even at L = 8 um. The NMOS cascodes are now regulated by small PMOS-input boosters, which
   gives 78 to 81 dB at slow.

Loop gain flattened at slow
   A 1u/2u transmission gate at VREF is about 116 kOhm at slow and cold. In series with the output
   load it added a zero, and the loop crossed at 67 MHz. Switches at mid-rail are sized 3u/6u or
   larger (about 30 kOhm at slow).

Booster loop margin
   The booster loops had 25 to 35 degrees of phase margin, invisible in the main-loop margins. A
   1 um mirror and 55 fF on each booster output brought them to 64 degrees.

Operating point of the stability bench
   After the booster change the typical operating point did not converge and the bench printed
   nothing. A `.nodeset` near the balanced state fixed it.

Bias and comparator
-------------------

Start-up kick never released at slow
   The device that discharges the start-up node was too weak at -40 C, so the kick stayed on and
   the core sat at 3.4 uA. A weaker long-channel kick device and a 4u/4u discharge device fixed it.

Power-down leakage of the bias block
   The block leaked 118 nA at fast, because long-channel lv NMOS leak more than short ones in this
   kit. Series switches driven by the inverted power-down signal and short logic devices brought
   it to 14 nA.

biasok during the current overshoot
   biasok rose 12 ns after power-down was released, while the current was still overshooting.
   It is now gated by the start-up node and delayed by about 1 us.

Comparator gain
   One mismatch seed gave over 0.25 mV of residual offset, with a preamplifier gain of only 2.5 a
   stage. A stronger cross-coupled load and a larger third stage raised the total gain to about 96.

Clock generator
---------------

Overlapping phases
   The first netlist fed each non-overlap gate with the inverse of the other phase, and its phase
   drivers had an odd number of inversions, so p1 and p2 overlapped by 2 ns. Each gate now takes
   the other phase itself, and every path to a phase has an even number of inversions.

Simulation time of the whole circuit
   The first whole-circuit runs needed about 10 CPU seconds for each simulated microsecond, over
   the CI budget. Each clock edge cost about 250 timepoints in the clock generator alone. The
   six-NAND flip-flops were replaced by transmission-gate flip-flops, the reset synchroniser went
   from four stages to two, each delay chain from four stages to two longer ones, and the relay
   register is clocked only in test. That halved the clock generator's cost, but the whole
   circuit still cost 6.5 CPU-s per simulated us, and the clock generator's long-channel delay
   ramps spread each clock edge over about 35 ns of activity. The present generator makes its
   lead and gap with one slow-rise stage each (a weak PMOS charging a 100 fF unit), holds the
   reset in set latches that stop switching once released, and clocks the relay from p2 gated by
   the enable. It has 141 devices in place of 212, its last edge falls 21 ns after the clock edge
   at slow instead of 35 ns, and the breakpoint grid could be narrowed to 30 ns. A 30 us gain
   run at typical went from 6.5 to 4.6 CPU-s per simulated us, and its output moved by less than
   1 uV.

Non-overlap under budget
   The first generator gave 6.1 ns of non-overlap at slow against 10 ns. The gap stage of the
   present one gives 11.7 ns at slow, 8.2 ns at typical and 6.1 ns at fast.

Self-test sense polarity
   The plan's sense point was V1 - 0.3 V2. With the filter's charge equations the calculator
   found that the loop locks only with V2 added, at a weight of 0.16. The comparator's V2
   capacitors are no longer crossed and are 82 fF against 511 fF.

TEST samplers fight their clear in power-down
   With TEST high in power-down the whole circuit drew 69.2 uA at fast with CLK running and 137.2
   uA with CLK stopped high, against 1 uA (power bench at fast on the extracted core, `signoff
   sim` at 5c93e1f). The power-down clear of the TEST samplers pulled only the slave node up, and
   while CLK was high the slave's transmission gate let the master, which had taken TEST, pull
   the same node down. With TEST low again and CLK still high the master's floating node kept
   part of the fight, 5.46 uA. The power bench had held TEST low through power-down. The samplers
   now use a flip-flop whose master inverter is a NAND with the clear, so the clear also holds
   the master's output at the level the slave is cleared to. The relay register keeps the
   original flip-flop, because its clock is gated low through its reset. The clock generator
   alone, in a deck outside the project, drew 29 to 46 nA at fast at every level of CLK and TEST,
   CLK stopped low included, against 29 nA to 139 uA before. The power bench's figures are in the
   README's results.

Whole circuit
-------------

Core switches wired with gate and source exchanged
   The first core netlist wrote every switch as drain, source, gate. The gates of all 62
   switches sat on signal nodes, the virtual grounds stayed near 0.6 V and the output did not
   follow the input (-9.9 dB at DC, no 20 kHz response). The pin order is now drain, gate,
   source, bulk throughout.

Transient operating point
   In power-down every switched-capacitor top plate floats, so the transient's operating point
   was singular and the run stopped. A NaN also came out of the disabled comparator, whose
   preamplifier nodes floated with its bias path open. The comparator now clamps every
   preamplifier node to a rail while disabled, and every whole-circuit bench powers up from zero
   with a 1 us supply and reference ramp and `uic`, so no operating point is needed.

Timestep failures in the whole circuit
   Runs stopped with "timestep too small" a few nanoseconds after a clock edge, always naming
   VREF. VREF is only the first node without a source: after the abort most of the factored
   matrix was NaN, so a Newton iterate inside the PSP devices had diverged, and the step never
   recovered even at 1e-20 s. The stops fell on the latch strobe (p2 falling) and on p2 rising,
   and the same blocks on ideal 1 ns phases ran clean, so sharp phase edges that the step
   control reaches without a breakpoint set it off. Looser tolerances, a stronger `rshunt`, the
   other matrix solver, gear order 1 and 2, a larger `itl4` and a 1 pF decoupling capacitor on
   VREF (kept, because the reference arrives through about 1 kOhm) did not cure it. Every
   whole-circuit bench now carries a breakpoint grid, a source with a corner every nanosecond
   from each clock edge to 30 ns after it, repeated every clock. A grid that opened 5 ns after
   each edge has been seen to stop the fast corner on CLK's falling edge, so the windows open at
   the edge itself. With a 45 ns grid and the first clock generator the gain records at slow
   (-40, 27 and 85 C), the power record at fast and the self-test records at typical and fast ran
   to their end. The grid was narrowed to 30 ns with the present clock generator, whose last
   edge falls 21 ns after the clock edge at slow.

Timestep stop on a regenerative snap
   The first cut of the present clock generator finished each gap ramp with a small PMOS driven
   by the next phase's gate, a positive-feedback loop. In the gain record at fast and 27 C it
   switched between two grid corners, 8.5 ns after a clock edge, and the run stopped with
   "timestep too small" at 17.0 us. Without the two snap devices the same deck runs past that
   point, the phase timing moves by under 0.1 ns, and the timepoints per us are about the same.

Timestep stop on the reset synchroniser
   The wake-up record at slow stopped with "timestep too small" at 89.0005 us, 0.5 ns into a
   rising clock ramp, in the duty-cycled wake. The third set latch of the reset synchroniser was
   flipping there on the clock ramp itself, between the grid corners at 0 and 1 ns, after
   accepted steps of 0.1 to 0.23 ns. The grid now has corners 0.25 ns apart over the first 2 ns
   of each clock edge. The same deck then ran past that point in 311 CPU-s, and so did a copy
   with the ngspice default `trtol=7` in place of 30, which took 419 CPU-s.

Cost of the breakpoint grid
   ngspice cuts the step tenfold after every breakpoint, so the grid's corners, one a nanosecond
   over 30 ns of every clock edge and four a nanosecond over its ramp, cost about four
   timepoints for each nanosecond they covered. The grid was replaced by a step limiter
   (`benches/steplimit.inc`): small sine sources into 1 pF capacitors, switched on smoothly in
   the same windows, whose truncation-error check holds the step near 1 ns (0.25 ns over the
   clock's ramp) without cutting it. A 20 us gain record at typical took 188 CPU-s and 36267
   iterations against 259 CPU-s and 57618 with the grid, and the first 40 us of the self-test
   record at typical 285 CPU-s against 374, both with the same other runs on the machine. Most
   of the saving falls in the start-up prefix; in steady filtering the iterations per
   microsecond fell by about a sixth. KLU in place of ngspice's SPARSE solver was tried on a
   20 us gain record at fast and 27 C: 120 CPU-s against 127, with the same timepoints within
   0.2%. The saving is too small to stand for the check of agreement it needs, so SPARSE stays.

Timestep stops at the latch strobe under mismatch
   With the step limiter alone, the clean-clone self-test records of mismatch seeds 1 and 10 at
   typical stopped with "timestep too small" at 212.004 us and 68.0044 us, both about 4 ns after
   a rising clock edge, where p2 falls and the comparator latch regenerates. The three corners
   and seeds 2 to 4 of that run passed, and so did all 17 gain records. Seed 1 had needed twice
   the usual Newton iterations a timepoint before it stopped. A limit of 0.5 ns over the edge
   window carried both seeds through, but then the gain record at fast stopped at 67.000 us, on
   a clock edge. On copies of the three records cut just past their stops we tried the 1 ns
   limiter with the old breakpoint grid over the first 12 ns or all 31 ns of each edge, and the
   0.5 ns limiter with the 12 ns grid. The first two ran all three copies through; the third ran
   the gain and seed 10 copies through, and its seed 1 copy was stopped unfinished. The 1 ns
   limiter with breakpoints over the first 12 ns was the cheapest (gain at fast to 75 us in
   128222 Newton iterations, seed 10 to 70 us in 118864, seed 1 to 214 us in 355764) and is now
   in every whole-circuit bench. ngspice restarts its integration at first order at each breakpoint.

Self-test locked at 500 kHz
   With the transient stops cured, the self-test toggled OSC at every clock and V1 alternated by
   G/D times the relay step. The relay register took the inverted decision, following the
   calculator's convention, but with the bottom plates of the held G crossed as drawn a relay
   step moves V1 the same way as the relay. The step therefore reversed the sense at the next
   strobe instead of reinforcing the decision. The relay now follows the decision.

Static supply current
   The power bench drew 223 uA while filtering and 141 uA in power-down at typical. The
   comparator's disabled-state clamps pulled each preamplifier tail node to VDD while the input
   gates sat at VSS, so the input pairs conducted fully into the output clamps (140.8 uA at
   typical in a per-block run). The tails are now clamped to VSS like every other
   preamplifier node, so no branch conducts while the comparator is disabled.

Self-test controller in the transient
-------------------------------------

trtol cut by the controller
   With the controller in the circuit as a `d_cosim` device, ngspice printed "Reducing trtol to
   1 for xspice 'A' devices" and applied that to the whole circuit, which multiplies the
   timepoints. Every deck that holds the controller now sets `xtrtol=30` before the transient,
   and the log then reads "Override trtol to 30".

Undefined controller outputs during the supply ramp
   The first self-test record with the controller stopped with "timestep too small" at 0.348 us,
   while VDD was still ramping. Until the first falling clock edge the bridge drove every
   controller output at half the final supply, above the ramping VDD. The controller now clears
   asynchronously while en is low, so its outputs are low from the start (`controller` bench,
   `early_mv = 0`).

Sense ratio of 6 to 1
   With Cs1 = 6 and Cs2 = 1 units the calculator's sweep left 65 of 4500 cases (300 offset seeds,
   five losses, three weights) out of the window, every one at 2% loss, down to 204 clocks,
   because the trim leaves up to one LSB and w = 1/6 tolerates only 0.05% of Vr there. Cs1 = 7
   left 4 of 4500. The comparator now has 7 units, and its trim taps are 3.5 mV apart so the LSB
   stays 0.5 mV at V1 (0.495 to 0.498 mV over the three corners in the `comparator` bench).

Decision glitch at p2 rising
   At the fast corner the comparator's decision flipped for a few ns at each p2 rising edge, where
   the relay register samples it, because the latch reset and the input step both start there.
   The output latch now takes its set inputs only in p1.

Timestep stops in the supply ramp
   The extracted core's gain record at slow stopped with "timestep too small" at 0.483 us, while
   VDD was still ramping and away from every clock edge. A second breakpoint source put a corner
   every nanosecond through the ramp and every 2 ns from 1.5 to 4 us, over the bias start-up
   after PD falls, and the record ran past that point. The step limiter keeps both windows. With
   it the extracted core's gain records ran to their end at typical and at the five crossings,
   and its self-test record at slow passed (pass 1, -1.84%).

Timestep stop during the bias start-up
   In a clean-clone run the self-test record of mismatch seed 10 at typical stopped with
   "timestep too small" at 2.974 us, 474 ns after a falling clock edge and outside the grid's
   windows, about 1 us after PD fell. The other whole-circuit records of that run finished. The
   device or node behind it was not traced. The step limiter holds the step near 2 ns from 1.5 to
   4 us, over the bias start-up; a copy of that record cut to 12 us, with the same seed and
   netlist, then ran to its end in 82 CPU-s.

Layout
------

Differential charge error of the drawn core
   With the first drawn core extracted, the whole-circuit DC gain reached +0.105 dB at fast in
   the `coregain` bench and +0.103 dB at the crossing of the fast process with slow passives,
   against the specification's 0.1 dB, where the schematic stays within 0.01 dB. OTA1's output
   moved in p2 by 8 to 11% of its step against 0.03% on the schematic. The two halves were routed
   differently: V1P carried 99 fF to VSS and V1N 199 fF, the virtual grounds of the two OTAs
   coupled 78 fF on the n side and 128 fF on the p side, and a virtual ground or top plate on one
   side coupled 35 to 55 fF to a plate of the other side (VG1N to C's top plate, VREF to INP, V2P
   to A's bottom plate) where its twin coupled under 1 fF. Every virtual ground and top plate now
   runs between two VSS tracks, every other net beside its twin over the same length, and taps
   flank the output reset switches. Every mirrored pair of the extraction then agrees within 2 fF
   or 5%. In `signoff run signoff/core.toml` the DC gain is -0.001, -0.006 and -0.013 dB and the
   p2 residue 0.45, 0.19 and 0.75% at typical, slow and fast. The core grew from 303 by 538 um to
   326 by 709 um.

Timestep stop of self-test seed 6 on a clock edge
   In the clean-clone run with the 1 ns limiter and breakpoints over the first 12 ns of each edge,
   the self-test record of mismatch seed 6 at typical stopped with "timestep too small" at
   173.000 us, on a rising clock edge. Every other whole-circuit record of that run finished,
   and the three corners and the other nine seeds counted 54 clocks (-1.84%). The attempts at
   step control so far, each in a clean-clone run:

   - A breakpoint grid every nanosecond over 0 to 30 ns of each edge, with a start-up grid. Seed
     10 stopped at 2.974 us, and the self-test records ran past their time-out.
   - The step limiter at 1 ns alone. Seeds 1 and 10 stopped at the latch strobe.
   - The step limiter at 0.5 ns. The gain record at fast stopped at 67.000 us, on a clock edge,
     among the first eight records, and the run was not finished.
   - The step limiter at 1 ns with breakpoints over the first 12 ns. Seed 6 stopped.

   Each change moves the stop to another record, so a step rule alone does not cure it. The row
   `selftest_freq_mismatch` is listed in `signoff/pending` until the divergence is traced to its
   device.

   A copy of the record (same netlist, seed and options, every node saved from 172 us) stopped
   at the same instant after the same 82 200 timepoints. At the last accepted point every node
   lay between -0.07 and 1.23 V, and the steps up to it were the 20 ns maximum. The stop came on
   the steps after the breakpoint at the clock's rising edge, where by ngspice's breakpoint rule
   the first step is at most 25 ps, and each failure cut it eightfold down to 2.5e-20 s. The log
   names no node ("cause unrecorded"). The kit's PSP Verilog-A has no `$limit`, so nothing bounds
   a Newton iterate, and the first divergent iterate was not seen. It was traced later to the
   breakpoints lost at the clock edge (simulation cost and stops, below).

Timestep stops at reltol 3e-4
   A clean-clone run (interrupted once the outcome was clear) set `reltol=3e-4` for both
   configurations and merged each of the comparator's preamplifier loads into one multi-finger
   device. The eight gain records read before it was stopped (every corner, typical at -40, 27 and
   85 C, slow at -40 and 27 C) passed, DC -0.008 to -0.001 dB and 20 kHz -2.989 to -2.980 dB, with
   26% fewer Newton iterations than at 1e-4, and the drawn core's configuration passed. Of the
   first seven self-test records, typical and seeds 1 to 4 passed (-1.84%, 54 clocks), but slow
   stopped with "timestep too small" at 231.518 us and seed 5 at 179.005 us; a single run of the
   DC-error case stopped at 174.005 us. Each stopped record had taken about 7 Newton iterations a
   timepoint, against 3.6 in the records that ran through, so these records struggle long before
   they stop; seed 6 at 1e-4 took 6.9. In the DC-error case the last accepted point was 4.53 ns
   after a CLK rising edge, with p2 falling through mid-rail and the latch strobe next; the step
   from there, which the breakpoint at 5 ns holds to 0.47 ns at most, spans p2b's rising edge and
   the strobe. The whole circuit went back to 1e-4 and the unit loads, whose records had all run
   through apart from seed 6. The drawn core's configuration kept 3e-4 until its gain record at
   slow, with the stimulus of two DC levels, stopped with "timestep too small" at 119.021 us in a
   clean-clone run; it now runs at 1e-4 too.

   The comparator bench alone, with its ideal phases, stopped the same way once the DC-error
   current (2.53 nA into the sense top plate) was added: "timestep too small" at 159.013 us, on
   p1's rising edge, "trouble with node vref". Its sense ramp then stood within about 0.1 mV of the
   code -31 trip point (13.7 mV against 13.62 mV), so the latch decided a near-balanced input in
   that clock; the trip points at codes 0 and +31 had moved by 1.650 mV. That run used
   `reltol=1e-4` and the unit loads. The self-test stops also fall at a strobe, at p1's or p2's
   start, or on the clock edge before them; the stop of the fast gain record at 67.000 us, with
   the comparator disabled, does not fit this. This points at a decision near balance: without
   noise the latch then regenerates slowly, and the Newton iterate of devices with no voltage
   limiting can diverge while it does. Not yet shown: the sense at the strobe in the stopped
   self-test records.

Planted fault for the model
---------------------------

Fold reference resistor three times too long
   A planted fault in the OTA was to move a figure of the real-number model. With the fold
   reference resistor three times its length (630 um in place of 210 um) the boosters hold the
   fold nodes three times as far above the sink replica, and in a copy at typical the OTA block
   benches read a gain of 2329 and a swing of 0.072 V a side, so the model's THD rose from
   -120.8 to -39.5 dB. At slow the OTA was hardly touched (-116.8 dB), and at fast it failed so
   far that the stability bench's unity-gain measure found no crossing. In the clean-clone run at
   ac0a528 the fault's rerun of the `thd_model` row therefore gave no value at fast, and signoff
   counts a row with a missing value as no catch (`faults` failed). Other lengths were run in
   copies: 420 um at typical only (-93.8 dB), 500 and 560 um at every corner. 500 um stayed at
   -72.1 dB at typical and 560 um reached -56.4 dB, and at fast both took the OTA's gain below
   40 or its block bench's measure out of range. The same rerun
   repeats the model bench with its three whole-circuit records after the rest of the sign-off,
   about half an hour on two cores, which CI's wall did not allow then. The fault was taken
   out until a length was found that leaves every corner measurable (below).

Fold reference resistor twice too long
   On 2026-12-25 the 420 um length was run at every corner: the block benches and the model at
   each corner, and the whole model bench, with its whole-circuit record, at each corner too
   (`signoff sim ... model` in a copy with the fault). The OTA's swing fell to 0.187, 0.217
   and 0.062 V a side and its gain to 7122, 11113 and 537 at typical, slow and fast, and the
   model's THD read -93.8, -109.9 and -30.6 dB. Every corner gave a value, and the transistor
   record measured at fast too (`rel_20k_db` -3.66 dB, so `model.gain_err_db` 1.0 dB). The
   THD row fails at fast alone, which is a catch. This length is the planted fault
   `ota_fold_reference_double`, and the clean-clone run at 0a999bc caught it so (-30.6 dB at
   fast). Its rerun of the model bench at three corners on two cores kept `faults` going for
   13.5 of that run's 89.3 minutes, against 2.8 minutes without it, which leaves too little of
   CI's wall on a slower machine; the fault runs with `--release` only until the whole-circuit
   records cost less. The THD measurement now leaves harmonics above the tenth out
   of the record's floor as well as out of the THD, so that a clipped tone gives a figure
   rather than a floor error (`tests/test_model_figures.py`); the 420 um runs above read their
   THD with the earlier measurement.

Simulation cost and stops
-------------------------

The runs below were made on one 8-core machine on 2026-12-24 while other simulations shared it.
CPU times are those of the ngspice process (`/usr/bin/time`, or `cpu_s`, which
`benches/cputime.sh` reads from `/proc`), not `rusage tranTime`, which is elapsed time. "Today's
deck" is the whole-circuit deck of the released circuit before these changes (start from zero
volts with `uic`, step limiter and breakpoints, 20 ns maximum step, schematic core).

Where the timepoints go
   In a 20 us copy of the typical gain record most timepoints fall in the first 31 ns after each
   clock edge. With ngspice's default charge tolerance (1e-14 C) the steps there follow the
   truncation error of femtocoulomb charges on the logic and latch nodes, and the breakpoint grid
   over the first 12 ns costs about 80 of the 95 points of each edge, because ngspice restarts at
   first order and a tenth of the gap after each breakpoint. Copies without the breakpoints, or
   with a coarser grid, stopped with "timestep too small" (at 7.51 us at typical, and at
   25.02 us at slow, both with `chgtol=1e-12`, see below), so the grid stays. The step
   limiter's sine sources add about a third of the points of a 20 us copy with the
   operating-point start and a 100 ns maximum step (9830 against 6228 on the schematic core).

Charge tolerance of 1e-12 C flips latches
   With `chgtol=1e-12` the 12 to 31 ns window fell from about 95 to 26 points per us and a
   typical gain record without the sine sources and with a 100 ns maximum step cost 2.35 times
   less CPU (341 against 802 CPU-s) with its gain unchanged within 0.0011 dB. The
   self-test did not survive it. On the schematic core at fast the self-test record ran to its
   end but counted 4.5 clocks a period, `pass` 0, against 54 clocks and `pass` 1 at the default
   tolerance. On the extracted core at typical the relay register flipped in the hold, with its
   clock gated off, in one 1.39 ns step 15.3 ns after a clock edge: relay, relayb and the kick
   latch all changed state between two accepted timepoints with nothing driving them, OSC rose
   25 clocks before the forced reversal, and the loop then toggled at every clock. The same deck
   at the default tolerance kept the register still. The tolerance is about a thousand times the
   charge of a logic node (a few fF at 1.2 V), so the truncation check no longer controls the
   steps of any latch, and the implicit step of a bistable node can then converge to the other
   state. Every deck keeps ngspice's default. Gain records hide this fault, because they never
   use the relay or the comparator.

Maximum step of 100 ns moves the gain
   With `chgtol=1e-12` and a 100 ns maximum step the extracted core read -3.0116 dB at 20 kHz
   against -2.9868 dB with the 20 ns step, a 0.025 dB error from steps that cross the filter's
   settling. The 20 ns maximum step stays. A wake-up record with the 100 ns step stopped at 87 us.

Operating-point start
   Records that do not measure power-up were started at the operating point solved with PD high
   and constant supplies, to keep them off the supply ramp, where two 20 us copies had stopped.
   On the schematic core the typical gain record then read `dc_db` -0.002629 and `rel_20k_db`
   -2.9848, the same to every printed digit as today's deck, in 821 CPU-s against 799 for today's
   deck run beside it, so the start saved no time. At -40 C the operating point did not converge
   at any corner run (slow self-test, gain at slow and -40 C, coregain at slow): dynamic and true
   gmin stepping and source stepping failed, and ngspice fell back to its transient operating
   point, which is no proof of a converged point. At 27 C it converged by gmin stepping, and
   removing the clock generator or the controller from the circuit let it converge at -40 C
   too. The records therefore start from the supply ramp again, with PD high, as `wakeup` and
   `loopsign` always did; the ramp copies had stopped only with the loosened tolerances above.

Lost breakpoints at the clock edge
   The stops on a rising clock edge (72, 92, 116, 163 and 173 us in the records that stopped)
   have one cause in the deck. A typical self-test record on the schematic core, started from
   the operating point with the breakpoint grid and no sine sources, stopped at 116.000 us. Its
   last accepted point lay one rounding step below 116 us. There ngspice placed the clock source
   and the breakpoint grid, which share the corner at each clock edge, at one period less
   3e-21 s, so both set their next breakpoint about 1e-21 s ahead and it was discarded. The
   breakpoints over the clock's ramp were lost, and the next step was a tenth of the last one,
   10 ns with the 100 ns maximum step of that copy, over the whole 1 ns ramp. On the third
   Newton iterate the clock input inverter's output (`clkb`) stood at -4.97 V, and the error
   spread through the phase generator into the core and the comparator. In a deck with the
   clock and the grid, 32 rising edges of 320 lose their breakpoints this way, all five stop
   times among them. At 19 of them before 116 us the first step happened to be 0.3 to 0.6 ns
   and the record went on, so which edge stops a record is chance. With the grid 0.1 ns behind the clock the same record ran through 320 us (pass 1,
   DONE at 309.5 us, 54 clocks). The same copy with every rppd and rhigh resistor replaced by a
   plain resistor still stopped, at 92.000 us with the same first iterate, so the poly resistor
   model is not the cause.

Why a stop never recovers
   At a stop ngspice cuts the step eightfold after every failed Newton solve, down to 1e-19 s,
   and never converges again. The reason lies in how ngspice hands the kit's Verilog-A devices
   their first iterate. Its OSDI load (read in ngspice's public source, not traced in this
   build) evaluates every PSP and r3_cmc device at the last Newton iterate, and the transient
   loop restores nothing after a failed solve. ngspice's built-in devices predict their first
   iterate from the last accepted states, so a step that fails is retried from a sane point; the
   OSDI devices are retried from the diverged one. At the stops read here the r3_cmc
   resistors warned "V(i1,c) voltage is greater than specified by vmax" (9.9e9 V) on every poly
   resistor of the circuit at once, so the whole solution had diverged, not one resistor. The
   kit's PSP has no voltage limiting, so nothing bounds the first divergent iterate. The records
   that stopped had struggled long before: 8 to 10 Newton iterations a timepoint against 3.2 to
   4.5 in the records that ran through.

Where the CPU time goes
   A 20 us copy of the typical gain record on the schematic core (present deck, run on
   2026-12-25 beside other simulations) spent 85% of its analysis time loading the matrix
   (`rusage all`: 33.8 of 39.8 s in a 6 us copy); factoring took 6% and solving 2%. Under
   `perf`, 61% of all samples fell in the kit's PSP model (`psp103.osdi`) and about 15% more
   in the `pow`, `log` and `exp` it calls. The whole circuit holds 532 PSP transistors on the
   schematic core: 146 in the core, 175 in the clock generator, 167 in the comparator and 44 in
   the bias. ngspice gives its OSDI devices no bypass, so every Newton iteration evaluates all
   of them, the comparator too while it idles with TEST low. The cost of a record is therefore
   its Newton iterations times the transistor count, and the iterations fall mostly in the
   first 31 ns after each clock edge, where the late phases (`gs`, `gx`, `gse`, `p1b`,
   `p2b`) switch at up to 10 V/ns one after the other.

Nothing forcing the steps
   The same 20 us copy without the breakpoint grid and the step limiter's sources took 6250
   timepoints and 29407 iterations against 12690 and 39617 with them: the step control of
   ngspice itself sets three quarters of the iterations, about 244 timepoints per us, with a
   median step of 0.1 ns from 12 to 31 ns after each edge. At the decks' tolerances that
   copy ran through its 20 us, but no whole record was run without the forcing, and copies
   without it stopped with a loosened charge tolerance (above) and at `reltol=1e-3` (below).
   Taking it out could save a quarter at most, far from the two thirds sought, so it stays.

KLU in place of SPARSE 1.3
   With `.option klu` the 20 us copy took 39463 iterations against 39617 and its outputs
   agreed within 15 uV; run side by side it cost 104.6 CPU-s against 115.7, a tenth less,
   because factoring and solving are a tenth of the time. The kit's own start-up file warns
   that KLU does not yet work for every simulation, and a tenth does not reach the target, so
   the decks keep SPARSE 1.3.

Relative tolerance of 1e-3
   ngspice's default `reltol=1e-3` halved the iterations of the 20 us copy (20124). A whole
   typical gain record at 1e-3 cost 383.8 CPU-s against 855 at 1e-4, but read `dc_db`
   +0.0030 and `rel_20k_db` -2.9801 against -0.0022 and -2.9885: it moved the gain at 20 kHz
   by 0.008 dB, more than the 0.005 dB that a cheaper deck may move it. The same copy at 1e-3
   without the grid and the limiter stopped with "timestep too small" at 8.51 us. The decks
   keep 1e-4.

Extracted core
   At equal options the extracted core takes 0.7% more timepoints than the schematic with
   `chgtol=1e-12` and 7% more at the default tolerance (20 us copies). Its cost is in each
   iteration, about 1.45 times the schematic's: 256 MOS in place of 146, because the extraction
   gives one device a finger, 80 dummy MIM units and 1580 wiring capacitors. Merging the fingers
   and dropping the dummies in a diagnostic copy of the netlist brought a 20 us copy with
   `chgtol=1e-12` to within 13% of the schematic's CPU time, but signoff extracts the core itself, so the whole circuit
   pays it. The earlier reading of twice the timepoints compared an extracted record at the
   default tolerance with a schematic record at 1e-12. A whole gain record at typical on the
   extracted core (operating-point start, default tolerance) cost 1104 CPU-s against 799 for
   today's schematic record, 1.38 times, and the fifteen gain records of the clean-clone run
   at aa1bcaa, from the supply ramp with nine to twelve records sharing the cores, 1073 to
   1282 CPU-s. The target of a third (266 CPU-s) is far away and stays in `signoff/pending`.
   The self-test records of that run cost about 2400 CPU-s each, and the whole run was still
   going after two hours, past CI's wall, so the core's layout key was taken out of
   `signoff/ermot.toml` again and the extracted core's figures stand in the README.

Trapezoidal rule defeats the step limiter
   With `method=trap` a 20 us copy of the typical gain record took half the timepoints of the
   gear deck (6372 against 12690 at trtol 100, 2026-12-25 copies run side by side), but the
   cheaper copies stopped with "timestep too small": a 5 us wake-up copy at 295.16 ns, a gain
   copy with `xmu=0.4` at 354.06 ns, and a gain copy with KLU at 355 ns, all on the supply
   ramp. The raw data of the wake-up copy shows why. Through the power-up window, where the
   step limiter is meant to hold the step near 1 ns, trapezoidal steps of 20 ns (the maximum
   step) were accepted from 174.7 ns to the stop, with the limiter's sine nodes alternating in
   sign from one point to the next: at 20 ns a 175 MHz sine turns 3.5 periods a step, and the
   trapezoidal rule's truncation estimate does not see the aliased wave. Gear kept steps of
   0.9 ns there. Part of the trapezoidal rule's saving therefore came from switching the
   limiter off, and delaying the clock's start by 1 us did not remove the stops. The decks keep
   `method=gear`.

Truncation tolerance of 100 on the whole circuit
   A trial deck set `xtrtol=100` in the whole-circuit decks (the truncation tolerance that
   ngspice keeps when XSPICE devices are present) where they have 30, with the step limiter's
   amplitude scaled by the same factor (1 mV to 3.333 mV) so that its absolute check kept its
   steps; with the limiter left at 1 mV the power-up window held steps of 1.43 ns against
   0.9 ns. Two batches of 20 us gain copies, each beside a copy of today's deck, took 0.81 and
   0.89 times its CPU time. Whole records, run on 2026-12-25 on one 8-core machine with six to eight
   records at a time, each in a clean clone of today's main or of the trial deck (schematic
   core, `signoff sim ... --samples 0`):

   ============================  ============  ============  ===================================
   record                        today, CPU-s  trial, CPU-s  figures, today / trial
   ============================  ============  ============  ===================================
   gain, typical, 27 C           794.2         633.5         `dc_db` -0.00225 / -0.00266,
                                                             `rel_20k_db` -2.9885 / -2.9881
   gain, slow, -40 C             798.2         665.8         -0.00471 / -0.00481, -2.9871 / -2.9871
   gain, fast, 85 C              740.9         669.3         -0.00776 / -0.00838, -2.9926 / -2.9924
   wake-up, typical              1083.1        909.1         57.0 us / 57.0 us
   self-test, typical            1815.3        1539.9        pass 1, 54 clocks / the same
   self-test, slow               1612.2        1450.9        pass 1, 54 clocks / the same
   self-test, fast               1656.2        945.0         pass 1, 54 clocks / stopped at 199.004 us
   ============================  ============  ============  ===================================

   The gain and wake-up figures held (within 0.0007 dB and 0.01 us) at 0.80 to 0.90 times
   the CPU time, but the fast self-test record stopped with "timestep too small" at
   199.004 us, 4 ns after a clock edge, after 7.6 Newton iterations a timepoint against 3.5 in
   the records that ran through (today's deck ran it through with 3.5). `make selftest-seeds` on the trial deck (`--seed 2`, four
   records at a time) was stopped once four of its eleven records had ended: the record without
   mismatch and sample 20003 counted 54 clocks with DONE at 309.5 us, and samples 20002 and
   20004 stopped, at 255.514 us and at 18.005 us. Today's deck ran all ten samples of that draw
   through (Self-test on further mismatch samples). The trial deck was dropped, and the decks
   keep trtol 30. Where the Newton solves of these three records began to diverge was not
   traced; at a stop the kit's OSDI devices are retried from the diverged iterate (above, "Why a
   stop never recovers"), which would explain why a looser step control stops more often, but
   that was not shown.

What the forcing and the idle comparator cost
   Four 12 us copies of the typical gain record (schematic core, `uic` start) were started
   together on 2026-12-25: today's deck, the same without the step limiter's sources and the
   breakpoint grid, and each of those without the comparator (its decision tied low, which
   filtering holds anyway). Points per us from 6 us on, by time after the last clock edge, and
   Newton iterations over the 12 us:

   ==========================  ========  =======  ========  ========  =========  ==========
   copy                        0-2 ns    2-5 ns   5-12 ns   12-31 ns  after 31   iterations
   ==========================  ========  =======  ========  ========  =========  ==========
   today's deck                105       56       71        115       66         26417
   without the forcing         42        33       25        89        53         16951
   without the comparator      104       56       72        115       66         26321
   without either              42        32       26        92        52         16337
   ==========================  ========  =======  ========  ========  =========  ==========

   The forcing costs 1.56 times the iterations of ngspice's own step control, most of it the
   breakpoint grid over the first 12 ns of each edge. The comparator changes the iterations by
   under 4%, but its 167 transistors are a third of the circuit's, and each iteration evaluates
   them. CPU times are not compared here: between these copies and a repeat of today's deck
   run with fewer other simulations on the machine, the same copy took 110.2 and 74.4 CPU-s,
   so the CPU time of an iteration moved by half with the load. Saved at every point of one
   clock edge without the forcing, the steps are set by the phase edges one after another, not
   by the OTAs: `gse` and `p2e` at the edge, `gs` and `gsb` at 3.2 to 4.6 ns (steps of 0.05 to
   0.09 ns), `p2b` at 5 ns, the gap ramp with steps growing to 2 ns until the stack of the next
   phase's NAND gate conducts at 11 ns (a rejected step), then `gxe`, `p1e`, `gx`, `gxb` (steps
   of 0.03 to 0.06 ns) and `p1b` from 12.5 to 14.5 ns. After 17 ns the OTAs' settling takes
   steps of 0.7 to 3.4 ns.

Without the forcing, records stop
   Whole records without the step limiter's sources and the breakpoint grid (the supply-ramp
   limiter left out too) were started through `signoff sim` on 2026-12-25. The gain record at
   slow and 27 C stopped with "timestep too small" at 9.019 us, 19 ns after a rising clock edge,
   where at slow the phase edges of p1 follow the gap ramp's long steps ("trouble with node
   vref"), and the self-test record at fast stopped at 0.362 us, in the supply ramp. The others
   (the self-test at typical, slow and two seeds, the gain at fast) were ended unfinished once
   the outcome was clear. The forcing therefore stays as it is.

KLU, measured again
   On 12 us copies of the typical gain record started together, `.option klu` cost 67.2 CPU-s
   against 74.4 for today's deck, with 8844 timepoints against 8850, 26263 iterations against
   26417, and the outputs within 42 uV. Taking the
   limiter's 0.25 ns window over the clock's ramp out, where breakpoints already hold the step,
   saved nothing (76.8 CPU-s). KLU would change the numerics of every record, the self-test
   records among them, so the stops would have to be shown absent again on every record; the
   decks keep SPARSE 1.3 until a whole clean-clone run has been made with it.

KLU in every whole-circuit record
   The whole-circuit decks now set `.option klu` (6f7e97f). A clean-clone `.ci/run` of that
   commit on 2026-12-25, alone on the 8-core machine that ran 0c7b528 with SPARSE 1.3, ended
   `SIGNOFF PASS` for both configurations with no record stopped. Its records took the same
   timepoints and Newton iterations within 0.1% (the self-test at typical 154855 timepoints
   against 154861), and every figure agreed with the run of 0c7b528 within 0.0002 dB in gain and
   0.001 mV in output offset; the self-test, wake-up, current, loop-sign, model and drawn-core
   figures were identical as printed. Each record cost 14 to 24% less CPU time (the self-test
   1211 to 1273 CPU-s against 1437 to 1556, the wake-up 634 to 655 against 838 to 873), and
   `make test` took 57.5 minutes and 435.2 CPU-min against 69.3 and 524.0. The cost per
   timepoint is still mostly the PSP evaluation, so this does not reach the 40 minutes.
   On 12 us copies of the typical gain record at 27 C, both with KLU and run side by side on
   2026-12-25 while other simulations filled the machine, the extracted core cost 83.2 CPU-s
   against 63.7 for the schematic (1.31 times), with 9165 timepoints against 8844 and 26907
   Newton iterations against 26263.

Planted relay fault under the extracted core
   `make extracted` (c3caebf, 2026-12-25; a target since removed) met all 23 rows with the drawn core extracted, but
   signoff ended `SIGNOFF FAIL` on the faults: `relay_drive_uncrossed` patches `spice/core.sp`,
   and with the core's layout key the whole circuit takes the core from its layout, which the
   patch does not touch, so the loop-sign row stayed met. The fault is caught on the schematic
   core in CI. Fixed: the patch now makes the same slip in `layout/core.py`, and the fault's
   rerun draws the core again and remakes its netlist (`make core-netlist`), so the loop-sign
   benches simulate the faulted layout. Run through `signoff run --only faults` on the tree of
   aecd870 before it was committed (2026-12-25), Magic's extraction of the rebuilt core drove
   the switches of each side's bottom plate from the other side's relay lines, as the faulted
   schematic does, and the loop-sign row read -1 at all three corners. The clean-clone run of
   aecd870 caught it again.

The extracted core in every record
   Magic's extraction gives one MOS device a finger (256 where the schematic has 146) and keeps
   the 80 dummy units of the array's ring, both plates on VSS. `layout/reduce.py` now merges the
   fingers of each transistor into one device with the summed width, junction areas and
   perimeters and `ng` fingers, drops the shorted dummies and keeps every wiring capacitor, and
   both configurations sign off on that netlist (the `extracted` key, which signoff checks
   against the schematic and Magic's capacitance). Three 80 us gain records at typical, started
   together on 2026-12-25 on an otherwise idle machine, cost 370.5 CPU-s on the schematic,
   500.5 on signoff's extraction and 415.4 on the reduced one, whose gain agreed with signoff's
   extraction within 0.0001 dB. The extracted core is therefore in every whole-circuit bench of
   CI. The clean-clone run of aecd870 met every row on it in 73.3 minutes (550.7 CPU-min)
   against 57.5 (435.2) for the schematic core at 6f7e97f, partly from the core and partly from
   a machine that ran 14% slower an iteration that evening: two self-test records at typical,
   run side by side, cost 1547.0 CPU-s on the extracted core against 1413.9 on the schematic,
   whose same iterations had cost 1242.0 in the run of 6f7e97f (README, "Simulation cost").

Self-test stop under a new mismatch draw
   The first mended clock generator gave the relay register the new flip-flop as well. In its
   clean-clone run (44cdc6a) every other row was met, but the self-test record of mismatch sample
   9 at typical stopped with "timestep too small" at 243.007 us, about 7 ns after a CLK rising
   edge, at the comparator's strobe, so `selftest_freq_mismatch` had no value. The kit draws
   mismatch per device in netlist order, so the six devices that the three flip-flops gained gave
   every device after them, in the core and the comparator, a new draw, and sample 9 was another
   sample than the one that had passed. Copies of the record cut at 60, 130, 160, 180, 200, 220
   and 243.006 us took 3.4 to 3.6 Newton iterations a timepoint over every stretch between them,
   as records that run through do, and the last copy, which saved every node from 120 us, showed
   that clock's state matching the clocks before it. The full record spent about 447000
   iterations in its last nanosecond. The relay register went back to its own flip-flop, whose
   clear never fights, and a copy of the stopped record with that netlist ran through 320 us
   (165610 timepoints, 592280 iterations), as did one with the clock generator from before the
   fix (163646 and 578831). Which records stop remains chance (above, "Why a stop never
   recovers").

Records longer than their measurement
   The gain fit models the filter's natural response from the wake and from the DC step, so it
   does not need the wake to have died away. Refitted over windows of 65 to 100 samples that
   open from 15 us on, the fifteen gain records of the clean-clone run at ac0a528 moved by at most
   0.002 dB in either figure. The gain record now steps its DC level at 46.75 us and ends at
   80 us in place of 140 us, and its fit runs from 15 to 80 us. Run on 2026-12-25 with seven
   simulations on the machine it read, at typical, slow and fast (27 C), `dc_db` -0.00243,
   -0.00454 and -0.00224 dB and `rel_20k_db` -2.9872, -2.9884 and -2.9907 dB, against
   -0.00225, -0.0053 and -0.0024 dB and -2.9885, -2.9887 and -2.9904 dB in the run at ac0a528,
   at 481 to 493 CPU-s against 757 to 814. The duty-cycled wake-up case takes its final value 74
   to 84 us after its release, as the power-up case does 68 to 78 us after its own, so the
   wake-up record ends at 170 us in place of 200 us; at typical `t_us` stayed 56.99 us and the
   duty case read 56.99 us against 55.99 us. The drawn core's gain bench keeps the bias block
   and the clock generator as schematics and leaves out the comparator and the controller,
   which filtering holds disabled: at typical (85 us record) it read `dc_db` -0.00865 and
   `rel_20k_db` -2.98661 dB against -0.00863 and -2.98682 dB with them, at 459 CPU-s. The
   self-test records stay at 320 us, because a faulty circuit's time-out falls at 317 us. In
   the clean-clone run at e5cc7f2 (other simulations beside it part of the time) the fifteen
   gain records read within 0.0015 dB of the run at ac0a528 in both figures and cost 443 to
   498 CPU-s each against 751 to 853, the wake-up records 834 to 912 CPU-s against 929 to 947,
   and `make test` took 81.9 minutes and 588 CPU-min against 109.2 minutes and 739 CPU-min.

Whole run past CI's time limit
   The clean-clone run of 253971f took 98.1 minutes on the development machine, but CI, on a
   machine that ran the unit tests in 17 s against 9 s here that day, did not finish within its 120
   minutes. In that run signoff started the records in the order of the locked rows, eight at a
   time: the fifteen gain records first, then the thirteen self-test records, about 1950 CPU-s
   each and 63% of all CPU time, the last of which ended at 91.6 minutes; the faults took 6.0
   more. Each record now ends where its measurement needs: the gain record at 65 us (fit from 15
   to 65 us), the self-test at 315 us, past DONE of a count at the band's upper edge (310.5 us
   in the controller bench; a time-out, at 317 us, leaves DONE low at the record's end, which reads as a fail), and
   the power record at 78 us with every case and averaging window kept. Cut at 65 us, the typical
   gain record matched that run's 80 us record bit for bit up to 65 us (36672 timepoints, 119237
   Newton iterations, 559 CPU-s on 2026-12-26). Refitted over 15 to 65 us, that run's fifteen
   gain records moved by at most 0.0036 dB in `dc_db` and 0.0016 dB in `rel_20k_db` (slow,
   -40 C: -2.98031 against -2.98189 dB); a window ending at 60 us moved `dc_db` at slow, -40 C by
   0.025 dB and one ending at 63 us by 0.009 dB, so the record ends at 65 us. Over the shorter
   window the fit's pole search absorbs more of what its model lacks: the measure's test with a
   1 mV harmonic at 60 kHz left a misfit of 0.19%, under the former bar of 0.2%, so the bar is
   now 0.05%; the whole-circuit records leave at most 0.0014%. Three changes to the step forcing
   were run on 30 us copies of the typical self-test record (18151 timepoints, 58913
   iterations): a maximum step of 100 ns saved 2% of the iterations, no breakpoint grid from 2 to
   12 ns after each edge 5%, and a grid at 2 ns spacing 3%. None was taken: each changes the
   steps of every record for little, and records that changed their steps have stopped before
   ("Self-test stop under a new mismatch draw"). A profile of such a copy put 59% of the time in
   the PSP model, 11% in the maths library and 27% in ngspice itself. Entering TEST earlier would
   save 11 us of each self-test record and was not taken for the same reason.
   The clean-clone `.ci/run` of 35b54e2 with the shorter records took 76.6 minutes and
   575.9 CPU-min on 2026-12-27, alone on the machine, and signed off both configurations with
   every figure as refitted above (DC gain -0.0190 to -0.0013 dB at the corners, the self-test
   DONE at 309.5 us and 310.5 us at seed 9). On the same machine that day the loop-sign record at
   typical cost 84.5 CPU-s against 100 to 105 in the run of 253971f and 136 the evening before,
   so how far this run stands from CI's limit on another machine was not measured.
