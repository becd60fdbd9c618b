ERMOT supply current: filtering a 5 kHz tone, then power-down
.include spice/ermot.sp
.include benches/fixture.inc

* STIMULUS
vpdsrc pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 100u 0 100.001u {vdd})
vtestsrc tests 0 0
vinpsrc inps 0 sin(0.55 0.1 5k)
vinnsrc inns 0 sin(0.55 -0.1 5k)

.control
set num_threads=1
save i(vdd) v(outp)
tran 10n 150u 0 20n
meas tran iactive avg i(vdd) from=50u to=100u
meas tran ipowerdown avg i(vdd) from=130u to=150u
if iactive < 0 & ipowerdown <= 0
  let idd_ua = -iactive*1e6
  let ipd_ua = -ipowerdown*1e6
  print idd_ua ipd_ua
end
rusage totcputime
.endc
.end
