.subckt comparator v1p v1n v2p v2n vref vdd vss ib en az aze azb cmp cmpb lat dec decb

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
xc1pa tp b1p cap_cmim w=8.2u l=8.2u                      ; Cs1 = 5 x 100 fF
xc1pb tp b1p cap_cmim w=8.2u l=8.2u
xc1pc tp b1p cap_cmim w=8.2u l=8.2u
xc1pd tp b1p cap_cmim w=8.2u l=8.2u
xc1pe tp b1p cap_cmim w=8.2u l=8.2u
xc2p tp b2p cap_cmim w=7.33u l=7.33u                     ; Cs2 = 82 fF, w = 0.16 of the 511 fF Cs1
xc1na tn b1n cap_cmim w=8.2u l=8.2u
xc1nb tn b1n cap_cmim w=8.2u l=8.2u
xc1nc tn b1n cap_cmim w=8.2u l=8.2u
xc1nd tn b1n cap_cmim w=8.2u l=8.2u
xc1ne tn b1n cap_cmim w=8.2u l=8.2u
xc2n tn b2n cap_cmim w=7.33u l=7.33u
xrtp tp tpr vss vss sg13_lv_nmos w=0.3u l=0.13u          ; top plates rest at VSS
xrtn tn tpr vss vss sg13_lv_nmos w=0.3u l=0.13u
cwtp tp vss 5f                                           ; wire estimate
cwtn tn vss 5f                                           ; wire estimate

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
* q = nor(lp, qb, enb) and qb = nor(ln, q), so dec is low while disabled.
xmqp1 q1 lp vdd vdd sg13_lv_pmos w=1u l=0.13u
xmqp2 q2 enb q1 vdd sg13_lv_pmos w=1u l=0.13u
xmqp3 q qb q2 vdd sg13_lv_pmos w=1u l=0.13u
xmqn1 q lp vss vss sg13_lv_nmos w=0.3u l=0.13u
xmqn2 q enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmqn3 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbp1 qb1 ln vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbp2 qb q qb1 vdd sg13_lv_pmos w=1u l=0.13u
xmbn1 qb ln vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbn2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdp dec qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdn dec qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmep decb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xmem decb q vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends comparator
