* SELF-TEST RECORD
* The tone and the analysis of the self-test benches. Each bench includes the whole circuit and
* the fixture, then sets PD and TEST, then this. 315 us hold the reset, the hold and trim, the
* forced reversal, four periods and DONE of a count at the band's upper edge (218 clocks, DONE at
* 310.5 us in the controller bench). A time-out would end after the record, with DONE still low, which
* reads as a fail. The filter carries a 10 kHz tone, 0.3 V peak differential.
vinpsrc inps 0 sin(0.55 0.15 10k)
vinnsrc inns 0 sin(0.55 -0.15 10k)

.control
set num_threads=1
* The controller is an XSPICE device, and ngspice would cut trtol to 1 for the whole circuit.
set xtrtol=30
set wr_singlescale
set wr_vecnames
save v(osc) v(done) v(pass)
tran 10n 315u 0 20n uic
wrdata waves v(osc) v(done) v(pass)
rusage tranTime tranpoints traniter
shell sh $ROOT/benches/cputime.sh
.endc
