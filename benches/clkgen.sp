Clock generator alone: real clock, the gate loads of the core and comparator on every output

* SUPPLY
vdd vdd 0 pwl(0 0 1u {vdd})
vchan chan 0 0.55

* CLOCK
* 1 MHz, 50% duty, 1 ns edges through 50 Ohm; p1 while CLK is high
vclk clks 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clks clk 50

* CONTROLS
* Filtering: PD until 3 us, bias good at 5.3 us, reset out at the falling edge of 6.5 us.
* Test from a running filter: TEST up at 10.3 us, sampled at 11 and 12 us, reset out at the
* falling edge of 13.5 us. run up just after CLK falls at 15.5 us. TEST down at 20.3 us.
vpd pds 0 pwl(0 0 1n {vdd} 3u {vdd} 3.001u 0)
rpd pds pd 50
vtest tests 0 pwl(0 0 10.3u 0 10.301u {vdd} 20.3u {vdd} 20.301u 0)
rtest tests test 50
vbiasok biasoks 0 pwl(0 0 5.3u 0 5.301u {vdd})
rbiasok biasoks biasok 50
vrun runs 0 pwl(0 0 15.501u 0 15.502u {vdd} 20.6u {vdd} 20.601u 0)
rrun runs run 50
* The decision moves in p1, as the latch does; low while the comparator is disabled
vdec decs 0 pwl(0 0 13.1u 0 13.101u {vdd} 17.1u {vdd} 17.101u 0 18.1u 0 18.101u {vdd}
+ 19.1u {vdd} 19.101u 0)
rdec decs dec 50

xdut clk pd test biasok dec run p1 p1b p1e p2 p2b p2e gs gsb gse gx gxb gxe
+ rp rpb rn rnb rst rstb en decision osc vdd 0 clkgen

* GATE LOADS
* One device a net with the summed gate width of the core, both OTAs and the comparator;
* channels at the common mode
xlp1 chan p1 chan 0 sg13_lv_nmos w=22u l=0.13u
xlp1b chan p1b chan vdd sg13_lv_pmos w=40.5u l=0.13u
xlp1bn chan p1b chan 0 sg13_lv_nmos w=0.6u l=0.13u
xlp1e chan p1e chan 0 sg13_lv_nmos w=3.3u l=0.13u
xlp1ep chan p1e chan vdd sg13_lv_pmos w=1u l=0.13u
xlp2 chan p2 chan 0 sg13_lv_nmos w=22u l=0.13u
xlp2b chan p2b chan vdd sg13_lv_pmos w=41.5u l=0.13u
xlp2bn chan p2b chan 0 sg13_lv_nmos w=0.9u l=0.13u
xlp2e chan p2e chan 0 sg13_lv_nmos w=3u l=0.13u
xlgs chan gs chan 0 sg13_lv_nmos w=6u l=0.13u
xlgsb chan gsb chan vdd sg13_lv_pmos w=12u l=0.13u
xlgse chan gse chan 0 sg13_lv_nmos w=1u l=0.13u
xlgx chan gx chan 0 sg13_lv_nmos w=6u l=0.13u
xlgxb chan gxb chan vdd sg13_lv_pmos w=12u l=0.13u
xlgxe chan gxe chan 0 sg13_lv_nmos w=1u l=0.13u
xlrp chan rp chan 0 sg13_lv_nmos w=5u l=0.13u
xlrpb chan rpb chan vdd sg13_lv_pmos w=6u l=0.13u
xlrn chan rn chan 0 sg13_lv_nmos w=5u l=0.13u
xlrnb chan rnb chan vdd sg13_lv_pmos w=6u l=0.13u
xlrst chan rst chan 0 sg13_lv_nmos w=4u l=0.13u
xlrstb chan rstb chan vdd sg13_lv_pmos w=4u l=0.13u
xlen chan en chan 0 sg13_lv_nmos w=1.5u l=0.13u
xlenp chan en chan vdd sg13_lv_pmos w=2u l=0.13u
closc osc 0 20f
cdecision decision 0 5f

.include benches/steplimit.inc

.control
set num_threads=1
tran 0.1n 23u 0 10n uic
rusage tranTime tranpoints traniter

meas tran supply find v(vdd) at=8u
let half = supply/2
let low = supply/10
let high = 0.9*supply

