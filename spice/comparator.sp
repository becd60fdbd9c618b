.subckt comparator v1p v1n v2p v2n vref vdd vss ib en az aze azb cmp cmpb lat dec decb
+ trim0 trim1 trim2 trim3 trim4 trim5

* ENABLE AND PHASE GATING
xmenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* reference switches: az or not en
xmrap rf azb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmrbp rf en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmran rf azb rfm vss sg13_lv_nmos w=0.6u l=0.13u
xmrbn rfm en vss vss sg13_lv_nmos w=0.6u l=0.13u
xmrip rfb rf vdd vdd sg13_lv_pmos w=1u l=0.13u
xmrin rfb rf vss vss sg13_lv_nmos w=0.5u l=0.13u

* input switches: cmp and en
xmcap in1 cmpb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcbp in enb in1 vdd sg13_lv_pmos w=1u l=0.13u
xmcan in cmpb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmcbn in enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmcip inb in vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcin inb in vss vss sg13_lv_nmos w=0.5u l=0.13u

* top-plate reset: aze or not en
xmtap tpr1 aze vdd vdd sg13_lv_pmos w=1u l=0.13u
xmtbp tprb enb tpr1 vdd sg13_lv_pmos w=1u l=0.13u
xmtan tprb aze vss vss sg13_lv_nmos w=0.3u l=0.13u
xmtbn tprb enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmtip tpr tprb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmtin tpr tprb vss vss sg13_lv_nmos w=0.5u l=0.13u

* latch strobe: lat and en, active low
xmsap stb lat vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmsbp stb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmsan stb lat stm vss sg13_lv_nmos w=0.6u l=0.13u
xmsbn stm en vss vss sg13_lv_nmos w=0.6u l=0.13u

* BOTTOM-PLATE SWITCHES
xb1pi v1p in b1p vss sg13_lv_nmos w=1u l=0.13u           ; transmission gates, inputs span 0.25 to 0.85 V
xb1pp v1p inb b1p vdd sg13_lv_pmos w=2u l=0.13u
xb1pr vref rf b1p vss sg13_lv_nmos w=1u l=0.13u
xb1pq vref rfb b1p vdd sg13_lv_pmos w=2u l=0.13u
xb1ni v1n in b1n vss sg13_lv_nmos w=1u l=0.13u
xb1np v1n inb b1n vdd sg13_lv_pmos w=2u l=0.13u
xb1nr vref rf b1n vss sg13_lv_nmos w=1u l=0.13u
xb1nq vref rfb b1n vdd sg13_lv_pmos w=2u l=0.13u
xb2pi v2p in b2p vss sg13_lv_nmos w=1u l=0.13u
xb2pp v2p inb b2p vdd sg13_lv_pmos w=2u l=0.13u
xb2pr vref rf b2p vss sg13_lv_nmos w=1u l=0.13u
xb2pq vref rfb b2p vdd sg13_lv_pmos w=2u l=0.13u
xb2ni v2n in b2n vss sg13_lv_nmos w=1u l=0.13u
xb2np v2n inb b2n vdd sg13_lv_pmos w=2u l=0.13u
xb2nr vref rf b2n vss sg13_lv_nmos w=1u l=0.13u
xb2nq vref rfb b2n vdd sg13_lv_pmos w=2u l=0.13u

* SENSE CAPACITORS
* V2 is added with the sign of V1, because the loop locks only for s = V1 + w V2.
xc1pa tp b1p cap_cmim w=8.2u l=8.2u                      ; Cs1 = 7 x 100 fF
xc1pb tp b1p cap_cmim w=8.2u l=8.2u
xc1pc tp b1p cap_cmim w=8.2u l=8.2u
xc1pd tp b1p cap_cmim w=8.2u l=8.2u
xc1pe tp b1p cap_cmim w=8.2u l=8.2u
xc1pf tp b1p cap_cmim w=8.2u l=8.2u
xc1pg tp b1p cap_cmim w=8.2u l=8.2u
xc2p tp b2p cap_cmim w=8.2u l=8.2u                       ; Cs2 = 1 unit, w = 1/7
xc1na tn b1n cap_cmim w=8.2u l=8.2u
xc1nb tn b1n cap_cmim w=8.2u l=8.2u
xc1nc tn b1n cap_cmim w=8.2u l=8.2u
xc1nd tn b1n cap_cmim w=8.2u l=8.2u
xc1ne tn b1n cap_cmim w=8.2u l=8.2u
xc1nf tn b1n cap_cmim w=8.2u l=8.2u
xc1ng tn b1n cap_cmim w=8.2u l=8.2u
xc2n tn b2n cap_cmim w=8.2u l=8.2u
xrtp tp tpr vss vss sg13_lv_nmos w=0.3u l=0.13u          ; top plates rest at VSS
xrtn tn tpr vss vss sg13_lv_nmos w=0.3u l=0.13u
cwtp tp vss 5f                                           ; wire estimate
cwtn tn vss 5f                                           ; wire estimate

