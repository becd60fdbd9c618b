.subckt bias vdd vss pd ibo1 ibo2 ibo3 biasok

* POWER-DOWN CONTROL
xmpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u          ; long l for low leakage
xmpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u         ; short l leaks least in this kit
xmclp vpg pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; holds the PMOS gates off
xmcln vng pd vss vss sg13_lv_nmos w=0.5u l=0.13u         ; holds the NMOS gates off

* CORE
xmp1 vng vpg vdd vdd sg13_lv_pmos w=4u l=2u              ; Vsg about 0.5 V at 2 uA, fits 1.08 V
xmp2 vpg vpg vdd vdd sg13_lv_pmos w=4u l=2u
xmn1 vng vng vss vss sg13_lv_nmos w=8u l=4u              ; unit device, near weak inversion
xmn2a vd2 vng vr vss sg13_lv_nmos w=8u l=4u              ; K = 4 units
xmn2b vd2 vng vr vss sg13_lv_nmos w=8u l=4u
xmn2c vd2 vng vr vss sg13_lv_nmos w=8u l=4u
xmn2d vd2 vng vr vss sg13_lv_nmos w=8u l=4u
xmn2s vpg pdb vd2 vss sg13_lv_nmos w=1u l=0.13u          ; stack cuts the pd leakage of the K devices
xra vr rm vss rppd w=0.5u l=36u b=0                      ; 2 x 36u sets 2 uA at typical
xrb rm vss vss rppd w=0.5u l=36u b=0

* START-UP
* x is charged in power-down and by the coupling cap during a supply ramp, then
* discharged by the core itself, so the kick costs no current once running.
xmsp x pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcx x vdd cap_cmim w=8.2u l=8.2u                         ; 100 fF, keeps x near VDD on a ramp
xms vpg x st vss sg13_lv_nmos w=0.5u l=1u                ; kick of about 10 uA
xmse st pdb vss vss sg13_lv_nmos w=0.5u l=0.13u          ; no path with vpg held high in pd
xmsd x vng xs vss sg13_lv_nmos w=4u l=4u                 ; about 1 uA when running, outpulls the kick
xmsds xs pdb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; blocks x leakage in pd
cwx x vss 3f                                             ; wire estimate

* CURRENT DETECTOR
* y is high once 0.52 I(vpg) exceeds the current of a half-size copy of the
* degenerated branch. This happens at about 65% of the final current.
xmdp y vpg vdd vdd sg13_lv_pmos w=2.1u l=2u              ; sets the threshold
xmdna y vng yr vss sg13_lv_nmos w=8u l=4u
xmdnb y vng yr vss sg13_lv_nmos w=8u l=4u
xrda yr yr1 vss rppd w=0.5u l=36u b=0
xrdb yr1 yr2 vss rppd w=0.5u l=36u b=0
xrdc yr2 yr3 vss rppd w=0.5u l=36u b=0
xrdd yr3 vss vss rppd w=0.5u l=36u b=0
xmdc y pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcy y vss cap_cmim w=8.2u l=8.2u                         ; 100 fF, keeps y low on a ramp

* BIASOK GATING
xmyp yb y vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmyn yb y vss vss sg13_lv_nmos w=0.3u l=0.13u
xmop1 o1 pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmop2 o2 x o1 vdd sg13_lv_pmos w=0.5u l=0.5u
xmop3 g yb o2 vdd sg13_lv_pmos w=0.5u l=0.5u
xmon1 g pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmon2 g x vss vss sg13_lv_nmos w=0.3u l=0.13u
xmon3 g yb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmgp gb g vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmgn gb g vss vss sg13_lv_nmos w=0.3u l=0.13u

* RELEASE DELAY
* z ramps on about I/20 after g rises, so biasok waits for the core to
* settle after its start-up overshoot. Any drop of g resets z at once.
xmzi zi vpg vdd vdd sg13_lv_pmos w=0.5u l=5u             ; I/20
xmzs z gb zi vdd sg13_lv_pmos w=0.5u l=0.13u
xmzr z gb vss vss sg13_lv_nmos w=0.5u l=0.13u
xcz z vss cap_cmim w=11.5u l=11.5u                       ; 200 fF, about 1 us
xmbp zb z vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmbn zb z vss vss sg13_lv_nmos w=0.3u l=0.13u
xmap biasok zb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xman biasok zb vss vss sg13_lv_nmos w=0.3u l=0.13u

* OUTPUTS
xmo1 od1 vng vss vss sg13_lv_nmos w=8u l=4u              ; 1:1 with the unit
xmos1 ibo1 pdb od1 vss sg13_lv_nmos w=1u l=0.13u         ; stack cuts the pd leakage
xmo2 od2 vng vss vss sg13_lv_nmos w=8u l=4u
xmos2 ibo2 pdb od2 vss sg13_lv_nmos w=1u l=0.13u
xmo3 od3 vng vss vss sg13_lv_nmos w=8u l=4u
xmos3 ibo3 pdb od3 vss sg13_lv_nmos w=1u l=0.13u
.ends bias
