stability of both OTAs in their integrating phase with the real loads

* SUPPLIES AND REFERENCES
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vsw vsw 0 {vdd}
vrefsrc vrefsrc 0 0.55
rref vrefsrc vref 1k

* BIAS CURRENT
* The bias block is constant-gm, so its current follows 1/R of the rhigh resistor. The bench
* scales 2 uA by the resistance of an rhigh copy against its typical value (201.08 kOhm).
vrsense rsense 0 0.2
xrsense rsense 0 0 rhigh w=0.5u l=62u b=0
bib1 ib1 0 i='2u*(-i(vrsense))*201.08e3/0.2'
bib2 ib2 0 i='2u*(-i(vrsense))*201.08e3/0.2'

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
* Top-plate switches are NMOS near VSS, bottom-plate switches are transmission gates near VREF.
* A gate of 4u/8u is about 30 kOhm at slow, so it settles 0.5 pF within the phase.
.subckt topswitch a b gate vss
xm a gate b vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt tgate a b gate gateb vdd vss
xn a gate b vss sg13_lv_nmos w=4u l=0.13u
xp a gateb b vdd sg13_lv_pmos w=8u l=0.13u
.ends

* LOOP BREAKS
* Middlebrook double injection at each output pin: vz in series from the pin (driving side)
* to the load (loop side), iz into the pin. Both carry no DC, so the operating point holds.
* The CM loop runs inside the OTA, so it is measured at the CMFB control node by Blackman's
* impedance formula: T = Z0/Z - 1, Z0 with both outputs held at AC ground. Holding the outputs
* stands in for switching the CMFB transistors off and reads the loop gain about 2% low.

* OTA1 IN P1: D = 30, G = C = 4 at the input, A = 4 and the comparator at the output
xota1 vg1p vg1n o1p o1n vdd1 0 ib1 vref vsw 0 0 vsw 0 ota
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
xa1pt at1p 0 vsw 0 topswitch
xa1p at1p ab1p units4
xa1pb ab1p l1p vsw 0 vsw 0 tgate
xa1nt at1n 0 vsw 0 topswitch
xa1n at1n ab1n units4
xa1nb ab1n l1n vsw 0 vsw 0 tgate
xk1pb kb1p l1p vsw 0 vsw 0 tgate
xk1p 0 kb1p units4
xk1pu 0 kb1p units1
xk1nb kb1n l1n vsw 0 vsw 0 tgate
xk1n 0 kb1n units4
xk1nu 0 kb1n units1

* OTA2 IN P2: B = 32 with F = 6 across it, A = 4 at the input, pad, C = 4 at the output
xota2 vg2p vg2n o2p o2n vdd2 0 ib2 vref vsw 0 0 vsw 0 ota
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
cpad2p l2p 0 2p
cpad2n l2n 0 2p
xcc2pt cc2pt 0 vsw 0 topswitch
xcc2p cc2pt cc2pb units4
xcc2pb cc2pb l2p vsw 0 vsw 0 tgate
xcc2nt cc2nt 0 vsw 0 topswitch
xcc2n cc2nt cc2nb units4
xcc2nb cc2nb l2n vsw 0 vsw 0 tgate

* DC PATHS
* The virtual grounds and the CMFB control node hold charge only. Huge inductors give them the
* DC levels that charge balance sets (0 V, and vout - vref + vbn) and vanish above 1 Hz.
lvg1p vg1p 0 1e12
lvg1n vg1n 0 1e12
lvg2p vg2p 0 1e12
lvg2n vg2n 0 1e12
bcm1 cm1 0 v='(v(o1p)+v(o1n))/2 - v(vref) + v(xota1.vbn)'
lcm1 cm1 xota1.cmc 1e12
bcm2 cm2 0 v='(v(o2p)+v(o2n))/2 - v(vref) + v(xota2.vbn)'
lcm2 cm2 xota2.cmc 1e12

* CM PROBES
icm1 0 xota1.cmc dc 0 ac 0
icm2 0 xota2.cmc dc 0 ac 0
cgnd1p o1p 0 1e-18
cgnd1n o1n 0 1e-18
cgnd2p o2p 0 1e-18
cgnd2n o2n 0 1e-18

* STARTING POINT
* The boosters and the CMFB make several high-gain DC loops, and the operating point can fail
* to converge at typical without a starting point near the balanced state.
.nodeset v(o1p)=0.55 v(o1n)=0.55 v(o2p)=0.55 v(o2n)=0.55 v(l1p)=0.55 v(l1n)=0.55 v(l2p)=0.55 v(l2n)=0.55
.nodeset v(vg1p)=0 v(vg1n)=0 v(vg2p)=0 v(vg2n)=0
.nodeset v(xota1.foldn)=0.2 v(xota1.foldp)=0.2 v(xota1.gatn)=0.5 v(xota1.gatp)=0.5 v(xota1.cmc)=0.37 v(xota1.vbn)=0.37
.nodeset v(xota2.foldn)=0.2 v(xota2.foldp)=0.2 v(xota2.gatn)=0.5 v(xota2.gatp)=0.5 v(xota2.cmc)=0.37 v(xota2.vbn)=0.37

