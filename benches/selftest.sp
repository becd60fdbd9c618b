ERMOT self-test: entered from a running filter, trimmed, counted by the controller
.include spice/ermot.sp
.include benches/powerup.inc
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vref clk pd test osc done pass ermot

* STIMULUS
* The filter wakes at 2 us. TEST rises in a p2 at 14.73 us, so the self-test starts from
* whatever the filter holds there, through the synchronous reset.
vpdsrc pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
vtestsrc tests 0 pwl(0 0 14.73u 0 14.731u {vdd})
.include benches/selftest.inc
.end