* OFFSET TRIM
* The trim is s + (trim5 ? -1 : +1) x trim4..trim0 x 0.5 mV. Trim unit k sits on the top plate
* beside Cs1 and moves from VREF in p1 to a tap 2^k x 3.5 mV below VREF in p2, which is 2^k x 0.5 mV
* at V1 because a unit is Cs1/7. The n side moves for a positive trim and the p side for a
* negative one; every unit not selected stays on VREF in both phases.

* tap string, current only while enabled
xrs1 vref tap0 vss rppd w=0.5u l=5.5u                    ; unit segment, 3.5 mV at 1.2 uA
xrs2 tap0 tap1 vss rppd w=0.5u l=5.5u
xrs3 tap1 tapa vss rppd w=0.5u l=5.5u
xrs4 tapa tap2 vss rppd w=0.5u l=5.5u
xrs5 tap2 tapb vss rppd w=0.5u l=5.5u
xrs6 tapb tapc vss rppd w=0.5u l=5.5u
xrs7 tapc tapd vss rppd w=0.5u l=5.5u
xrs8 tapd tap3 vss rppd w=0.5u l=5.5u
xrs9 tap3 tape vss rppd w=0.5u l=5.5u
xrs10 tape tapf vss rppd w=0.5u l=5.5u
xrs11 tapf tapg vss rppd w=0.5u l=5.5u
xrs12 tapg taph vss rppd w=0.5u l=5.5u
xrs13 taph tapi vss rppd w=0.5u l=5.5u
xrs14 tapi tapj vss rppd w=0.5u l=5.5u
xrs15 tapj tapk vss rppd w=0.5u l=5.5u
xrs16 tapk tap4 vss rppd w=0.5u l=5.5u
xrsr tap4 tapz vss rppd w=0.5u l=819u                    ; rest of VREF, same material so the taps are a ratio
xrse tapz en vss vss sg13_lv_nmos w=1u l=0.13u

* bit select, the tap or VREF
xmt0n tm0 trim0 tap0 vss sg13_lv_nmos w=2u l=0.13u
xmt0p tm0 trim0 vref vdd sg13_lv_pmos w=0.5u l=0.13u
xmt1n tm1 trim1 tap1 vss sg13_lv_nmos w=2u l=0.13u
xmt1p tm1 trim1 vref vdd sg13_lv_pmos w=0.5u l=0.13u
xmt2n tm2 trim2 tap2 vss sg13_lv_nmos w=2u l=0.13u
xmt2p tm2 trim2 vref vdd sg13_lv_pmos w=0.5u l=0.13u
xmt3n tm3 trim3 tap3 vss sg13_lv_nmos w=2u l=0.13u
xmt3p tm3 trim3 vref vdd sg13_lv_pmos w=0.5u l=0.13u
xmt4n tm4 trim4 tap4 vss sg13_lv_nmos w=2u l=0.13u
xmt4p tm4 trim4 vref vdd sg13_lv_pmos w=0.5u l=0.13u

* side select: p side for trim5, n side otherwise, both only in the enabled sense phase
xmsp1 tsbp in vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsp2 tsbp trim5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsp3 tsbp in tsx vss sg13_lv_nmos w=0.5u l=0.13u
xmsp4 tsx trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsp5 tsp tsbp vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsp6 tsp tsbp vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsn1 tsy inb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsn2 tsn trim5 tsy vdd sg13_lv_pmos w=1u l=0.13u
xmsn3 tsn inb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsn4 tsn trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsn5 tsbn tsn vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsn6 tsbn tsn vss vss sg13_lv_nmos w=0.5u l=0.13u

