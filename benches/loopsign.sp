ERMOT loop sign: one forced decision through the relay and the held G
.include benches/ratios.inc
.include benches/powerup.inc

* CLOCK
vclk clks 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clks clk 50

* CONTROLS
* TEST high from the start, PD low at 2 us. run rises just after CLK falls at 12.5 us, so the
* forced reversal (relay low) comes with that p2. The decision is then forced high from 13.1 us,
* and the relay follows it at the p2 of 13.5 us.
vpdsrc pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
rpd pds pd 50
vtestsrc tests 0 pwl(0 0 1u {vdd})
rtest tests test 50
vrunsrc runs 0 pwl(0 0 12.501u 0 12.502u {vdd})
rrun runs run 50
vdecsrc decs 0 pwl(0 0 13.1u 0 13.101u {vdd})
rdec decs dec 50

* INPUT AT REST
rinp vref inp 1k
rinn vref inn 1k

* CIRCUIT
* The blocks of the top level, with the clock generator's decision input taken from the
* source above instead of the comparator.
xbias vdd 0 pd ib1 ib2 ib3 biasok bias
xclock clk pd test biasok dec run p1 p1b p1e p2 p2b p2e gs gsb gse gx gxb gxe
+ rp rpb rn rnb rst rstb en decision osc vdd 0 clkgen
xcore inp inn v1p v1n v2p v2n vref ib1 ib2 p1 p1b p1e p2 p2b p2e
+ gs gsb gse gx gxb gxe rp rpb rn rnb rst rstb vdd 0 core
xcmp v1p v1n v2p v2n vref vdd 0 ib3 en p1 p1e p1b p2 p2b p2b cdec cdecb 0 0 0 0 0 0 comparator
cloadp v2p 0 2p
cloadn v2n 0 2p
closc osc 0 20f

.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(rp)
tran 10n 14.5u 0 20n uic
rusage tranTime tranpoints traniter
shell sh $ROOT/benches/cputime.sh

* sense at the end of p2, just before the strobe
meas tran v1p_a find v(v1p) at=12.99u
meas tran v1n_a find v(v1n) at=12.99u
meas tran v2p_a find v(v2p) at=12.99u
meas tran v2n_a find v(v2n) at=12.99u
meas tran v1p_b find v(v1p) at=13.99u
meas tran v1n_b find v(v1n) at=13.99u
meas tran v2p_b find v(v2p) at=13.99u
meas tran v2n_b find v(v2n) at=13.99u
meas tran relay_a find v(rp) at=12.99u
meas tran relay_b find v(rp) at=13.99u
let v1_step_mv = 1e3*((v1p_b - v1n_b) - (v1p_a - v1n_a))
let v2_step_mv = 1e3*((v2p_b - v2n_b) - (v2p_a - v2n_a))
let relay_before = relay_a
let relay_after = relay_b
print v1_step_mv v2_step_mv relay_before relay_after
.endc
.end
