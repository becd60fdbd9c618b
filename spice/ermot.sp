.subckt ermot vdd vss inp inn outp outn vref clk pd test osc

xbias vdd vss pd ib1 ib2 ib3 biasok bias

xclock clk pd test biasok dec p1 p1b p1e p2 p2b p2e gs gsb gse gx gxb gxe
+ rp rpb rn rnb rst rstb en osc vdd vss clkgen

xcore inp inn v1p v1n outp outn vref ib1 ib2 p1 p1b p1e p2 p2b p2e
+ gs gsb gse gx gxb gxe rp rpb rn rnb rst rstb vdd vss core

* Auto-zero in p1, sense window in p2, latch strobed as p2 falls
* The trim is held at zero until the self-test controller drives it.
xcmp v1p v1n outp outn vref vdd vss ib3 en p1 p1e p1b p2 p2b p2b dec decb
+ vss vss vss vss vss vss comparator
.ends ermot
