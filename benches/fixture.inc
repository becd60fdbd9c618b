* SUPPLIES AND REFERENCE
* Every run powers up from zero (tran ... uic), so supply and reference ramp in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vrefsrc vrefs 0 pwl(0 0 1u 0.55)
rref vrefs vref 1k

* CLOCK
* 1 MHz, 50% duty, 1 ns edges through 50 Ohm; p1 while CLK is high
vclk clks 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clks clk 50

* CONTROLS
rpd pds pd 50
rtest tests test 50

* INPUT SOURCE IMPEDANCE
rinp inps inp 1k
rinn inns inn 1k

* LOADS
cloadp outp 0 2p
cloadn outn 0 2p
closc osc 0 20f

xdut vdd 0 inp inn outp outn vref clk pd test osc ermot

* BREAKPOINT GRID
* A timepoint every nanosecond over each clock edge and the phase edges after it, repeated
* every clock. Without it the PSP devices' Newton iterate goes to NaN on a sharp phase edge
* and the run stops with "timestep too small". It carries no current into the circuit.
vgrid grid 0 pwl(
+ 0n 0 1n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0
+ 12n 0 13n 0 14n 0 15n 0 16n 0 17n 0 18n 0 19n 0 20n 0 21n 0 22n 0 23n 0
+ 24n 0 25n 0 26n 0 27n 0 28n 0 29n 0 30n 0 31n 0 32n 0 33n 0 34n 0 35n 0
+ 36n 0 37n 0 38n 0 39n 0 40n 0 41n 0 42n 0 43n 0 44n 0 45n 0 500n 0 501n 0
+ 502n 0 503n 0 504n 0 505n 0 506n 0 507n 0 508n 0 509n 0 510n 0 511n 0 512n 0 513n 0
+ 514n 0 515n 0 516n 0 517n 0 518n 0 519n 0 520n 0 521n 0 522n 0 523n 0 524n 0 525n 0
+ 526n 0 527n 0 528n 0 529n 0 530n 0 531n 0 532n 0 533n 0 534n 0 535n 0 536n 0 537n 0
+ 538n 0 539n 0 540n 0 541n 0 542n 0 543n 0 544n 0 545n 0 1u 0
+ ) r=0
rgrid grid 0 1meg
