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

Figures from the schematic (no layout is drawn yet), typical corner, from
`signoff sim signoff/ermot.toml BENCH --corner typical --samples 0` unless said.

| figure | limit | result | run |
|---|---|---|---|
| DC gain (`gain.dc_db`) | -0.1 to 0.1 dB | -0.003 dB (-0.002 at -40 C, -0.005 at 85 C); fast -0.010 dB; slow at 27 C -0.004 dB | gain, typical; fast and slow from `make test` |
| gain at 20 kHz relative to DC (`gain.rel_20k_db`) | -3.35 to -2.65 dB | -2.984 dB (-2.985 at -40 C, -2.987 at 85 C); fast -2.990 dB (27 C -2.986); slow at 27 C -2.984 dB; slow at -40 and 85 C and fast at -40 C stop with "timestep too small" | gain, typical; other corners from `make test` |
| wake-up to 1% (`wakeup.t_us`) | 100 us | 57.0 us at typical (power-up at -0.4 V; 56.0 us duty-cycled to +0.04 V), 58.0 us at slow, 57.0 us at fast | wakeup, every corner, `make test` |
| gain at 20 kHz under mismatch | -3.35 to -2.65 dB | -3.028 to -2.888 dB over 5 seeds | gain, typical seeds 1 to 5, `make test` |
| supply current while filtering (`power.idd_ua`) | 200 uA | 223 uA, missed | power, typical |
| power-down current (`power.ipd_ua`) | 1 uA at fast | 141 uA at typical, missed; 140.8 uA of it flows in the disabled comparator (per-block scratch run) | power, typical |
| self-test frequency error (`selftest.fosc_err_pct`) | +-3% | not measured: the run stops with "timestep too small" at 130 us | selftest, typical |
| OTA phase margins (`stability.pm1_deg`, `pm2_deg`, `pm_cm_deg`) | 60, 60, 50 deg | 84.9, 85.5, 90.2 deg (slow 115.3, 91.8, 91.6; fast 79.4, 82.4, 90.3) | stability, every corner |
| beta*GBW of OTA1, OTA2 | 3 MHz at slow | 13.9, 7.7 MHz at slow | stability, slow |
| bias start-up (`startup.t_us`) | 20 us | 1.01 us (slow 1.05, fast 0.85) | startup, every corner |
| output noise, estimate (`noise.vn_uvrms`) | 300 uVrms, stretch | 146 uVrms (87 kT/C, 117 OTA) | noise, typical |

The gain record takes about 17 CPU minutes for 140 us of simulated time, the power record
about 8 minutes for 80 us. The whole of `make test` ran in 71 minutes on 8 cores in a clean clone (the spec check alone
68 minutes) and ended `SIGNOFF OPEN`: `function_typical`, `gain_20k_mismatch`, `wakeup`, the three
stability rows and `startup` met; rows not met are listed in `signoff/pending` with their reasons.