* trim units
xctp0 tp btp0 cap_cmim w=8.2u l=8.2u
xstp0 btp0 tsp tm0 vss sg13_lv_nmos w=2u l=0.13u      ; with xmt0n settles the unit within p2 at slow
xsrp0 btp0 tsbp vref vss sg13_lv_nmos w=0.5u l=0.13u
xctp1 tp btp1 cap_cmim w=8.2u l=8.2u
xstp1 btp1 tsp tm1 vss sg13_lv_nmos w=2u l=0.13u
xsrp1 btp1 tsbp vref vss sg13_lv_nmos w=0.5u l=0.13u
xctp2 tp btp2 cap_cmim w=8.2u l=8.2u
xstp2 btp2 tsp tm2 vss sg13_lv_nmos w=2u l=0.13u
xsrp2 btp2 tsbp vref vss sg13_lv_nmos w=0.5u l=0.13u
xctp3 tp btp3 cap_cmim w=8.2u l=8.2u
xstp3 btp3 tsp tm3 vss sg13_lv_nmos w=2u l=0.13u
xsrp3 btp3 tsbp vref vss sg13_lv_nmos w=0.5u l=0.13u
xctp4 tp btp4 cap_cmim w=8.2u l=8.2u
xstp4 btp4 tsp tm4 vss sg13_lv_nmos w=2u l=0.13u
xsrp4 btp4 tsbp vref vss sg13_lv_nmos w=0.5u l=0.13u
xctn0 tn btn0 cap_cmim w=8.2u l=8.2u
xstn0 btn0 tsn tm0 vss sg13_lv_nmos w=2u l=0.13u
xsrn0 btn0 tsbn vref vss sg13_lv_nmos w=0.5u l=0.13u
xctn1 tn btn1 cap_cmim w=8.2u l=8.2u
xstn1 btn1 tsn tm1 vss sg13_lv_nmos w=2u l=0.13u
xsrn1 btn1 tsbn vref vss sg13_lv_nmos w=0.5u l=0.13u
xctn2 tn btn2 cap_cmim w=8.2u l=8.2u
xstn2 btn2 tsn tm2 vss sg13_lv_nmos w=2u l=0.13u
xsrn2 btn2 tsbn vref vss sg13_lv_nmos w=0.5u l=0.13u
xctn3 tn btn3 cap_cmim w=8.2u l=8.2u
xstn3 btn3 tsn tm3 vss sg13_lv_nmos w=2u l=0.13u
xsrn3 btn3 tsbn vref vss sg13_lv_nmos w=0.5u l=0.13u
xctn4 tn btn4 cap_cmim w=8.2u l=8.2u
xstn4 btn4 tsn tm4 vss sg13_lv_nmos w=2u l=0.13u
xsrn4 btn4 tsbn vref vss sg13_lv_nmos w=0.5u l=0.13u

* BIAS
xmen ib enb ibd vdd sg13_lv_pmos w=2u l=0.13u            ; opens the bias path when disabled
xmib ibd ibd vdd vdd sg13_lv_pmos w=2u l=2u
xmbo ibd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u          ; turns the tails off when disabled

* DISABLED STATE
* Every preamplifier node is clamped to VSS while disabled, so nothing floats with the
* bias path open. The tails go to VSS as well as the inputs, so no input pair conducts.
xcls1 s1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xcls2 s2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xcls3 s3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xclo1p o1p enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xclo1n o1n enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xclo2p o2p enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xclo2n o2n enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xclo3p o3p enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xclo3n o3n enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* PREAMPLIFIER STAGE 1
xm1t s1 ibd vdd vdd sg13_lv_pmos w=2u l=2u               ; 2 uA tail
xm1p o1n tp s1 vdd sg13_lv_pmos w=4u l=0.5u
xm1n o1p tn s1 vdd sg13_lv_pmos w=4u l=0.5u
xm1da o1p o1p vss vss sg13_lv_nmos w=1u l=1u             ; 3 diode units against 2 wider cross units, alpha 0.8
xm1db o1p o1p vss vss sg13_lv_nmos w=1u l=1u
xm1dc o1p o1p vss vss sg13_lv_nmos w=1u l=1u
xm1xa o1p o1n vss vss sg13_lv_nmos w=1.2u l=1u
xm1xb o1p o1n vss vss sg13_lv_nmos w=1.2u l=1u
xm1dd o1n o1n vss vss sg13_lv_nmos w=1u l=1u
xm1de o1n o1n vss vss sg13_lv_nmos w=1u l=1u
xm1df o1n o1n vss vss sg13_lv_nmos w=1u l=1u
xm1xc o1n o1p vss vss sg13_lv_nmos w=1.2u l=1u
xm1xd o1n o1p vss vss sg13_lv_nmos w=1.2u l=1u

* OFFSET STORAGE 1
xcc1p i2p o1p cap_cmim w=8.2u l=8.2u                     ; 100 fF, 7x the stage input
xcc1n i2n o1n cap_cmim w=8.2u l=8.2u
xr2p i2p tpr vss vss sg13_lv_nmos w=0.3u l=0.13u
xr2n i2n tpr vss vss sg13_lv_nmos w=0.3u l=0.13u

