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
              +-- clkgen relay <-- comparator (sense V1 + 0.16 V2, auto-zeroed) --> OSC
 CLK, PD, TEST --> clkgen: p1/p2, early copies, reset, test decode --> every switch
 bias: beta multiplier, start-up, biasok --> OTA1, OTA2, comparator;  VREF --> common mode
```

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential input, common mode at VREF |
| OUTP, OUTN | output | differential output V2 |
| VREF | input | 0.55 V from the system, signal and output common mode, relay level in test |
| CLK | input | 1 MHz, 50% duty; p1 while high |
| PD | input | 1 = power-down: no current, filter state reset |
| TEST | input | 1 = oscillation self-test |
| OSC | output | comparator decision, one per clock, to the self-test counter |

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
- Power-down and reset tie the virtual grounds to VSS and short each output pair, so every wake
  starts from zero. The relay register is set during reset and its first update is forced low, so
  the self-test starts even when TEST is already high at wake-up.
- The clock generator gates each early phase from CLK with a NAND3 and ends the late phase
  through one slow-rise stage (a weak PMOS charging a 100 fF unit), so the early copy leads the
  late falling edge. The other phase waits for a second slow-rise stage, the non-overlap. The
  reset synchroniser is four set latches that stop switching once released.
- Every whole-circuit bench carries a breakpoint grid (`benches/grid.inc`), a corner every
  nanosecond over the first 30 ns after each clock edge, where all phase edges fall, and every
  0.25 ns over the clock's own ramp, where the reset synchroniser's latches flip. Without it
  the PSP devices' Newton iterate diverges on a sharp phase edge and ngspice stops with
  "timestep too small".

## Commands

- `make` runs the whole circuit at the typical corner and prints the gain and self-test figures.
- `make test` regenerates the calculator's include, runs the unit tests and `signoff run` on each
  configuration in `signoff/`, and prints `signoff/pending`.

`signoff` is a tool this project needs: it is the project's sign-off and is installed on the
machine (`signoff help` is its manual). Only a last line of `SIGNOFF PASS` is signed off. While any
row or part stands in `signoff/pending` the verdict is `SIGNOFF OPEN`.

The project also needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy,
and pytest, which `.ci/run` installs.

## Results

Figures from the schematic (no layout is drawn yet), from
`signoff sim signoff/ermot.toml BENCH --corner CORNER --samples 0` on the netlists as committed
unless said. Typical is tt, 1.20 V, 27 C; slow is ss, 1.08 V, -40 C; fast is ff, 1.32 V, 85 C.

| figure | limit | result | run |
|---|---|---|---|
| DC gain (`gain.dc_db`) | -0.1 to 0.1 dB | fast -0.009 dB (-40 C +0.0003, 27 C -0.002); slow -0.003 dB (27 C -0.004, 85 C -0.006) | gain, fast and slow |
| gain at 20 kHz relative to DC (`gain.rel_20k_db`) | -3.35 to -2.65 dB | fast -2.989 dB (-40 C -2.984, 27 C -2.987); slow -2.982 dB (27 C -2.984, 85 C -2.986) | gain, fast and slow |
| self-test frequency error (`selftest.fosc_err_pct`) | +-3% | -1.84% (54 clocks, half-periods 27/27) at typical, slow and fast | selftest, every corner |
| self-test under mismatch | +-3% | nominal and seeds 1, 2, 4, 5 and 7 at 54 clocks (half-periods 26/28 to 29/25); seeds 3 and 6 at 55 clocks (-3.6%), missed; seeds 8 to 10 not run yet | selftest, typical, `--samples 10` stopped after seed 7 |
| wake-up to 1% (`wakeup.t_us`) | 100 us | 57.0 us at fast (power-up at -0.4 V; 56.0 us duty-cycled to +0.04 V) | wakeup, fast |
| supply current while filtering (`power.idd_ua`) | 200 uA | 82.3 uA at typical, 125.7 uA at fast | power, typical and fast |
| power-down current (`power.ipd_ua`) | 1 uA at fast | 0.369 uA at fast, 0.039 uA at typical, read 10 to 20 us after PD rises | power, typical and fast |
| OTA phase margins (`stability.pm1_deg`, `pm2_deg`, `pm_cm_deg`) | 60, 60, 50 deg | 84.9, 85.5, 90.2 deg (slow 115.3, 91.8, 91.6; fast 79.4, 82.4, 90.3) | stability, every corner |
| beta*GBW of OTA1, OTA2 | 3 MHz at slow | 13.9, 7.7 MHz at slow | stability, slow |
| bias start-up (`startup.t_us`) | 20 us | 1.01 us (slow 1.05, fast 0.85) | startup, every corner |
| output noise, estimate (`noise.vn_uvrms`) | 300 uVrms, stretch | 146 uVrms (87 kT/C, 117 OTA) | noise, typical |
| clock non-overlap | 10 ns at slow | 11.7 ns at slow, 8.2 ns at typical, 6.2 ns at fast; early copy leads by 5.1, 3.6 and 2.8 ns; 0.9 to 1.7 uA | clkgen, every corner |

The self-test runs at typical and fast were made with the first clock generator and a 45 ns
grid. The self-test at slow and the power runs were made with a first cut of the present clock
generator that had two more devices (a snap PMOS on each gap ramp, dropped because it stopped the
gain record at fast and 27 C), which moved the phase timing by under 0.1 ns. The gain, wake-up
and mismatch runs above are on the netlists as committed. The stability, start-up and noise
figures are from the previous clean-clone run; those benches hold neither the clock generator
nor the comparator.

A 30 us gain record at typical costs 4.6 CPU-s per simulated us, against 6.5 with the first
clock generator. Each whole-circuit deck prints its transient CPU time (`rusage tranTime`) in
its log.
