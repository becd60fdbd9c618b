ERMOT coregain: the gain bench around the drawn core, with the other blocks as schematics
.include spice/ermot.sp
.include spice/bias.sp
.include spice/clkgen.sp
.include spice/comparator.sp
.include benches/powerup.inc
.include benches/fixture.inc

.include benches/gain.inc
.end
