stability of both OTAs in their integrating phase with the real loads, and OTA1 holding in p2

* SUPPLIES AND REFERENCES
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}
vddb vddb 0 {vdd}
vsw vsw 0 {vdd}
vrefsrc vrefsrc 0 0.55
rref vrefsrc vref 1k

* BIAS
* Two bias blocks, because the bench has four OTAs and a block has three outputs.
xbias1 vddb 0 0 ib1 ib2 ib3 ok1 bias
xbias2 vddb 0 0 ib4 ibx1 ibx2 ok2 bias
rbx1 vddb ibx1 100k
rbx2 vddb ibx2 100k

* UNIT CAPACITOR GROUPS
.subckt units1 plus minus
xc1 plus minus cap_cmim w=8.2u l=8.2u
.ends
.subckt units2 plus minus
xc1 plus minus units1
xc2 plus minus units1
.ends
.subckt units4 plus minus
xc1 plus minus units2
xc2 plus minus units2
.ends
.subckt units6 plus minus
xc1 plus minus units4
xc2 plus minus units2
.ends
.subckt units8 plus minus
xc1 plus minus units4
xc2 plus minus units4
.ends
.subckt units16 plus minus
xc1 plus minus units8
xc2 plus minus units8
.ends
.subckt units30 plus minus
xc1 plus minus units16
xc2 plus minus units8
xc3 plus minus units4
xc4 plus minus units2
.ends
.subckt units32 plus minus
xc1 plus minus units16
xc2 plus minus units16
.ends

* SWITCHES
* Top-plate switches are NMOS near VSS, bottom-plate switches are transmission gates near VREF,
* with the core's sizes.
.subckt topswitch a b gate vss
xm a gate b vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt tgate a b gate gateb vdd vss
xn a gate b vss sg13_lv_nmos w=3u l=0.13u
xp a gateb b vdd sg13_lv_pmos w=6u l=0.13u
.ends

* COMPARATOR INPUT IN TEST
* Cs1 through the comparator's own gate; its top plate also carries Cs2 and the five trim units,
* whose bottom plates sit on V2 or VREF, and the preamplifier gate.
.subckt sense v1 vdd
xn v1 vdd bot 0 sg13_lv_nmos w=1u l=0.13u
xp v1 0 bot vdd sg13_lv_pmos w=2u l=0.13u
xcs1 top bot units6
xrest top 0 units6
cgate top 0 20f                                          ; preamplifier gate and wire estimate
ltop top 0 1e12                                          ; top plates rest at VSS
.ends

* LOOP BREAKS
* Middlebrook double injection at each output pin: vz in series from the pin (driving side)
* to the load (loop side), iz into the pin. Both carry no DC, so the operating point holds.
* The CM loop runs inside the OTA, so it is measured at the CMFB control node by Blackman's
* impedance formula: T = Z0/Z - 1, Z0 with both outputs held at AC ground. Holding the outputs
* stands in for switching the CMFB transistors off and reads the loop gain about 2% low.

* OTA1 IN P1: D = 30, G = C = 4 at the input; A and the comparator sit on VREF
x1 vg1p vg1n o1p o1n vdd1 0 ib1 vref vsw 0 0 vsw 0 ota
vz1p l1p o1p dc 0 ac 0
vz1n l1n o1n dc 0 ac 0
iz1p 0 o1p dc 0 ac 0
iz1n 0 o1n dc 0 ac 0
xd1p vg1n l1p units30
xd1n vg1p l1n units30
xg1pt gt1p vg1p vsw 0 topswitch
xg1ps gt1p 0 0 0 topswitch
xg1p gt1p gb1p units4
xg1pb gb1p vref vsw 0 vsw 0 tgate
xg1nt gt1n vg1n vsw 0 topswitch
xg1ns gt1n 0 0 0 topswitch
xg1n gt1n gb1n units4
xg1nb gb1n vref vsw 0 vsw 0 tgate
xc1pt ct1p vg1p vsw 0 topswitch
xc1ps ct1p 0 0 0 topswitch
xc1p ct1p cb1p units4
xc1pb cb1p vref vsw 0 vsw 0 tgate
xc1nt ct1n vg1n vsw 0 topswitch
xc1ns ct1n 0 0 0 topswitch
xc1n ct1n cb1n units4
xc1nb cb1n vref vsw 0 vsw 0 tgate
cw1p vg1p 0 50f $ switch and wire estimate at the virtual ground
cw1n vg1n 0 50f
cw1op l1p 0 40f $ V1 wire and OTA output wiring
cw1on l1n 0 40f
cw1fp x1.foldp 0 5f $ OTA wiring
cw1fn x1.foldn 0 5f
cw1cm x1.cmc 0 3f

