ERMOT self-test: entered from a running filter, trimmed, counted by the controller
.include spice/ermot.sp
.include benches/fixture.inc

* STIMULUS
* The filter wakes at 2 us and carries a 10 kHz tone, 0.3 V peak differential. TEST rises at
* test_us, by default in a p2 at 14.73 us, so the self-test starts from whatever the filter
* holds there, through the synchronous reset. The entry cases move it to other clock phases.
.param test_us=14.73
vpdsrc pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
vtestsrc tests 0 pwl(0 0 {test_us*1e-6} 0 {test_us*1e-6+1e-9} {vdd})
vinpsrc inps 0 sin(0.55 0.15 10k)
vinnsrc inns 0 sin(0.55 -0.15 10k)

.control
set num_threads=1
* The controller is an XSPICE device, and ngspice would cut trtol to 1 for the whole circuit.
set xtrtol=30
set wr_singlescale
set wr_vecnames
save v(osc) v(done) v(pass)
tran 10n 320u 0 20n uic
wrdata waves v(osc) v(done) v(pass)
rusage tranTime tranpoints traniter
.endc
.end