.control
set num_threads=1
save v(o1p) v(o1n) v(l1p) v(l1n) v(vg1p) v(vg1n) i(vz1p) i(vz1n)
+ v(o2p) v(o2n) v(l2p) v(l2n) v(vg2p) v(vg2n) i(vz2p) i(vz2n)
+ v(xota1.cmc) v(xota2.cmc) i(vdd1) i(vdd2)

* OPERATING POINT
op
let iota = -i(vdd1)*1e6
let vocm1 = (v(o1p)+v(o1n))/2
let vocm2 = (v(o2p)+v(o2n))/2
let opgood = abs(vocm1 - 0.55) lt 0.1 and abs(vocm2 - 0.55) lt 0.1

* DM VOLTAGE INJECTION
alter @vz1p[acmag]=0.5
alter @vz1n[acmag]=0.5
alter @vz1n[acphase]=180
alter @vz2p[acmag]=0.5
alter @vz2n[acmag]=0.5
alter @vz2n[acphase]=180
ac dec 20 10 1g
let tv1 = -(v(o1p)-v(o1n))/(v(l1p)-v(l1n))
let tv2 = -(v(o2p)-v(o2n))/(v(l2p)-v(l2n))
let aol1 = (v(o1p)-v(o1n))/(v(vg1n)-v(vg1p))
let aol2 = (v(o2p)-v(o2n))/(v(vg2n)-v(vg2p))
alter @vz1p[acmag]=0
alter @vz1n[acmag]=0
alter @vz2p[acmag]=0
alter @vz2n[acmag]=0

* DM CURRENT INJECTION
alter @iz1p[acmag]=0.5
alter @iz1n[acmag]=0.5
alter @iz1n[acphase]=180
alter @iz2p[acmag]=0.5
alter @iz2n[acmag]=0.5
alter @iz2n[acphase]=180
ac dec 20 10 1g
let ti1 = (1 + i(vz1p) - i(vz1n))/(i(vz1n) - i(vz1p))
let ti2 = (1 + i(vz2p) - i(vz2n))/(i(vz2n) - i(vz2p))
alter @iz1p[acmag]=0
alter @iz1n[acmag]=0
alter @iz2p[acmag]=0
alter @iz2n[acmag]=0

* CM LOOP, NORMAL
alter @icm1[acmag]=1
alter @icm2[acmag]=1
ac dec 20 10 1g
let z1 = v(xota1.cmc)
let z2 = v(xota2.cmc)

* CM LOOP, OUTPUTS HELD
alter @cgnd1p[capacitance]=1
alter @cgnd1n[capacitance]=1
alter @cgnd2p[capacitance]=1
alter @cgnd2n[capacitance]=1
ac dec 20 10 1g
let z01 = v(xota1.cmc)
let z02 = v(xota2.cmc)

* LOOP GAINS
let t1 = (ac1.tv1*ac2.ti1 - 1)/(ac1.tv1 + ac2.ti1 + 2)
let t2 = (ac1.tv2*ac2.ti2 - 1)/(ac1.tv2 + ac2.ti2 + 2)
let tc1 = z01/ac3.z1 - 1
let tc2 = z02/ac3.z2 - 1
let mt1 = mag(t1)
let mt2 = mag(t2)
let mtc1 = mag(tc1)
let mtc2 = mag(tc2)
let pt1 = 180/pi*cph(t1)
let pt2 = 180/pi*cph(t2)
let ptc1 = 180/pi*cph(tc1)
let ptc2 = 180/pi*cph(tc2)

* MEASUREMENTS
* Each result starts at a negative sentinel, because a failed meas leaves its vector unchanged.
let ugf1 = -1
let ugf2 = -1
let ugfc1 = -1
let ugfc2 = -1
meas ac ugf1 when mt1=1 fall=1 > /dev/null
meas ac ugf2 when mt2=1 fall=1 > /dev/null
meas ac ugfc1 when mtc1=1 fall=1 > /dev/null
meas ac ugfc2 when mtc2=1 fall=1 > /dev/null
let phase1 = 0
let phase2 = 0
let phasec1 = 0
let phasec2 = 0
if ugf1 gt 0
  meas ac phase1 find pt1 at=ugf1 > /dev/null
end
if ugf2 gt 0
  meas ac phase2 find pt2 at=ugf2 > /dev/null
end
if ugfc1 gt 0
  meas ac phasec1 find ptc1 at=ugfc1 > /dev/null
end
if ugfc2 gt 0
  meas ac phasec2 find ptc2 at=ugfc2 > /dev/null
end

* FIGURES
let a0 = -1
let a0 = 20*log10((mag(ac1.aol1[0]) + mag(ac1.aol2[0]) - abs(mag(ac1.aol1[0]) - mag(ac1.aol2[0])))/2)
if op1.opgood
  if ugf1 gt 0 and phase1 lt 0
    let pm1 = 180 + phase1
    let bgbw1 = ugf1/1e6
    echo "pm1_deg = $&pm1"
    echo "bgbw1_mhz = $&bgbw1"
  end
  if ugf2 gt 0 and phase2 lt 0
    let pm2 = 180 + phase2
    let bgbw2 = ugf2/1e6
    echo "pm2_deg = $&pm2"
    echo "bgbw2_mhz = $&bgbw2"
  end
  if ugfc1 gt 0 and ugfc2 gt 0 and phasec1 lt 0 and phasec2 lt 0
    let pmcm = 180 + (phasec1 + phasec2 - abs(phasec1 - phasec2))/2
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
