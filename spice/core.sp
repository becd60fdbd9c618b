.subckt core inp inn v1p v1n v2p v2n vref ib1 ib2
+ p1 p1b p1e p2 p2b p2e gs gsb gse gx gxb gxe rp rpb rn rnb rst rstb vdd vss

* OTAS
* OTA1 integrates in p1 and OTA2 in p2; each output feeds back to the opposite input
xota1 vg1p vg1n v1p v1n vdd vss ib1 vref p1 p1b p2 p2b rst ota
xota2 vg2p vg2n v2p v2n vdd vss ib2 vref p2 p2b p1 p1b rst ota

* INTEGRATING CAPACITORS
* D = 30 and B = 32 units of 100 fF a side
xcdp1 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp2 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp3 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp4 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp5 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp6 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp7 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp8 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp9 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp10 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp11 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp12 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp13 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp14 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp15 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp16 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp17 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp18 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp19 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp20 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp21 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp22 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp23 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp24 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp25 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp26 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp27 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp28 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp29 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdp30 vg1p v1n cap_cmim w=8.2u l=8.2u
xcdn1 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn2 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn3 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn4 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn5 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn6 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn7 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn8 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn9 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn10 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn11 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn12 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn13 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn14 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn15 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn16 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn17 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn18 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn19 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn20 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn21 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn22 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn23 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn24 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn25 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn26 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn27 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn28 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn29 vg1n v1p cap_cmim w=8.2u l=8.2u
xcdn30 vg1n v1p cap_cmim w=8.2u l=8.2u
xcbp1 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp2 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp3 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp4 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp5 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp6 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp7 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp8 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp9 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp10 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp11 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp12 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp13 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp14 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp15 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp16 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp17 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp18 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp19 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp20 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp21 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp22 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp23 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp24 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp25 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp26 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp27 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp28 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp29 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp30 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp31 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbp32 vg2p v2n cap_cmim w=8.2u l=8.2u
xcbn1 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn2 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn3 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn4 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn5 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn6 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn7 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn8 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn9 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn10 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn11 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn12 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn13 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn14 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn15 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn16 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn17 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn18 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn19 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn20 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn21 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn22 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn23 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn24 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn25 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn26 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn27 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn28 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn29 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn30 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn31 vg2n v2p cap_cmim w=8.2u l=8.2u
xcbn32 vg2n v2p cap_cmim w=8.2u l=8.2u

* G, INPUT BRANCH
* Samples the input in p2 and delivers it in p1, inverting. In test the sampling
* switches stay open, the top plate stays on the virtual ground and the bottom
* plate follows the relay (VREF or VSS, crossed between the sides).
xcgp1 tgp bgp cap_cmim w=8.2u l=8.2u
xcgp2 tgp bgp cap_cmim w=8.2u l=8.2u
xcgp3 tgp bgp cap_cmim w=8.2u l=8.2u
xcgp4 tgp bgp cap_cmim w=8.2u l=8.2u
xnginp bgp gs inp vss sg13_lv_nmos w=3u l=0.13u
xpginp bgp gsb inp vdd sg13_lv_pmos w=6u l=0.13u
xngrefp bgp gx vref vss sg13_lv_nmos w=3u l=0.13u
xpgrefp bgp gxb vref vdd sg13_lv_pmos w=6u l=0.13u
xngssp tgp gse vss vss sg13_lv_nmos w=0.5u l=0.13u
xngvgp tgp gxe vg1p vss sg13_lv_nmos w=0.5u l=0.13u
xngrhp bgp rp vref vss sg13_lv_nmos w=3u l=0.13u
xpgrhp bgp rpb vref vdd sg13_lv_pmos w=6u l=0.13u
xngrlp bgp rn vss vss sg13_lv_nmos w=2u l=0.13u
xcgn1 tgn bgn cap_cmim w=8.2u l=8.2u
xcgn2 tgn bgn cap_cmim w=8.2u l=8.2u
xcgn3 tgn bgn cap_cmim w=8.2u l=8.2u
xcgn4 tgn bgn cap_cmim w=8.2u l=8.2u
xnginn bgn gs inn vss sg13_lv_nmos w=3u l=0.13u
xpginn bgn gsb inn vdd sg13_lv_pmos w=6u l=0.13u
xngrefn bgn gx vref vss sg13_lv_nmos w=3u l=0.13u
xpgrefn bgn gxb vref vdd sg13_lv_pmos w=6u l=0.13u
xngssn tgn gse vss vss sg13_lv_nmos w=0.5u l=0.13u
xngvgn tgn gxe vg1n vss sg13_lv_nmos w=0.5u l=0.13u
xngrhn bgn rn vref vss sg13_lv_nmos w=3u l=0.13u
xpgrhn bgn rnb vref vdd sg13_lv_pmos w=6u l=0.13u
xngrln bgn rp vss vss sg13_lv_nmos w=2u l=0.13u

