* GATES
.subckt clkgen_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l}
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss
xna y a mid vss sg13_lv_nmos w=0.8u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.8u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends clkgen_nand2

.subckt clkgen_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u
.ends clkgen_nor2

.subckt clkgen_nor3 a b c y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa m1 a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb m2 b m1 vdd sg13_lv_pmos w=3u l=0.13u
xpc y c m2 vdd sg13_lv_pmos w=3u l=0.13u
.ends clkgen_nor3

.subckt clkgen_tg a b g gb vdd vss
xn a g b vss sg13_lv_nmos w=0.5u l=0.13u
xp a gb b vdd sg13_lv_pmos w=1u l=0.13u
.ends clkgen_tg

* Rising-edge master-slave flip-flop with an active-high asynchronous clear.
.subckt clkgen_dff d ck q clr clrb vdd vss
xck ck ckb vdd vss clkgen_inv wn=0.3u wp=0.6u
xt1 d m ckb ck vdd vss clkgen_tg
xm1 m clrb mb vdd vss clkgen_nand2
xm2 mb mf vdd vss clkgen_inv wn=0.3u wp=0.6u
xt2 mf m ck ckb vdd vss clkgen_tg
xt3 mb sl ck ckb vdd vss clkgen_tg
xs1 sl clr q vdd vss clkgen_nor2
xs2 q sf vdd vss clkgen_inv wn=0.3u wp=0.6u
xt4 sf sl ckb ck vdd vss clkgen_tg
.ends clkgen_dff

* Slow stage for the non-overlap and early-to-late delays. Long channels and a
* gate load set about 6 ns at typical, so the gap stays above 10 ns at slow.
.subckt clkgen_delay a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=4u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=4u
xcn vss y vss vss sg13_lv_nmos w=1u l=3u
.ends clkgen_delay

* Phase driver: the early copy comes out one delay stage before the late one.
.subckt clkgen_phase x early earlyb late lateb vdd vss
xd1 x d1 vdd vss clkgen_delay
xd2 d1 d2 vdd vss clkgen_delay
xbe1 d1 e1 vdd vss clkgen_inv wn=0.5u wp=1u
xbe2 e1 earlyb vdd vss clkgen_inv wn=1u wp=2u
xbe3 earlyb early vdd vss clkgen_inv wn=2u wp=4u
xbl1 d2 l1 vdd vss clkgen_inv wn=0.5u wp=1u
xbl2 l1 late vdd vss clkgen_inv wn=2u wp=4u
xbl3 late lateb vdd vss clkgen_inv wn=2u wp=4u
.ends clkgen_phase

.subckt clkgen clk pd test biasok dec
+ p1 p1b p1e p2 p2b p2e gs gsb gse gx gxb gxe rp rpb rn rnb rst rstb en osc vdd vss

* INPUTS
cwc clk vss 50f $ wire estimate
xbc1 clk clkb0 vdd vss clkgen_inv wn=1u wp=2u
xbc2 clkb0 clki vdd vss clkgen_inv wn=1u wp=2u
xpdi pd pdb vdd vss clkgen_inv
xtsi test testb vdd vss clkgen_inv
xcg clki pdb clkgb vdd vss clkgen_nand2
xcg2 clkgb clkg vdd vss clkgen_inv

* NON-OVERLAP
* pd holds both phases low, so every clocked switch is open in power-down
x1nor clkgb p2 pd x1 vdd vss clkgen_nor3
x2nor clkg p1 pd x2 vdd vss clkgen_nor3
xph1 x1 p1e p1eb p1 p1b vdd vss clkgen_phase
xph2 x2 p2e p2eb p2 p2b vdd vss clkgen_phase
cw1 p1 vss 20f $ wire estimate
cw2 p2 vss 20f $ wire estimate

* RESET
* Cleared while pd or the bias is not good, then released at the second falling
* clock edge, a phase boundary.
xbok biasok biasokb vdd vss clkgen_inv
xclr pd biasokb rclrb vdd vss clkgen_nor2
xclri rclrb rclr vdd vss clkgen_inv
xr1 vdd clkgb r1 rclr rclrb vdd vss clkgen_dff
xr2 r1 clkgb rstb0 rclr rclrb vdd vss clkgen_dff
xrs1 rstb0 rst vdd vss clkgen_inv wn=1u wp=2u
xrs2 rst rstb vdd vss clkgen_inv wn=1u wp=2u

* TEST DECODE
* G is held as the unswitched L in test: sampling switches off, top plate on the virtual ground.
xgs p2b test gs vdd vss clkgen_nor2
xgsi gs gsb vdd vss clkgen_inv wn=1u wp=2u
xgse p2eb test gse vdd vss clkgen_nor2
xgx p1b test gx vdd vss clkgen_nor2
xgxi gx gxb vdd vss clkgen_inv wn=1u wp=2u
xgxe p1eb testb gxe vdd vss clkgen_nand2
xen testb rst en vdd vss clkgen_nor2

* RELAY
* The relay register holds its inverse, cleared to relay high during reset. Its
* first update after release is forced low, a full reversal that starts the loop
* even from rest, and it then follows the decision at p2 rising, half a clock
* after the latch. Its clock runs only in test.
* The relay follows dec, not its inverse: through the held G a relay step moves V1
* by G/D of the step, and that step must reinforce the decision just made. With the
* inverse the step reversed the sense at every clock and the loop ran at 500 kHz.
xdb1 dec decbuf_b vdd vss clkgen_inv
xdb2 decbuf_b osc vdd vss clkgen_inv wn=1u wp=2u
xrck p2b testb relayck vdd vss clkgen_nor2
xkick vdd relayck kick rst rstb vdd vss clkgen_dff
xrd kick dec rdb vdd vss clkgen_nand2
xrel rdb relayck relayb rst rstb vdd vss clkgen_dff
xrp testb relayb rp vdd vss clkgen_nor2
xrpi rp rpb vdd vss clkgen_inv wn=1u wp=2u
xrli relayb relay vdd vss clkgen_inv
xrn testb relay rn vdd vss clkgen_nor2
xrni rn rnb vdd vss clkgen_inv wn=1u wp=2u
.ends clkgen
