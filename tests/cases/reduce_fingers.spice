* three fingers of one transistor, one drawn the other way round, beside devices that must stay apart
.subckt blk d s g vdd vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=2u l=0.5u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=5p pd=12u as=6p ps=14u w=1u l=0.5u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 d s g vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 d g s vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X6 vss vss cap_cmim l=8.2u w=8.2u
X7 d vss cap_cmim l=8.2u w=8.2u
X8 d s vss rppd l=10u w=0.5u b=0
Cw0 d s 1.5e-16
Rfloat0 net_1 0 1e15
.ends blk