* OTA1 IN P2, FILTERING: D alone at the input, A at the output
x3 vg3p vg3n o3p o3n vdd3 0 ib3 vref 0 vsw vsw 0 0 ota
vz3p l3p o3p dc 0 ac 0
vz3n l3n o3n dc 0 ac 0
iz3p 0 o3p dc 0 ac 0
iz3n 0 o3n dc 0 ac 0
xd3p vg3n l3p units30
xd3n vg3p l3n units30
xg3pt gt3p vg3p 0 0 topswitch
xg3ps gt3p 0 vsw 0 topswitch
xg3p gt3p gb3p units4
xg3pb gb3p vref vsw 0 vsw 0 tgate
xg3nt gt3n vg3n 0 0 topswitch
xg3ns gt3n 0 vsw 0 topswitch
xg3n gt3n gb3n units4
xg3nb gb3n vref vsw 0 vsw 0 tgate
xc3pt ct3p vg3p 0 0 topswitch
xc3ps ct3p 0 vsw 0 topswitch
xc3p ct3p cb3p units4
xc3pb cb3p vref vsw 0 vsw 0 tgate
xc3nt ct3n vg3n 0 0 topswitch
xc3ns ct3n 0 vsw 0 topswitch
xc3n ct3n cb3n units4
xc3nb cb3n vref vsw 0 vsw 0 tgate
cw3p vg3p 0 50f $ switch and wire estimate at the virtual ground
cw3n vg3n 0 50f
cw3op l3p 0 40f $ V1 wire and OTA output wiring
cw3on l3n 0 40f
xa3pt at3p 0 vsw 0 topswitch
xa3p at3p ab3p units4
xa3pb ab3p l3p vsw 0 vsw 0 tgate
xa3nt at3n 0 vsw 0 topswitch
xa3n at3n ab3n units4
xa3nb ab3n l3n vsw 0 vsw 0 tgate
cw3fp x3.foldp 0 5f $ OTA wiring
cw3fn x3.foldn 0 5f
cw3cm x3.cmc 0 3f

* OTA1 IN P2, TEST: G held on the virtual ground, A and the comparator at the output
x4 vg4p vg4n o4p o4n vdd4 0 ib4 vref 0 vsw vsw 0 0 ota
vz4p l4p o4p dc 0 ac 0
vz4n l4n o4n dc 0 ac 0
iz4p 0 o4p dc 0 ac 0
iz4n 0 o4n dc 0 ac 0
xd4p vg4n l4p units30
xd4n vg4p l4n units30
xg4pt gt4p vg4p vsw 0 topswitch
xg4ps gt4p 0 0 0 topswitch
xg4p gt4p gb4p units4
xg4pb gb4p vref vsw 0 vsw 0 tgate
xg4nt gt4n vg4n vsw 0 topswitch
xg4ns gt4n 0 0 0 topswitch
xg4n gt4n gb4n units4
xg4nb gb4n vref vsw 0 vsw 0 tgate
xc4pt ct4p vg4p 0 0 topswitch
xc4ps ct4p 0 vsw 0 topswitch
xc4p ct4p cb4p units4
xc4pb cb4p vref vsw 0 vsw 0 tgate
xc4nt ct4n vg4n 0 0 topswitch
xc4ns ct4n 0 vsw 0 topswitch
xc4n ct4n cb4n units4
xc4nb cb4n vref vsw 0 vsw 0 tgate
cw4p vg4p 0 50f $ switch and wire estimate at the virtual ground
cw4n vg4n 0 50f
cw4op l4p 0 40f $ V1 wire and OTA output wiring
cw4on l4n 0 40f
xa4pt at4p 0 vsw 0 topswitch
xa4p at4p ab4p units4
xa4pb ab4p l4p vsw 0 vsw 0 tgate
xa4nt at4n 0 vsw 0 topswitch
xa4n at4n ab4n units4
xa4nb ab4n l4n vsw 0 vsw 0 tgate
xs4p l4p vdd4 sense
xs4n l4n vdd4 sense
cw4fp x4.foldp 0 5f $ OTA wiring
cw4fn x4.foldn 0 5f
cw4cm x4.cmc 0 3f

