* STEP LIMIT
* The PSP devices' Newton iterate goes to NaN when a sharp phase edge falls inside a long
* step, and the run then stops with "timestep too small". The step is held to 1 ns over each
* clock edge and the phase edges after it, and to 0.25 ns over the clock's own ramp where the
* reset synchroniser's latches flip.
* The step is capped by the truncation-error check of 1 pF capacitors, each driven by an
* ideal source with a millivolt sine that is switched on smoothly inside its window: a pair in
* quadrature per window keeps the cap even at the sine's zeros. Their charge stays below chgtol,
* so the tolerance is absolute and the cap loosens smoothly as a window closes. A grid of
* breakpoints capped the step too, but ngspice cuts the step tenfold after every breakpoint,
* which cost about four timepoints per nanosecond against one here.
* These nodes touch nothing in the circuit.
.param sl_amp=1m
* sl_win: 1 between a and b (in ns), 0 outside a-r and b+r, with a seventh-order smooth step
.func sl_step(u) { u<=0 ? 0 : (u>=1 ? 1 : pow(u,4)*(35-84*u+70*u*u-20*u*u*u)) }
.func sl_win(x,a,b,r) { sl_step((x-a+r)/r)*sl_step((b+r-x)/r) }
* ns after the last clock edge, from -5 to 495
.func sl_half(t) { 500*(2e6*(t+5e-9) - floor(2e6*(t+5e-9))) - 5 }
.func sl_on(t) { sl_step(1e9*t/3) }
* Each clock edge and the phase edges after it: 0 to 31 ns, 1 ns
.func sl_edges(t) { sl_on(t)*sl_win(sl_half(t),0,31,4) }
* The clock's own ramp: 0 to 2 ns, 0.25 ns
.func sl_ramp(t) { sl_on(t)*sl_win(sl_half(t),0,2,1) }
* The bias start-up after PD falls at 2 us: to 4 us, 2 ns
.func sl_coarse(t) { sl_win(1e9*t,1500,4000,5) }
bsle sle 0 v = sl_amp*sl_edges(time)*sin(6.283185307*175e6*time)
bcle cle 0 v = sl_amp*sl_edges(time)*cos(6.283185307*175e6*time)
bslr slr 0 v = sl_amp*sl_ramp(time)*sin(6.283185307*720e6*time)
bclr clr 0 v = sl_amp*sl_ramp(time)*cos(6.283185307*720e6*time)
bslc slc 0 v = sl_amp*sl_coarse(time)*sin(6.283185307*87.5e6*time)
bclc clc 0 v = sl_amp*sl_coarse(time)*cos(6.283185307*87.5e6*time)
csle sle 0 1p
ccle cle 0 1p
cslr slr 0 1p
cclr clr 0 1p
cslc slc 0 1p
cclc clc 0 1p

* BREAKPOINTS
.include benches/breakpoints.inc
