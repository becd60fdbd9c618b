ERMOT wake-up: from power-up with -0.4 V applied, then a duty cycle to +0.04 V
.include spice/ermot.sp
.include benches/powerup.inc
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vref clk pd test osc done pass ermot

* STIMULUS
* PD falls at 2 us; PD again from 80 to 86 us while the input moves to +0.04 V
vpdsrc pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0 80u 0 80.001u {vdd} 86u {vdd} 86.001u 0)
vtestsrc tests 0 0
vinpsrc inps 0 pwl(0 0.35 80u 0.35 80.001u 0.57)
vinnsrc inns 0 pwl(0 0.75 80u 0.75 80.001u 0.53)

.control
set num_threads=1
* The controller is an XSPICE device, and ngspice would cut trtol to 1 for the whole circuit.
set xtrtol=30
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 10n 170u 0 20n uic
wrdata waves v(outp) v(outn)
rusage tranTime tranpoints traniter
shell sh $ROOT/benches/cputime.sh
.endc
.end
