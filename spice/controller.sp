* Logic block: the self-test controller runs in Icarus through d_cosim. Build it first with
* `make rtl`. The vectors follow the module's port order, most significant bit first.
.subckt controller clk en osc run trim0 trim1 trim2 trim3 trim4 trim5 done pass vdd vss

* INPUT BRIDGE
ain [clk en osc] [clk_d en_d osc_d] controller_in
.model controller_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* LOGIC
alogic [clk_d en_d osc_d] [run_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d pass_d]
+ null controller_logic
.model controller_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]

* OUTPUT BRIDGE
aout [run_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d pass_d]
+ [run trim5 trim4 trim3 trim2 trim1 trim0 done pass] controller_out
.model controller_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n
.ends controller