* PREAMPLIFIER STAGE 2
xm2t s2 ibd vdd vdd sg13_lv_pmos w=2u l=2u
xm2p o2n i2p s2 vdd sg13_lv_pmos w=2u l=0.5u
xm2n o2p i2n s2 vdd sg13_lv_pmos w=2u l=0.5u
xm2da o2p o2p vss vss sg13_lv_nmos w=1u l=1u
xm2db o2p o2p vss vss sg13_lv_nmos w=1u l=1u
xm2dc o2p o2p vss vss sg13_lv_nmos w=1u l=1u
xm2xa o2p o2n vss vss sg13_lv_nmos w=1.2u l=1u
xm2xb o2p o2n vss vss sg13_lv_nmos w=1.2u l=1u
xm2dd o2n o2n vss vss sg13_lv_nmos w=1u l=1u
xm2de o2n o2n vss vss sg13_lv_nmos w=1u l=1u
xm2df o2n o2n vss vss sg13_lv_nmos w=1u l=1u
xm2xc o2n o2p vss vss sg13_lv_nmos w=1.2u l=1u
xm2xd o2n o2p vss vss sg13_lv_nmos w=1.2u l=1u

* OFFSET STORAGE 2
xcc2p i3p o2p cap_cmim w=8.2u l=8.2u
xcc2n i3n o2n cap_cmim w=8.2u l=8.2u
xr3p i3p tpr vss vss sg13_lv_nmos w=0.3u l=0.13u
xr3n i3n tpr vss vss sg13_lv_nmos w=0.3u l=0.13u

* PREAMPLIFIER STAGE 3
xm3t s3 ibd vdd vdd sg13_lv_pmos w=2u l=2u
xm3p o3n i3p s3 vdd sg13_lv_pmos w=4u l=1u             ; its offset is divided by the first two gains
xm3n o3p i3n s3 vdd sg13_lv_pmos w=4u l=1u
xm3da o3p o3p vss vss sg13_lv_nmos w=2u l=2u
xm3db o3p o3p vss vss sg13_lv_nmos w=2u l=2u
xm3dc o3p o3p vss vss sg13_lv_nmos w=2u l=2u
xm3xa o3p o3n vss vss sg13_lv_nmos w=2.4u l=2u
xm3xb o3p o3n vss vss sg13_lv_nmos w=2.4u l=2u
xm3dd o3n o3n vss vss sg13_lv_nmos w=2u l=2u
xm3de o3n o3n vss vss sg13_lv_nmos w=2u l=2u
xm3df o3n o3n vss vss sg13_lv_nmos w=2u l=2u
xm3xc o3n o3p vss vss sg13_lv_nmos w=2.4u l=2u
xm3xd o3n o3p vss vss sg13_lv_nmos w=2.4u l=2u

* REGENERATIVE LATCH
* PMOS input pair, because the stage outputs sit near 0.35 V. Outputs reset low.
xmlt lt stb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmlp xp o3p lt vdd sg13_lv_pmos w=4u l=0.5u
xmln xn o3n lt vdd sg13_lv_pmos w=4u l=0.5u
xmlcp lp ln xp vdd sg13_lv_pmos w=1u l=0.13u
xmlcn ln lp xn vdd sg13_lv_pmos w=1u l=0.13u
xmlkp lp ln vss vss sg13_lv_nmos w=0.5u l=0.13u
xmlkn ln lp vss vss sg13_lv_nmos w=0.5u l=0.13u
xmlrp lp stb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmlrn ln stb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmlrxp xp stb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmlrxn xn stb vss vss sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT LATCH
* q = nor(lp, qb, enb) and qb = nor(ln, q), so dec is low while disabled. The set inputs act only
* in the auto-zero phase, after the latch has decided. At the start of p2 the input step kicks the
* latch before its reset takes over, and at the fast corner that flipped dec until the next strobe.
xmqp1 q1 lp vdd vdd sg13_lv_pmos w=1u l=0.13u
xmqp2 q2 enb q1 vdd sg13_lv_pmos w=1u l=0.13u
xmqp3 q qb q2 vdd sg13_lv_pmos w=1u l=0.13u
xmqn1 q lp qs vss sg13_lv_nmos w=0.5u l=0.13u
xmqs qs az vss vss sg13_lv_nmos w=0.5u l=0.13u
xmqn2 q enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmqn3 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbp1 qb1 ln vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbp2 qb q qb1 vdd sg13_lv_pmos w=1u l=0.13u
xmbn1 qb ln qbs vss sg13_lv_nmos w=0.5u l=0.13u
xmbs qbs az vss vss sg13_lv_nmos w=0.5u l=0.13u
xmbn2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdp dec qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdn dec qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmep decb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xmem decb q vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends comparator
