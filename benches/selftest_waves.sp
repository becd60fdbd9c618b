ERMOT self-test waveforms for the datasheet: the sign-off self-test stimulus, run to 320 us (the sign-off record ends at 315 us), with V1, V2 and OSC kept
.include spice/ermot.sp
.include benches/powerup.inc
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vref clk pd test osc done pass ermot

* STIMULUS
* As the self-test bench: the filter wakes at 2 us, TEST rises in a p2 at 14.73 us.
vpdsrc pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
vtestsrc tests 0 pwl(0 0 14.73u 0 14.731u {vdd})
vinpsrc inps 0 sin(0.55 0.15 10k)
vinnsrc inns 0 sin(0.55 -0.15 10k)

.control
set num_threads=1
set xtrtol=30
set wr_singlescale
set wr_vecnames
save v(xdut.v1p) v(xdut.v1n) v(outp) v(outn) v(osc) v(done) v(pass)
tran 10n 320u 0 20n uic
wrdata waves v(xdut.v1p) v(xdut.v1n) v(outp) v(outn) v(osc) v(done) v(pass)
rusage tranTime tranpoints traniter
shell sh $ROOT/benches/cputime.sh
.endc
.end