* OTA2 IN P2: B = 32 with F = 6 across it, A = 4 at the input, pad and C = 4 at the output
x2 vg2p vg2n o2p o2n vdd2 0 ib2 vref vsw 0 0 vsw 0 ota
vz2p l2p o2p dc 0 ac 0
vz2n l2n o2n dc 0 ac 0
iz2p 0 o2p dc 0 ac 0
iz2n 0 o2n dc 0 ac 0
xb2p vg2n l2p units32
xb2n vg2p l2n units32
xf2pt ft2p vg2n vsw 0 topswitch
xf2ps ft2p 0 0 0 topswitch
xf2p ft2p fb2p units6
xf2pb fb2p l2p vsw 0 vsw 0 tgate
xf2pr fb2p vref 0 vsw vdd2 0 tgate
xf2nt ft2n vg2p vsw 0 topswitch
xf2ns ft2n 0 0 0 topswitch
xf2n ft2n fb2n units6
xf2nb fb2n l2n vsw 0 vsw 0 tgate
xf2nr fb2n vref 0 vsw vdd2 0 tgate
xa2pt at2p vg2p vsw 0 topswitch
xa2ps at2p 0 0 0 topswitch
xa2p at2p ab2p units4
xa2pb ab2p vref vsw 0 vsw 0 tgate
xa2nt at2n vg2n vsw 0 topswitch
xa2ns at2n 0 0 0 topswitch
xa2n at2n ab2n units4
xa2nb ab2n vref vsw 0 vsw 0 tgate
cw2p vg2p 0 50f $ switch and wire estimate at the virtual ground
cw2n vg2n 0 50f
cw2op l2p 0 40f $ V2 wire and OTA output wiring
cw2on l2n 0 40f
cpad2p l2p 0 2p
cpad2n l2n 0 2p
xcc2pt cc2pt 0 vsw 0 topswitch
xcc2p cc2pt cc2pb units4
xcc2pb cc2pb l2p vsw 0 vsw 0 tgate
xcc2nt cc2nt 0 vsw 0 topswitch
xcc2n cc2nt cc2nb units4
xcc2nb cc2nb l2n vsw 0 vsw 0 tgate
cw2fp x2.foldp 0 5f $ OTA wiring
cw2fn x2.foldn 0 5f
cw2cm x2.cmc 0 3f

* DC PATHS
* The virtual grounds and the CMFB control node hold charge only. Huge inductors give them the
* DC levels that charge balance sets (0 V, and vout - vref + vbn) and vanish above 1 Hz.
lvg1p vg1p 0 1e12
lvg1n vg1n 0 1e12
lvg2p vg2p 0 1e12
lvg2n vg2n 0 1e12
lvg3p vg3p 0 1e12
lvg3n vg3n 0 1e12
lvg4p vg4p 0 1e12
lvg4n vg4n 0 1e12
bcm1 cm1 0 v='(v(o1p)+v(o1n))/2 - v(vref) + v(x1.vbn)'
lcm1 cm1 x1.cmc 1e12
bcm2 cm2 0 v='(v(o2p)+v(o2n))/2 - v(vref) + v(x2.vbn)'
lcm2 cm2 x2.cmc 1e12
bcm3 cm3 0 v='(v(o3p)+v(o3n))/2 - v(vref) + v(x3.vbn)'
lcm3 cm3 x3.cmc 1e12
bcm4 cm4 0 v='(v(o4p)+v(o4n))/2 - v(vref) + v(x4.vbn)'
lcm4 cm4 x4.cmc 1e12

* CM PROBES
icm1 0 x1.cmc dc 0 ac 0
icm2 0 x2.cmc dc 0 ac 0
icm3 0 x3.cmc dc 0 ac 0
icm4 0 x4.cmc dc 0 ac 0
cgnd1p o1p 0 1e-18
cgnd1n o1n 0 1e-18
cgnd2p o2p 0 1e-18
cgnd2n o2n 0 1e-18
cgnd3p o3p 0 1e-18
cgnd3n o3n 0 1e-18
cgnd4p o4p 0 1e-18
cgnd4n o4n 0 1e-18

