* GATES
.subckt clkgen_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l}
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss wn=0.8u wp=1u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends clkgen_nand2

.subckt clkgen_nand3 a b c y vdd vss
xna y a m1 vss sg13_lv_nmos w=1u l=0.13u
xnb m1 b m2 vss sg13_lv_nmos w=1u l=0.13u
xnc m2 c vss vss sg13_lv_nmos w=1u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends clkgen_nand3

.subckt clkgen_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u
.ends clkgen_nor2

.subckt clkgen_tg a b g gb vdd vss
xn a g b vss sg13_lv_nmos w=0.5u l=0.13u
xp a gb b vdd sg13_lv_pmos w=1u l=0.13u
.ends clkgen_tg

* Fast fall, slow rise: the weak PMOS charges the capacitor in one ramp.
.subckt clkgen_slow_rise a y vdd vss wp=1u lp=1u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l={lp}
xc y vss cap_cmim w=8.2u l=8.2u $ 100 fF, the smallest unit allowed
.ends clkgen_slow_rise

* Set once by a and b together, cleared by clearb low. The stack puts the
* clock at the bottom, so a set node no longer moves with the clock.
.subckt clkgen_set_latch a b clearb q vdd vss wn=0.3u wp=0.6u
xna n a mid vss sg13_lv_nmos w=0.5u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpc n clearb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xq n q vdd vss clkgen_inv wn={wn} wp={wp}
xk q n vdd vss clkgen_inv wn=0.3u wp=0.3u l=1u $ keeper, overridden by the stack and the clear
.ends clkgen_set_latch

* Rising-edge master-slave flip-flop; clearb low sets q low. The master holds
* for half a clock at most, so only the slave has a keeper. The clear acts on the
* slave alone, so the clock must stay low while it is held.
.subckt clkgen_dff d ck ckb q qb clearb vdd vss
xt1 d m ckb ck vdd vss clkgen_tg
xm1 m mb vdd vss clkgen_inv wn=0.3u wp=0.6u
xt2 mb qb ck ckb vdd vss clkgen_tg
xs1 qb q vdd vss clkgen_inv wn=0.3u wp=0.6u
xs2 q qb vdd vss clkgen_inv wn=0.3u wp=0.3u l=1u $ keeper
xpc qb clearb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends clkgen_dff

* The same flip-flop with a clear that holds at either level of the clock. The clear also
* holds the master's output high, so a clock stopped high does not pass the master's data
* into the cleared slave.
.subckt clkgen_dff_clear d ck ckb q qb clearb vdd vss
xt1 d m ckb ck vdd vss clkgen_tg
xm1 m clearb mb vdd vss clkgen_nand2 wn=0.6u wp=0.6u $ stack at twice the inverter's width
xt2 mb qb ck ckb vdd vss clkgen_tg
xs1 qb q vdd vss clkgen_inv wn=0.3u wp=0.6u
xs2 q qb vdd vss clkgen_inv wn=0.3u wp=0.3u l=1u $ keeper
xpc qb clearb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends clkgen_dff_clear

.subckt clkgen clk pd test biasok dec run
+ p1 p1b p1e p2 p2b p2e gs gsb gse gx gxb gxe rp rpb rn rnb rst rstb en decision osc vdd vss

* INPUTS
cwc clk vss 50f $ wire estimate
xclkb clk clkb vdd vss clkgen_inv
xpdb pd pdb vdd vss clkgen_inv

* TEST SAMPLING
* TEST is taken at CLK rising, the end of p2, and again a clock later. While the two
* samples differ the reset is cleared, so either TEST edge resets the integrators and the
* decode below moves with the second sample, inside that reset. CLK runs, or rests at
* either level, through power-down, so the samplers' clear holds at any clock level.
xts1 test clk clkb ts1 ts1b pdb vdd vss clkgen_dff_clear
xts2 ts1 clk clkb ts2 testb pdb vdd vss clkgen_dff_clear
xsame1 ts2 same ts1 ts1b vdd vss clkgen_tg $ same = ts1 xnor ts2, both polarities from the samplers
xsame2 testb same ts1b ts1 vdd vss clkgen_tg