* power-down, phases held low and reset held
meas tran pd_phase_max max v(p1) from=1.5u to=2.9u
meas tran pd_phase2_max max v(p2) from=1.5u to=2.9u
meas tran pd_early_max max v(p1e) from=1.5u to=2.9u
meas tran pd_early2_max max v(p2e) from=1.5u to=2.9u
meas tran pd_rst_min min v(rst) from=1.5u to=6.4u
let pd_phase_max_mv = 1e3*max(vecmax(pd_phase_max), vecmax(pd_phase2_max))
let pd_early_max_mv = 1e3*max(vecmax(pd_early_max), vecmax(pd_early2_max))
let pd_rst_min_v = pd_rst_min

* reset release, expected at the falling edge of 6.5 us and, in test, of 13.5 us
* the TEST edges assert it at the first rising clock edge after them, 11 us and 21 us
meas tran rst_fall when v(rst)=$&half fall=1 from=5u to=10u
meas tran rst_rise2 when v(rst)=$&half rise=1 from=10u to=12.9u
meas tran rst_fall2 when v(rst)=$&half fall=1 from=12.9u to=20u
meas tran rst_rise3 when v(rst)=$&half rise=1 from=20.3u to=23u
let rst_release_ns = (rst_fall - 6.5u)*1e9
let rst_entry_ns = (rst_rise2 - 11u)*1e9
let rst_release_test_ns = (rst_fall2 - 13.5u)*1e9
let rst_exit_ns = (rst_rise3 - 21u)*1e9

* edges after the falling clock edge at 8.5 us
meas tran f_p1e when v(p1e)=$&half fall=1 from=8.5u to=8.6u
meas tran f_p1 when v(p1)=$&half fall=1 from=8.5u to=8.6u
meas tran f_p1b when v(p1b)=$&half rise=1 from=8.5u to=8.6u
meas tran f_p2e when v(p2e)=$&half rise=1 from=8.5u to=8.6u
meas tran f_p2 when v(p2)=$&half rise=1 from=8.5u to=8.6u
meas tran f_p2b when v(p2b)=$&half fall=1 from=8.5u to=8.6u
meas tran f_p2_end when v(p2)=$&high rise=1 from=8.5u to=8.6u
meas tran f_p2b_end when v(p2b)=$&low fall=1 from=8.5u to=8.6u
meas tran f_gs_end when v(gs)=$&high rise=1 from=8.5u to=8.6u
meas tran f_gsb_end when v(gsb)=$&low fall=1 from=8.5u to=8.6u
meas tran f_gse_end when v(gse)=$&high rise=1 from=8.5u to=8.6u
meas tran f_gxb_end when v(gxb)=$&high rise=1 from=8.5u to=8.6u

* edges after the rising clock edge at 9 us
meas tran r_p2e when v(p2e)=$&half fall=1 from=9u to=9.1u
meas tran r_p2 when v(p2)=$&half fall=1 from=9u to=9.1u
meas tran r_p2b when v(p2b)=$&half rise=1 from=9u to=9.1u
meas tran r_p1e when v(p1e)=$&half rise=1 from=9u to=9.1u
meas tran r_p1 when v(p1)=$&half rise=1 from=9u to=9.1u
meas tran r_p1b when v(p1b)=$&half fall=1 from=9u to=9.1u
meas tran r_p1_end when v(p1)=$&high rise=1 from=9u to=9.1u
meas tran r_p1b_end when v(p1b)=$&low fall=1 from=9u to=9.1u
meas tran r_gx_end when v(gx)=$&high rise=1 from=9u to=9.1u
meas tran r_gxb_end when v(gxb)=$&low fall=1 from=9u to=9.1u
meas tran r_gxe_end when v(gxe)=$&high rise=1 from=9u to=9.1u
meas tran r_gsb_end when v(gsb)=$&high rise=1 from=9u to=9.1u

* non-overlap: late phase to late phase, and last of one family off to first of the other on
let gap_fall_late_ns = (f_p2 - f_p1)*1e9
let gap_rise_late_ns = (r_p1 - r_p2)*1e9
let gap_fall_ns = (min(min(f_p2e, f_p2), f_p2b) - max(max(f_p1e, f_p1), f_p1b))*1e9
let gap_rise_ns = (min(min(r_p1e, r_p1), r_p1b) - max(max(r_p2e, r_p2), r_p2b))*1e9
let lead1_ns = (f_p1 - f_p1e)*1e9
let lead2_ns = (r_p2 - r_p2e)*1e9
let last_fall_ns = (max(max(max(f_p2_end, f_p2b_end), max(f_gs_end, f_gsb_end)), max(f_gse_end, f_gxb_end)) - 8.5u)*1e9
let last_rise_ns = (max(max(max(r_p1_end, r_p1b_end), max(r_gx_end, r_gxb_end)), max(r_gxe_end, r_gsb_end)) - 9u)*1e9

