ERMOT coregain: the gain bench around the drawn core, with its phases and bias from the schematic blocks
.include spice/bias.sp
.include spice/clkgen.sp
.include benches/powerup.inc
.include benches/fixture.inc

* DEVICE UNDER TEST
* The filter path of ERMOT: the bias block and the clock generator as schematics around the
* core, which signoff replaces with the drawn and extracted one. The comparator and the
* controller are left out, because in filtering (TEST low) both are held disabled: the
* comparator's decision and the controller's run stay low, so they are tied low here. The
* comparator's only load on the filter is the junctions of its open sense switches, a few fF
* beside the 2 pF output loads. Its 167 transistors would be about a quarter of those that
* ngspice evaluates at every iteration with the extracted core.
.subckt ermot_filter vdd vss inp inn outp outn vref clk pd test osc done pass
xbias vdd vss pd ib1 ib2 ib3 biasok bias
xclock clk pd test biasok vss vss p1 p1b p1e p2 p2b p2e gs gsb gse gx gxb gxe
+ rp rpb rn rnb rst rstb en decision osc vdd vss clkgen
xcore inp inn v1p v1n outp outn vref ib1 ib2 p1 p1b p1e p2 p2b p2e
+ gs gsb gse gx gxb gxe rp rpb rn rnb rst rstb vdd vss core
rdone done vss 1meg
rpass pass vss 1meg
.ends ermot_filter

xdut vdd 0 inp inn outp outn vref clk pd test osc done pass ermot_filter

.include benches/gain.inc
.end
