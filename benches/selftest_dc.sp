ERMOT self-test with a DC error at the sense point once the trim is held
.include spice/ermot.sp
.include benches/powerup.inc
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vref clk pd test osc done pass ermot

* DC ERROR AT THE SENSE POINT
* From the controller's run signal on, that is from the forced reversal after the trim search,
* 2.53 nA flow into the p side's sense top plate. Over the plate's float from p1 to the latch
* strobe this moves the comparator's decision by 1.65 mV at V1, 0.3% of the relay's 0.55 V step:
* with 2.53 nA there the comparator bench at typical moved its trip points at codes 0 and +31
* by 1.650 mV at V1.
bdcerr 0 xdut.xcmp.tp i = 2.53n*v(xdut.run)/{vdd}

* STIMULUS
* The filter wakes at 2 us. TEST rises in a p2 at 14.73 us, as in the self-test bench.
vpdsrc pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
vtestsrc tests 0 pwl(0 0 14.73u 0 14.731u {vdd})
.include benches/selftest.inc
.end
