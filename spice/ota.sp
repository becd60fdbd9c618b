.subckt ota inp inn outp outn vdd vss ib vref pha phab phb phbb rst

* BIAS
* rst is left open: the refresh caps take a third of any CM error each clock, so the CMFB
* settles within 8 clocks of the bias without a preset.
xmref ib ib vdd vdd sg13_lv_pmos w=5u l=1u $ 2 uA reference, weak inversion for low headroom
xmbn vbn ib vdd vdd sg13_lv_pmos w=5u l=1u $ 2 uA into the sink diode
xmdn vbn vbn vss vss sg13_lv_nmos w=2.4u l=4u $ sink current density
xmbf vfr ib vdd vdd sg13_lv_pmos w=2.5u l=1u $ 1 uA into the fold reference
xrf vfr vss vss rhigh w=0.5u l=62u b=0 $ 200 kOhm, fold nodes at 0.2 V
xmbp vpc vbn vss vss sg13_lv_nmos w=2.4u l=4u $ 2 uA out of the PMOS cascode bias
xmdp vpc vpc vpr vdd sg13_lv_pmos w=5u l=1u $ PMOS cascode replica
xrp vdd vpr vss rhigh w=0.5u l=31u b=0 $ 100 kOhm leaves 0.2 V across the top sources

* INPUT PAIR
xmtail tail ib vdd vdd sg13_lv_pmos w=50u l=1u ng=10 $ 20 uA tail, 10 times the reference
xmin1 foldn inp tail vdd sg13_lv_pmos w=48u l=1u ng=12 $ large area for offset and flicker noise, bulk on vdd lifts the tail
xmin2 foldp inn tail vdd sg13_lv_pmos w=48u l=1u ng=12

* FOLDING SINKS
* The sinks set most of the input offset, so they are 4 um long.
xmsn1 foldn vbn vss vss sg13_lv_nmos w=11.2u l=4u ng=4 $ 9.3 uA fixed part
xmsn2 foldn cmc vss vss sg13_lv_nmos w=5.6u l=4u ng=2 $ 4.7 uA steered by the CMFB
xmsp1 foldp vbn vss vss sg13_lv_nmos w=11.2u l=4u ng=4
xmsp2 foldp cmc vss vss sg13_lv_nmos w=5.6u l=4u ng=2

* CASCODES
xmcn outn gatn foldn vss sg13_lv_nmos w=5u l=1u $ 4 uA, gate driven by the booster
xmcp outp gatp foldp vss sg13_lv_nmos w=5u l=1u
xmtn srcn ib vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ 4 uA top source
xmtp srcp ib vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmpn outn vpc srcn vdd sg13_lv_pmos w=10u l=1u ng=2 $ same density as the replica
xmpp outp vpc srcp vdd sg13_lv_pmos w=10u l=1u ng=2

* GAIN BOOSTERS
* The NMOS side alone gives under 60 dB at slow, so each NMOS cascode is regulated by a
* PMOS-input amplifier that holds its fold node at vfr.
xmbtn boostn ib vdd vdd sg13_lv_pmos w=2.5u l=1u $ 1 uA tail
xmbin1 gatn foldn boostn vdd sg13_lv_pmos w=3u l=1u $ sized for a fold offset well under 2 mV
xmbin2 mirn vfr boostn vdd sg13_lv_pmos w=3u l=1u $ reference side
xmbld1 mirn mirn vss vss sg13_lv_nmos w=2u l=1u $ short enough to keep the mirror pole above 70 MHz
xmbld2 gatn mirn vss vss sg13_lv_nmos w=2u l=1u
xmbtp boostp ib vdd vdd sg13_lv_pmos w=2.5u l=1u
xmbip1 gatp foldp boostp vdd sg13_lv_pmos w=3u l=1u
xmbip2 mirp vfr boostp vdd sg13_lv_pmos w=3u l=1u
xmblp1 mirp mirp vss vss sg13_lv_nmos w=2u l=1u
xmblp2 gatp mirp vss vss sg13_lv_nmos w=2u l=1u
xcbn gatn vss cap_cmim w=6u l=6u $ 55 fF puts the booster crossover near 20 MHz, under the fold pole
xcbp gatp vss cap_cmim w=6u l=6u

* COMMON-MODE FEEDBACK
* Sense caps hold vout - cmc. The refresh caps charge to vref - vbn in pha and share charge
* with the sense caps in phb, so the outputs are never loaded by them while integrating.
* In steady state cmc sits at vbn, so both parts of each sink run at the same density.
xcsp cmc outp cap_cmim w=6u l=6u $ 55 fF sense cap
xcsn cmc outn cap_cmim w=6u l=6u
xcrp1 refcp refop cap_cmim w=6u l=6u $ refresh twice the sense cap, a third of the error left each clock
xcrp2 refcp refop cap_cmim w=6u l=6u
xcrn1 refcn refon cap_cmim w=6u l=6u
xcrn2 refcn refon cap_cmim w=6u l=6u
xsrop1 refop pha vref vss sg13_lv_nmos w=0.5u l=0.13u $ small gates, 110 fF settles in the phase even at slow
xsrop2 refop phab vref vdd sg13_lv_pmos w=1u l=0.13u
xsrop3 refop phb outp vss sg13_lv_nmos w=0.5u l=0.13u
xsrop4 refop phbb outp vdd sg13_lv_pmos w=1u l=0.13u
xsron1 refon pha vref vss sg13_lv_nmos w=0.5u l=0.13u
xsron2 refon phab vref vdd sg13_lv_pmos w=1u l=0.13u
xsron3 refon phb outn vss sg13_lv_nmos w=0.5u l=0.13u
xsron4 refon phbb outn vdd sg13_lv_pmos w=1u l=0.13u
xsrcp1 refcp pha vbn vss sg13_lv_nmos w=0.5u l=0.13u
xsrcp2 refcp phb cmc vss sg13_lv_nmos w=0.5u l=0.13u
xsrcn1 refcn pha vbn vss sg13_lv_nmos w=0.5u l=0.13u
xsrcn2 refcn phb cmc vss sg13_lv_nmos w=0.5u l=0.13u

.ends ota