* C, FEEDBACK BRANCH
* Samples V2 in p2 and delivers it in p1, non-inverting through the crossing.
* It keeps its own switches so that it still switches in test.
xccp1 tcp bcp cap_cmim w=8.2u l=8.2u
xccp2 tcp bcp cap_cmim w=8.2u l=8.2u
xccp3 tcp bcp cap_cmim w=8.2u l=8.2u
xccp4 tcp bcp cap_cmim w=8.2u l=8.2u
xncinp bcp p2 v2n vss sg13_lv_nmos w=3u l=0.13u
xpcinp bcp p2b v2n vdd sg13_lv_pmos w=6u l=0.13u
xncrefp bcp p1 vref vss sg13_lv_nmos w=3u l=0.13u
xpcrefp bcp p1b vref vdd sg13_lv_pmos w=6u l=0.13u
xncssp tcp p2e vss vss sg13_lv_nmos w=0.5u l=0.13u
xncvgp tcp p1e vg1p vss sg13_lv_nmos w=0.5u l=0.13u
xccn1 tcn bcn cap_cmim w=8.2u l=8.2u
xccn2 tcn bcn cap_cmim w=8.2u l=8.2u
xccn3 tcn bcn cap_cmim w=8.2u l=8.2u
xccn4 tcn bcn cap_cmim w=8.2u l=8.2u
xncinn bcn p2 v2p vss sg13_lv_nmos w=3u l=0.13u
xpcinn bcn p2b v2p vdd sg13_lv_pmos w=6u l=0.13u
xncrefn bcn p1 vref vss sg13_lv_nmos w=3u l=0.13u
xpcrefn bcn p1b vref vdd sg13_lv_pmos w=6u l=0.13u
xncssn tcn p2e vss vss sg13_lv_nmos w=0.5u l=0.13u
xncvgn tcn p1e vg1n vss sg13_lv_nmos w=0.5u l=0.13u

* A, COUPLING BRANCH
* Connects V1 to OTA2's virtual ground in p2, inverting through the crossing.
xcap1 tap bap cap_cmim w=8.2u l=8.2u
xcap2 tap bap cap_cmim w=8.2u l=8.2u
xcap3 tap bap cap_cmim w=8.2u l=8.2u
xcap4 tap bap cap_cmim w=8.2u l=8.2u
xnainp bap p2 v1n vss sg13_lv_nmos w=3u l=0.13u
xpainp bap p2b v1n vdd sg13_lv_pmos w=6u l=0.13u
xnarefp bap p1 vref vss sg13_lv_nmos w=3u l=0.13u
xparefp bap p1b vref vdd sg13_lv_pmos w=6u l=0.13u
xnavgp tap p2e vg2p vss sg13_lv_nmos w=0.5u l=0.13u
xnassp tap p1e vss vss sg13_lv_nmos w=0.5u l=0.13u
xcan1 tan ban cap_cmim w=8.2u l=8.2u
xcan2 tan ban cap_cmim w=8.2u l=8.2u
xcan3 tan ban cap_cmim w=8.2u l=8.2u
xcan4 tan ban cap_cmim w=8.2u l=8.2u
xnainn ban p2 v1p vss sg13_lv_nmos w=3u l=0.13u
xpainn ban p2b v1p vdd sg13_lv_pmos w=6u l=0.13u
xnarefn ban p1 vref vss sg13_lv_nmos w=3u l=0.13u
xparefn ban p1b vref vdd sg13_lv_pmos w=6u l=0.13u
xnavgn tan p2e vg2n vss sg13_lv_nmos w=0.5u l=0.13u
xnassn tan p1e vss vss sg13_lv_nmos w=0.5u l=0.13u

