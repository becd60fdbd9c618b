* STIMULUS
* 0.05 V peak at 20 kHz throughout, on +0.15 V differential DC that steps to -0.15 V between two
* samples at 46.75 us; both DC levels and the tone are fitted over 15 to 65 us, with the filter's
* natural response from the wake at 2 us and from the step, so the record need not wait for it
vpdsrc pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
vtestsrc tests 0 0
vlevelsrc level 0 pwl(0 0.15 46.74u 0.15 46.76u -0.15)
rlevel level 0 1meg
binp inps 0 v = 0.55 + 0.5*(v(level) + 0.05*sin(6.283185307*20k*time))
binn inns 0 v = 0.55 - 0.5*(v(level) + 0.05*sin(6.283185307*20k*time))

.control
set num_threads=1
* The controller is an XSPICE device, and ngspice would cut trtol to 1 for the whole circuit.
set xtrtol=30
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n)
tran 10n 65u 0 20n uic
wrdata waves v(outp) v(outn) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n)
rusage tranTime tranpoints traniter
shell sh $ROOT/benches/cputime.sh
.endc
