ERMOT gain: DC levels of both signs and a 20 kHz tone, gains and output offset from one record
.include spice/ermot.sp
.include benches/powerup.inc
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vref clk pd test osc done pass ermot

.include benches/gain.inc
.end