* F, DAMPING BRANCH
* Across B in p2, discharged in p1.
xcfp1 tfp bfp cap_cmim w=8.2u l=8.2u
xcfp2 tfp bfp cap_cmim w=8.2u l=8.2u
xcfp3 tfp bfp cap_cmim w=8.2u l=8.2u
xcfp4 tfp bfp cap_cmim w=8.2u l=8.2u
xcfp5 tfp bfp cap_cmim w=8.2u l=8.2u
xcfp6 tfp bfp cap_cmim w=8.2u l=8.2u
xnfinp bfp p2 v2n vss sg13_lv_nmos w=3u l=0.13u
xpfinp bfp p2b v2n vdd sg13_lv_pmos w=6u l=0.13u
xnfrefp bfp p1 vref vss sg13_lv_nmos w=3u l=0.13u
xpfrefp bfp p1b vref vdd sg13_lv_pmos w=6u l=0.13u
xnfvgp tfp p2e vg2p vss sg13_lv_nmos w=0.5u l=0.13u
xnfssp tfp p1e vss vss sg13_lv_nmos w=0.5u l=0.13u
xcfn1 tfn bfn cap_cmim w=8.2u l=8.2u
xcfn2 tfn bfn cap_cmim w=8.2u l=8.2u
xcfn3 tfn bfn cap_cmim w=8.2u l=8.2u
xcfn4 tfn bfn cap_cmim w=8.2u l=8.2u
xcfn5 tfn bfn cap_cmim w=8.2u l=8.2u
xcfn6 tfn bfn cap_cmim w=8.2u l=8.2u
xnfinn bfn p2 v2p vss sg13_lv_nmos w=3u l=0.13u
xpfinn bfn p2b v2p vdd sg13_lv_pmos w=6u l=0.13u
xnfrefn bfn p1 vref vss sg13_lv_nmos w=3u l=0.13u
xpfrefn bfn p1b vref vdd sg13_lv_pmos w=6u l=0.13u
xnfvgn tfn p2e vg2n vss sg13_lv_nmos w=0.5u l=0.13u
xnfssn tfn p1e vss vss sg13_lv_nmos w=0.5u l=0.13u

* RESET
* Virtual grounds to VSS and each output pair shorted, so B and D hold only
* their common-mode charge and every wake starts from zero.
xnr1p vg1p rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xnr2p vg2p rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xnr1n vg1n rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xnr2n vg2n rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xnrv1 v1p rst v1n vss sg13_lv_nmos w=1u l=0.13u
xprv1 v1p rstb v1n vdd sg13_lv_pmos w=2u l=0.13u
xnrv2 v2p rst v2n vss sg13_lv_nmos w=1u l=0.13u
xprv2 v2p rstb v2n vdd sg13_lv_pmos w=2u l=0.13u

* REFERENCE DECOUPLING
* VREF arrives through about 1 kOhm and every phase edge kicks charge into it from a
* dozen bottom plates, so it gets 1 pF of its own here.
xcvref vref vss cap_cmim w=26u l=26u

.ends core
