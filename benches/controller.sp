ERMOT self-test controller through d_cosim: trim search and one passing count
.include spice/controller.sp

* STIMULUS
* en rises after the third falling CLK edge. osc moves 20 ns after CLK rises, as the latch does:
* high through the hold, then the trim decisions 1 0 1 0 1, then low from the reversal for
* 27 clocks and a 53-clock loop, so the trim ends at -21 and the count at 212 clocks.
vclk clk 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
ven en 0 pwl(0 0 2.52u 0 2.521u {vdd})
vosc osc 0 pwl(0u {vdd} 46.02u {vdd} 46.021u 0 48.02u 0 48.021u {vdd} 50.02u {vdd} 50.021u 0
+ 52.02u 0 52.021u {vdd} 53.02u {vdd} 53.021u 0 80.02u 0 80.021u {vdd} 107.02u {vdd} 107.021u 0
+ 133.02u 0 133.021u {vdd} 160.02u {vdd} 160.021u 0 186.02u 0 186.021u {vdd} 213.02u {vdd}
+ 213.021u 0 239.02u 0 239.021u {vdd} 266.02u {vdd} 266.021u 0 292.02u 0 292.021u {vdd}
+ 319.02u {vdd} 319.021u 0)

xctl clk en osc run trim0 trim1 trim2 trim3 trim4 trim5 done pass vdd 0 controller
vdd vdd 0 {vdd}

* LOADS
crun run 0 5f
ct0 trim0 0 5f
ct1 trim1 0 5f
ct2 trim2 0 5f
ct3 trim3 0 5f
ct4 trim4 0 5f
ct5 trim5 0 5f
cdone done 0 5f
cpass pass 0 5f

.control
set num_threads=1
* The controller is an XSPICE device, and ngspice would cut trtol to 1 for the whole circuit.
set xtrtol=30
save v(run) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(done) v(pass) v(vdd)
tran 10n 296u
* outputs before the first falling edge, with en low from the start: expected low
meas tran early_run max v(run) from=5n to=0.45u
meas tran early_trim max v(trim5) from=5n to=0.45u
meas tran early_done max v(done) from=5n to=0.45u
let early_mv = 1e3 * max(max(early_run, early_trim), early_done)
let run_share = v(run) / v(vdd)
let done_share = v(done) / v(vdd)
meas tran t_run when run_share=0.5 rise=1
meas tran t_done when done_share=0.5 rise=1
meas tran pass_level find v(pass) at=295u
meas tran level5 find v(trim5) at=295u
meas tran level4 find v(trim4) at=295u
meas tran level3 find v(trim3) at=295u
meas tran level2 find v(trim2) at=295u
meas tran level1 find v(trim1) at=295u
meas tran level0 find v(trim0) at=295u
meas tran supply find v(vdd) at=295u
let half = supply / 2
let magnitude = 16 * (level4 gt half) + 8 * (level3 gt half) + 4 * (level2 gt half) + 2 * (level1 gt half) + (level0 gt half)
let trim = magnitude * (1 - 2 * (level5 gt half))
let pass = pass_level gt half
let run_clocks = t_run * 1e6 - 2.5
let done_clocks = t_done * 1e6 - 2.5
print trim pass run_clocks done_clocks early_mv
.endc
.end