* NON-OVERLAP
* Each phase starts at its early copy and turns off through a slow rise, so the early
* copy falls a ramp before the late one. The other phase waits a second ramp after
* the late phase has fallen. pd holds both phases low.
x1gate clk pdb off2 p1eb vdd vss clkgen_nand3
xe1 p1eb p1e vdd vss clkgen_inv
xlead1 p1e lag1 vdd vss clkgen_slow_rise wp=1u lp=1u $ early lead, 3.6 ns at typical, 5.1 ns at slow
xl1 lag1 p1 vdd vss clkgen_inv wn=0.5u wp=1u
xl1b p1 p1b vdd vss clkgen_inv wn=1u wp=2u
xgap1 p1 off1 vdd vss clkgen_slow_rise wp=0.52u lp=2u $ gap, 11.7 ns at slow
cw1 p1 vss 20f $ wire estimate

x2gate clkb pdb off1 p2eb vdd vss clkgen_nand3
xe2 p2eb p2e vdd vss clkgen_inv
xlead2 p2e lag2 vdd vss clkgen_slow_rise wp=1u lp=1u
xl2 lag2 p2 vdd vss clkgen_inv wn=0.5u wp=1u
xl2b p2 p2b vdd vss clkgen_inv wn=1u wp=2u
xgap2 p2 off2 vdd vss clkgen_slow_rise wp=0.52u lp=2u
cw2 p2 vss 20f $ wire estimate

* RESET
* Cleared while pd or the bias is not good, and for one clock after a TEST edge. Four set latches, open in turn on clock high
* and clock low, release it at the second falling clock edge, a phase boundary. Once set
* they hold and no longer switch.
xclear pdb biasok same clear vdd vss clkgen_nand3
xclearb clear clearb vdd vss clkgen_inv
xsync1 clearb clk clearb sync1 vdd vss clkgen_set_latch
xsync2 sync1 clkb clearb sync2 vdd vss clkgen_set_latch
xsync3 sync2 clk clearb sync3 vdd vss clkgen_set_latch
xsync4 sync3 clkb clearb rstb vdd vss clkgen_set_latch wn=1u wp=2u
xrst rstb rst vdd vss clkgen_inv wn=1u wp=2u

* TEST DECODE
* G is held as the unswitched L in test: sampling switches off, top plate on the virtual ground.
* gs and gx take the lag nodes, so they switch with the late phases instead of a gate
* after them; each clock edge then costs the transient one cluster of edges fewer.
* Every part of it takes the sampled TEST (ts2), never the pin.
xgs lag2 ts2 gs vdd vss clkgen_nor2
xgsi gs gsb vdd vss clkgen_inv wn=1u wp=2u
xgse p2eb ts2 gse vdd vss clkgen_nor2
xgx lag1 ts2 gx vdd vss clkgen_nor2
xgxi gx gxb vdd vss clkgen_inv wn=1u wp=2u
xgxe p1eb testb gxe vdd vss clkgen_nand2
xen testb rst en vdd vss clkgen_nor2

* RELAY
* The relay register holds its inverse, cleared to relay high during reset. Its
* clock is p2 gated by en and by the controller's run, so it stays still through the
* reset, the hold and the trim search. Its first update after run is forced low, a
* full reversal that starts the loop even from rest, and it then follows the decision
* at p2 rising, half a clock after the latch. run changes just after CLK falls, ahead
* of p2, so the gate never cuts a p2 pulse short.
* The relay follows dec, not its inverse: through the held G a relay step moves V1
* by G/D of the step, and that step must reinforce the decision just made. With the
* inverse the step reversed the sense at every clock and the loop ran at 500 kHz.
* The kick latch sets on the forced update itself, so it still reads low while that
* update is sampled.
xdb1 dec decbuf_b vdd vss clkgen_inv
xdb2 decbuf_b decision vdd vss clkgen_inv
xrck p2 en run relayckb vdd vss clkgen_nand3
xrcki relayckb relayck vdd vss clkgen_inv
xkn kickb relayb vss vss sg13_lv_nmos w=0.5u l=0.13u
xkc kickb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xkq kickb kick vdd vss clkgen_inv wn=0.3u wp=0.6u
xkk kick kickb vdd vss clkgen_inv wn=0.3u wp=0.3u l=1u $ keeper
xrd kick dec rdb vdd vss clkgen_nand2
xrel rdb relayck relayckb relayb relay rstb vdd vss clkgen_dff
xrp testb relayb rp vdd vss clkgen_nor2
xrpi rp rpb vdd vss clkgen_inv wn=1u wp=2u
xrn testb relay rn vdd vss clkgen_nor2
xrni rn rnb vdd vss clkgen_inv wn=1u wp=2u

* OSC
* Low until the forced reversal, so nothing decided in the reset, hold or trim leaves the pin.
xoscg kick decision oscb vdd vss clkgen_nand2
xosc oscb osc vdd vss clkgen_inv wn=1u wp=2u
.ends clkgen
