ERMOT wake-up: from power-up with -0.4 V applied, then a duty cycle to +0.04 V
.include spice/ermot.sp
.include benches/fixture.inc

* STIMULUS
* PD falls at 2 us; PD again from 122 to 130 us while the input moves to +0.04 V
vpdsrc pds 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 122u 0 122.001u {vdd} 130u {vdd} 130.001u 0)
vtestsrc tests 0 0
vinpsrc inps 0 pwl(0 0.35 122u 0.35 122.001u 0.57)
vinnsrc inns 0 pwl(0 0.75 122u 0.75 122.001u 0.53)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 10n 290u 0 20n
wrdata waves v(outp) v(outn)
rusage totcputime
.endc
.end