* STARTING POINT
* The boosters and the CMFB make several high-gain DC loops, and the operating point can fail
* to converge without a starting point near the balanced state.
.nodeset v(o1p)=0.55 v(o1n)=0.55 v(l1p)=0.55 v(l1n)=0.55 v(vg1p)=0 v(vg1n)=0
.nodeset v(x1.foldn)=0.2 v(x1.foldp)=0.2 v(x1.gatn)=0.5 v(x1.gatp)=0.5 v(x1.cmc)=0.35 v(x1.vbn)=0.35
.nodeset v(o2p)=0.55 v(o2n)=0.55 v(l2p)=0.55 v(l2n)=0.55 v(vg2p)=0 v(vg2n)=0
.nodeset v(x2.foldn)=0.2 v(x2.foldp)=0.2 v(x2.gatn)=0.5 v(x2.gatp)=0.5 v(x2.cmc)=0.35 v(x2.vbn)=0.35
.nodeset v(o3p)=0.55 v(o3n)=0.55 v(l3p)=0.55 v(l3n)=0.55 v(vg3p)=0 v(vg3n)=0
.nodeset v(x3.foldn)=0.2 v(x3.foldp)=0.2 v(x3.gatn)=0.5 v(x3.gatp)=0.5 v(x3.cmc)=0.35 v(x3.vbn)=0.35
.nodeset v(o4p)=0.55 v(o4n)=0.55 v(l4p)=0.55 v(l4n)=0.55 v(vg4p)=0 v(vg4n)=0
.nodeset v(x4.foldn)=0.2 v(x4.foldp)=0.2 v(x4.gatn)=0.5 v(x4.gatp)=0.5 v(x4.cmc)=0.35 v(x4.vbn)=0.35

.control
set num_threads=1
save v(o1p) v(o1n) v(l1p) v(l1n) v(vg1p) v(vg1n) i(vz1p) i(vz1n) v(x1.cmc) v(o2p) v(o2n) v(l2p) v(l2n) v(vg2p) v(vg2n) i(vz2p) i(vz2n) v(x2.cmc) v(o3p) v(o3n) v(l3p) v(l3n) v(vg3p) v(vg3n) i(vz3p) i(vz3n) v(x3.cmc) v(o4p) v(o4n) v(l4p) v(l4n) v(vg4p) v(vg4n) i(vz4p) i(vz4n) v(x4.cmc) i(vdd1)

* OPERATING POINT
op
let iota = -i(vdd1)*1e6
let opgood = abs((v(o1p)+v(o1n))/2 - 0.55) lt 0.1 and abs((v(o2p)+v(o2n))/2 - 0.55) lt 0.1 and abs((v(o3p)+v(o3n))/2 - 0.55) lt 0.1 and abs((v(o4p)+v(o4n))/2 - 0.55) lt 0.1 and iota gt 5

* DM VOLTAGE INJECTION
alter @vz1p[acmag]=0.5
alter @vz1n[acmag]=0.5
alter @vz1n[acphase]=180
alter @vz2p[acmag]=0.5
alter @vz2n[acmag]=0.5
alter @vz2n[acphase]=180
alter @vz3p[acmag]=0.5
alter @vz3n[acmag]=0.5
alter @vz3n[acphase]=180
alter @vz4p[acmag]=0.5
alter @vz4n[acmag]=0.5
alter @vz4n[acphase]=180
ac dec 20 10 1g
let tv1 = -(v(o1p)-v(o1n))/(v(l1p)-v(l1n))
let tv2 = -(v(o2p)-v(o2n))/(v(l2p)-v(l2n))
let tv3 = -(v(o3p)-v(o3n))/(v(l3p)-v(l3n))
let tv4 = -(v(o4p)-v(o4n))/(v(l4p)-v(l4n))
let aol1 = (v(o1p)-v(o1n))/(v(vg1n)-v(vg1p))
let aol2 = (v(o2p)-v(o2n))/(v(vg2n)-v(vg2p))
alter @vz1p[acmag]=0
alter @vz1n[acmag]=0
alter @vz2p[acmag]=0
alter @vz2n[acmag]=0
alter @vz3p[acmag]=0
alter @vz3n[acmag]=0
alter @vz4p[acmag]=0
alter @vz4n[acmag]=0