* supply current, filtering, three whole clocks
meas tran isupply avg i(vdd) from=7u to=10u
let supply_ua = -isupply*1e6

* decode levels, filtering in p1 and p2, test in p1 and p2
meas tran d_gx_p1 find v(gx) at=8.25u
meas tran d_gxe_p1 find v(gxe) at=8.25u
meas tran d_gs_p1 find v(gs) at=8.25u
meas tran d_gs_p2 find v(gs) at=8.75u
meas tran d_gse_p2 find v(gse) at=8.75u
meas tran d_gxe_p2 find v(gxe) at=8.75u
meas tran d_en_f find v(en) at=8.75u
meas tran d_rp_f find v(rp) at=8.75u
meas tran d_rn_f find v(rn) at=8.75u
meas tran t_gx_p1 find v(gx) at=14.25u
meas tran t_gxe_p1 find v(gxe) at=14.25u
meas tran t_gs_p2 find v(gs) at=14.75u
meas tran t_gse_p2 find v(gse) at=14.75u
meas tran t_gxe_p2 find v(gxe) at=14.75u
meas tran t_en find v(en) at=14.75u
let decode_filter = d_gx_p1/supply + d_gxe_p1/supply + (1 - d_gs_p1/supply) + d_gs_p2/supply + d_gse_p2/supply + (1 - d_gxe_p2/supply) + (1 - d_en_f/supply) + (1 - d_rp_f/supply) + (1 - d_rn_f/supply)
let decode_test = (1 - t_gx_p1/supply) + t_gxe_p1/supply + (1 - t_gs_p2/supply) + (1 - t_gse_p2/supply) + t_gxe_p2/supply + t_en/supply

* relay in test: held high through reset and hold whatever dec does, forced low at the
* first p2 after run, then dec at each p2 rising (dec high over 13.1 to 17.1 and 18.1 to 19.1 us)
* expected 1111 01010
meas tran relay_12 find v(rp) at=12.3u
meas tran relay_13 find v(rp) at=13.8u
meas tran relay_14 find v(rp) at=14.8u
meas tran relay_15 find v(rp) at=15.3u
meas tran relay_16 find v(rp) at=15.8u
meas tran relay_17 find v(rp) at=16.8u
meas tran relay_18 find v(rp) at=17.8u
meas tran relay_19 find v(rp) at=18.8u
meas tran relay_20 find v(rp) at=19.8u
meas tran rp_step when v(rp)=$&half rise=1 from=16.5u to=16.6u
meas tran rn_step when v(rn)=$&half fall=1 from=16.5u to=16.6u
meas tran rp_step_end when v(rp)=$&high rise=1 from=16.5u to=16.6u
meas tran rn_step_end when v(rn)=$&low fall=1 from=16.5u to=16.6u
let relay_sequence = (relay_12 gt half)*1e8 + (relay_13 gt half)*1e7 + (relay_14 gt half)*1e6 + (relay_15 gt half)*1e5 + (relay_16 gt half)*1e4 + (relay_17 gt half)*1e3 + (relay_18 gt half)*1e2 + (relay_19 gt half)*1e1 + (relay_20 gt half)
let relay_step_ns = (max(rp_step_end, rn_step_end) - 16.5u)*1e9

* OSC held low through the hold, then the decision once the loop runs
meas tran osc_hold max v(osc) from=13.6u to=15.5u
meas tran osc_run find v(osc) at=16.9u
meas tran decision_hold find v(decision) at=14.3u
let osc_hold_mv = osc_hold*1e3
let osc_run_v = osc_run
let decision_hold_v = decision_hold

* filter decode back after TEST falls: en low in the reset, G switching again after ts2
meas tran x_en find v(en) at=21.3u
meas tran x_gs_p2 find v(gs) at=22.75u
let exit_en_v = x_en
let exit_gs_p2_v = x_gs_p2

print pd_phase_max_mv pd_early_max_mv pd_rst_min_v rst_release_ns rst_entry_ns rst_release_test_ns rst_exit_ns
print gap_fall_late_ns gap_rise_late_ns gap_fall_ns gap_rise_ns lead1_ns lead2_ns
print last_fall_ns last_rise_ns relay_step_ns supply_ua
print decode_filter decode_test relay_sequence osc_hold_mv osc_run_v decision_hold_v exit_en_v exit_gs_p2_v
.endc
.end
