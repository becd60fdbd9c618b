* a MOS line without its drain area
.subckt blk d s g vss
X0 d g s vss sg13_lv_nmos pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
.ends blk
