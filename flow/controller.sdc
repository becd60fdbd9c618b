create_clock -name clk -period 1000 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# INPUTS
# The reset synchroniser's last latch drops rst about 0.25 ns after CLK falls at fast (clock
# generator bench), and a NOR2 then raises en. The registers use that same edge, so the removal
# check binds.
set_input_delay -clock clk -clock_fall -min 0.25 [get_ports en]
set_input_delay -clock clk -clock_fall -max 2 [get_ports en]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports en]

# The comparator latch sets the decision in p1, after CLK rises, and it holds to CLK falling.
set_input_delay -clock clk -min 0 [get_ports osc]
set_input_delay -clock clk -max 100 [get_ports osc]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports osc]

# OUTPUTS
# Every output must settle between p1 and p2, within 5 ns of CLK falling (p2 rises 10 ns after it
# at fast). The delays count from CLK rising, half a period after the launching edge.
set outputs [get_ports {run trim[*] done pass}]
set_output_delay -clock clk -min 0 $outputs
set_output_delay -clock clk -max 495 $outputs
set_load 0.02 $outputs
