* cut off before its end
.subckt blk d s g vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
