ERMOT self-test: wake from power-down with TEST already high
.include spice/ermot.sp
.include benches/fixture.inc

* STIMULUS
* TEST is high before PD falls, so the loop starts from rest
vpdsrc pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
vtestsrc tests 0 pwl(0 0 1u {vdd})
vinpsrc inps 0 0.55
vinnsrc inns 0 0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc)
tran 10n 260u 0 20n uic
wrdata waves v(osc)
rusage tranTime tranpoints traniter
.endc
.end
