ERMOT coregain: the gain bench around the drawn core, with the other blocks as schematics
.include spice/ermot.sp
.include spice/bias.sp
.include spice/clkgen.sp
.include spice/comparator.sp
.include benches/fixture.inc

* STIMULUS
* 0.15 V differential DC plus 0.05 V peak at 20 kHz; measured over 90 to 140 us
vpdsrc pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
vtestsrc tests 0 0
binp inps 0 v = 0.55 + 0.5*(0.15 + 0.05*sin(6.283185307*20k*time))
binn inns 0 v = 0.55 - 0.5*(0.15 + 0.05*sin(6.283185307*20k*time))

.control
set num_threads=1
* The controller is an XSPICE device, and ngspice would cut trtol to 1 for the whole circuit.
set xtrtol=30
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n)
tran 10n 140u 0 20n uic
wrdata waves v(outp) v(outn) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n)
rusage tranTime tranpoints traniter
.endc
.end
