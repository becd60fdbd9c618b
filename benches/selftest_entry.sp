ERMOT self-test entered at a chosen phase of the clock
.include spice/ermot.sp
.include benches/powerup.inc
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vref clk pd test osc done pass ermot

* STIMULUS
* The filter wakes at 2 us. TEST rises at test_us; the self-test bench enters in a p2 at 14.73 us.
.param test_us=14.73
vpdsrc pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
vtestsrc tests 0 pwl(0 0 {test_us*1e-6} 0 {test_us*1e-6+1e-9} {vdd})
.include benches/selftest.inc
.end
