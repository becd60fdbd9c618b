ERMOT supply current: filtering a 5 kHz tone, then power-down
.include spice/ermot.sp
.include benches/powerup.inc
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vref clk pd test osc done pass ermot

* STIMULUS
vpdsrc pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0 60u 0 60.001u {vdd})
vtestsrc tests 0 0
vinpsrc inps 0 sin(0.55 0.1 5k)
vinnsrc inns 0 sin(0.55 -0.1 5k)

.control
set num_threads=1
* The controller is an XSPICE device, and ngspice would cut trtol to 1 for the whole circuit.
set xtrtol=30
save i(vdd) v(outp)
tran 10n 80u 0 20n uic
meas tran iactive avg i(vdd) from=30u to=60u
meas tran ipowerdown avg i(vdd) from=70u to=80u
* The OTA bias diodes still discharge after PD rises, so the last 2 us are printed too,
* nearer the settled floor.
meas tran ipdfloor avg i(vdd) from=78u to=80u
if iactive < 0 & ipowerdown <= 0 & ipdfloor <= 0
  let idd_ua = -iactive*1e6
  let ipd_ua = -ipowerdown*1e6
  let ipd_floor_ua = -ipdfloor*1e6
  print idd_ua ipd_ua ipd_floor_ua
end
rusage tranTime tranpoints traniter
shell sh $ROOT/benches/cputime.sh
.endc
.end
