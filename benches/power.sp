ERMOT supply current: filtering a 5 kHz tone, then power-down with CLK running and stopped high and TEST low and high
.include spice/ermot.sp
.include benches/powerup.inc
.include benches/fixture.inc
xdut vdd 0 inp inn outp outn vref clk pd test osc done pass ermot

* STIMULUS
* PD falls at 2 us and rises at 40 us. In power-down TEST rises at 60.25 us, CLK stops high after
* its rising edge at 66 us, and TEST falls at 72.25 us.
vpdsrc pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0 40u 0 40.001u {vdd})
vtestsrc tests 0 pwl(0 0 60.25u 0 60.251u {vdd} 72.25u {vdd} 72.251u 0)
vinpsrc inps 0 sin(0.55 0.1 5k)
vinnsrc inns 0 sin(0.55 -0.1 5k)
.csparam clock_high={vdd}

.control
set num_threads=1
* The controller is an XSPICE device, and ngspice would cut trtol to 1 for the whole circuit.
set xtrtol=30
* The fixture's clock, inverted and counted, so that it rests high after its last pulse. It sits
* high for the first 500 ns, while the supply ramps, in place of rising at zero.
alter @vclk[pulse] = [ $&clock_high 0 500n 1n 1n 499n 1u 66 ]
save i(vdd) v(outp)
tran 10n 78u 0 20n uic
meas tran iactive avg i(vdd) from=20u to=40u
meas tran ipowerdown avg i(vdd) from=50u to=60u
* The OTA bias diodes still discharge after PD rises, so the last 2 us before TEST rises are
* printed too, nearer the settled floor.
meas tran ipdfloor avg i(vdd) from=58u to=60u
meas tran ipdtest avg i(vdd) from=63u to=66u
meas tran ipdclockhigh avg i(vdd) from=69u to=72u
meas tran ipdclockhighlow avg i(vdd) from=75u to=78u
if iactive < 0 & ipowerdown <= 0 & ipdfloor <= 0 & ipdtest <= 0 & ipdclockhigh <= 0 & ipdclockhighlow <= 0
  let idd_ua = -iactive*1e6
  let ipd_ua = -ipowerdown*1e6
  let ipd_floor_ua = -ipdfloor*1e6
  let ipd_test_ua = -ipdtest*1e6
  let ipd_clock_high_test_ua = -ipdclockhigh*1e6
  let ipd_clock_high_ua = -ipdclockhighlow*1e6
  print idd_ua ipd_ua ipd_floor_ua ipd_test_ua ipd_clock_high_test_ua ipd_clock_high_ua
end
rusage tranTime tranpoints traniter
shell sh $ROOT/benches/cputime.sh
.endc
.end