* DM CURRENT INJECTION
alter @iz1p[acmag]=0.5
alter @iz1n[acmag]=0.5
alter @iz1n[acphase]=180
alter @iz2p[acmag]=0.5
alter @iz2n[acmag]=0.5
alter @iz2n[acphase]=180
alter @iz3p[acmag]=0.5
alter @iz3n[acmag]=0.5
alter @iz3n[acphase]=180
alter @iz4p[acmag]=0.5
alter @iz4n[acmag]=0.5
alter @iz4n[acphase]=180
ac dec 20 10 1g
let ti1 = (1 + i(vz1p) - i(vz1n))/(i(vz1n) - i(vz1p))
let ti2 = (1 + i(vz2p) - i(vz2n))/(i(vz2n) - i(vz2p))
let ti3 = (1 + i(vz3p) - i(vz3n))/(i(vz3n) - i(vz3p))
let ti4 = (1 + i(vz4p) - i(vz4n))/(i(vz4n) - i(vz4p))
alter @iz1p[acmag]=0
alter @iz1n[acmag]=0
alter @iz2p[acmag]=0
alter @iz2n[acmag]=0
alter @iz3p[acmag]=0
alter @iz3n[acmag]=0
alter @iz4p[acmag]=0
alter @iz4n[acmag]=0

* CM LOOP, NORMAL
alter @icm1[acmag]=1
alter @icm2[acmag]=1
alter @icm3[acmag]=1
alter @icm4[acmag]=1
ac dec 20 10 1g
let z1 = v(x1.cmc)
let z2 = v(x2.cmc)
let z3 = v(x3.cmc)
let z4 = v(x4.cmc)

* CM LOOP, OUTPUTS HELD
alter @cgnd1p[capacitance]=1
alter @cgnd1n[capacitance]=1
alter @cgnd2p[capacitance]=1
alter @cgnd2n[capacitance]=1
alter @cgnd3p[capacitance]=1
alter @cgnd3n[capacitance]=1
alter @cgnd4p[capacitance]=1
alter @cgnd4n[capacitance]=1
ac dec 20 10 1g
let z01 = v(x1.cmc)
let z02 = v(x2.cmc)
let z03 = v(x3.cmc)
let z04 = v(x4.cmc)

* LOOP GAINS
let t1 = (ac1.tv1*ac2.ti1 - 1)/(ac1.tv1 + ac2.ti1 + 2)
let t2 = (ac1.tv2*ac2.ti2 - 1)/(ac1.tv2 + ac2.ti2 + 2)
let t3 = (ac1.tv3*ac2.ti3 - 1)/(ac1.tv3 + ac2.ti3 + 2)
let t4 = (ac1.tv4*ac2.ti4 - 1)/(ac1.tv4 + ac2.ti4 + 2)
let tc1 = z01/ac3.z1 - 1
let tc2 = z02/ac3.z2 - 1
let tc3 = z03/ac3.z3 - 1
let tc4 = z04/ac3.z4 - 1
let mt1 = mag(t1)
let pt1 = 180/pi*cph(t1)
let mtc1 = mag(tc1)
let ptc1 = 180/pi*cph(tc1)
let mt2 = mag(t2)
let pt2 = 180/pi*cph(t2)
let mtc2 = mag(tc2)
let ptc2 = 180/pi*cph(tc2)
let mt3 = mag(t3)
let pt3 = 180/pi*cph(t3)
let mtc3 = mag(tc3)
let ptc3 = 180/pi*cph(tc3)
let mt4 = mag(t4)
let pt4 = 180/pi*cph(t4)
let mtc4 = mag(tc4)
let ptc4 = 180/pi*cph(tc4)

* MEASUREMENTS
* Each margin starts at a negative sentinel, because a failed meas leaves its vector unchanged,
* and stays there unless the loop crosses unity with a phase below zero.
let ugf1 = -1
let phase1 = 0
let pm1 = -1
meas ac ugf1 when mt1=1 fall=1 > /dev/null
if ugf1 gt 0
  meas ac phase1 find pt1 at=ugf1 > /dev/null
  if phase1 lt 0
    let pm1 = 180 + phase1
  end
