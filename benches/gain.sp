ERMOT gain: DC points of both signs, then a 20 kHz tone
.include spice/ermot.sp
.include benches/fixture.inc

* STIMULUS
* +0.1 V differential to 110 us, -0.1 V to 200 us, then 0.1 V peak at 20 kHz
vpdsrc pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vtestsrc tests 0 0
.param vd='0.1'
binp inps 0 v = 0.55 + 0.5*(time < 110u ? vd : (time < 200u ? -vd : vd*sin(6.283185307*20k*(time - 200u))))
binn inns 0 v = 0.55 - 0.5*(time < 110u ? vd : (time < 200u ? -vd : vd*sin(6.283185307*20k*(time - 200u))))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn)
tran 10n 360u 0 20n
wrdata waves v(outp) v(outn) v(inp) v(inn)
rusage totcputime
.endc
.end
