* SOLVER
* KLU in place of SPARSE 1.3: in a whole clean-clone run the records took the same timepoints
* and iterations within 0.1% and 14 to 24% less CPU time, with the gain within 0.0002 dB.
.option klu

* SUPPLIES AND REFERENCE
* Supply and reference ramp from zero in 1 us (tran ... uic), with PD high
vdd vdd 0 pwl(0 0 1u {vdd})
vrefsrc vrefs 0 pwl(0 0 1u 0.55)
rref vrefs vref 1k

.include benches/steplimit.inc

* The supply ramp and the latches' power-up: to 1.5 us, 1 ns
.func sl_fine(t) { sl_win(1e9*t,3,1500,3) }
bslf slf 0 v = sl_amp*sl_fine(time)*sin(6.283185307*175e6*time)
bclf clf 0 v = sl_amp*sl_fine(time)*cos(6.283185307*175e6*time)
cslf slf 0 1p
cclf clf 0 1p