end
let ugfc1 = -1
let phasec1 = 0
let pmc1 = -1
meas ac ugfc1 when mtc1=1 fall=1 > /dev/null
if ugfc1 gt 0
  meas ac phasec1 find ptc1 at=ugfc1 > /dev/null
  if phasec1 lt 0
    let pmc1 = 180 + phasec1
  end
end
let ugf2 = -1
let phase2 = 0
let pm2 = -1
meas ac ugf2 when mt2=1 fall=1 > /dev/null
if ugf2 gt 0
  meas ac phase2 find pt2 at=ugf2 > /dev/null
  if phase2 lt 0
    let pm2 = 180 + phase2
  end
end
let ugfc2 = -1
let phasec2 = 0
let pmc2 = -1
meas ac ugfc2 when mtc2=1 fall=1 > /dev/null
if ugfc2 gt 0
  meas ac phasec2 find ptc2 at=ugfc2 > /dev/null
  if phasec2 lt 0
    let pmc2 = 180 + phasec2
  end
end
let ugf3 = -1
let phase3 = 0
let pm3 = -1
meas ac ugf3 when mt3=1 fall=1 > /dev/null
if ugf3 gt 0
  meas ac phase3 find pt3 at=ugf3 > /dev/null
  if phase3 lt 0
    let pm3 = 180 + phase3
  end
end
let ugfc3 = -1
let phasec3 = 0
let pmc3 = -1
meas ac ugfc3 when mtc3=1 fall=1 > /dev/null
if ugfc3 gt 0
  meas ac phasec3 find ptc3 at=ugfc3 > /dev/null
  if phasec3 lt 0
    let pmc3 = 180 + phasec3
  end
end
let ugf4 = -1
let phase4 = 0
let pm4 = -1
meas ac ugf4 when mt4=1 fall=1 > /dev/null
if ugf4 gt 0
  meas ac phase4 find pt4 at=ugf4 > /dev/null
  if phase4 lt 0
    let pm4 = 180 + phase4
  end
end
let ugfc4 = -1
let phasec4 = 0
let pmc4 = -1
meas ac ugfc4 when mtc4=1 fall=1 > /dev/null
if ugfc4 gt 0
  meas ac phasec4 find ptc4 at=ugfc4 > /dev/null
  if phasec4 lt 0
    let pmc4 = 180 + phasec4
  end
end

* FIGURES
* OTA1's margin is the worst of its three configurations: integrating in p1, and holding in p2
* with the filter's load or with the test load.
let a0 = 20*log10((mag(ac1.aol1[0]) + mag(ac1.aol2[0]) - abs(mag(ac1.aol1[0]) - mag(ac1.aol2[0])))/2)
let pm1w = (pm1 + pm3 - abs(pm1 - pm3))/2
let pm1w = (pm1w + pm4 - abs(pm1w - pm4))/2
let pmcm = (pmc1 + pmc2 - abs(pmc1 - pmc2))/2
let pmcm = (pmcm + pmc3 - abs(pmcm - pmc3))/2
let pmcm = (pmcm + pmc4 - abs(pmcm - pmc4))/2
let bgbw1 = ugf1/1e6
let bgbw1p2 = ugf3/1e6
let bgbw1test = ugf4/1e6
let bgbw2 = ugf2/1e6
if op1.opgood
  if pm1w gt 0
    echo "pm1_deg = $&pm1w"
  end
  echo "pm1_p1_deg = $&pm1"
  echo "pm1_p2_deg = $&pm3"
  echo "pm1_test_deg = $&pm4"
  if ugf1 gt 0
    echo "bgbw1_mhz = $&bgbw1"
  end
  echo "bgbw1_p2_mhz = $&bgbw1p2"
  echo "bgbw1_test_mhz = $&bgbw1test"
  if pm2 gt 0
    echo "pm2_deg = $&pm2"
  end
  if ugf2 gt 0
    echo "bgbw2_mhz = $&bgbw2"
  end
  if pmcm gt 0
    echo "pm_cm_deg = $&pmcm"
  end
  if a0 gt 0
    echo "a0_db = $&a0"
  end
  let iota = op1.iota
  echo "iota_ua = $&iota"
end
.endc
.end
