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
cldone done 0 20f
clpass pass 0 20f

* Each deck names its device under test after this file, with these nets.
