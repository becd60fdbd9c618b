integrated output noise of the filter, estimated from OTA .noise and sampled kT/C

* This is an estimate, because ngspice has no periodic noise analysis. Each OTA is held in its
* integrating phase with its real load and its .noise gives the noise left on the virtual ground
* when the phase ends. Every switched capacitor adds kT/C in each phase. Both are taken as white
* charge noise, one sample a clock, and carried to the output through the charge equations.

* Sparse solver, because KLU breaks .noise
.option sparse

* SUPPLIES AND REFERENCES
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vsw vsw 0 {vdd}
vrefsrc vrefsrc 0 dc 0.55 ac 0
rref vrefsrc vref 1k

* BIAS
vddb vddb 0 {vdd}
xbias vddb 0 0 ib1 ib2 ibx ok bias
rbx vddb ibx 100k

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
.subckt topswitch a b gate vss
xm a gate b vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt tgate a b gate gateb vdd vss
xn a gate b vss sg13_lv_nmos w=4u l=0.13u
xp a gateb b vdd sg13_lv_pmos w=8u l=0.13u
.ends

* OTA1 IN P1
xota1 vg1p vg1n o1p o1n vdd1 0 ib1 vref vsw 0 0 vsw 0 ota
xd1p vg1n o1p units30
xd1n vg1p o1n units30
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
xa1pb ab1p o1p vsw 0 vsw 0 tgate
xa1nt at1n 0 vsw 0 topswitch
xa1n at1n ab1n units4
xa1nb ab1n o1n vsw 0 vsw 0 tgate
xk1pb kb1p o1p vsw 0 vsw 0 tgate
xk1p 0 kb1p units4
xk1pu 0 kb1p units1
xk1nb kb1n o1n vsw 0 vsw 0 tgate
xk1n 0 kb1n units4
xk1nu 0 kb1n units1

* OTA2 IN P2
xota2 vg2p vg2n o2p o2n vdd2 0 ib2 vref vsw 0 0 vsw 0 ota
xb2p vg2n o2p units32
xb2n vg2p o2n units32
xf2pt ft2p vg2n vsw 0 topswitch
xf2ps ft2p 0 0 0 topswitch
xf2p ft2p fb2p units6
xf2pb fb2p o2p vsw 0 vsw 0 tgate
xf2pr fb2p vref 0 vsw vdd2 0 tgate
xf2nt ft2n vg2p vsw 0 topswitch
xf2ns ft2n 0 0 0 topswitch
xf2n ft2n fb2n units6
xf2nb fb2n o2n vsw 0 vsw 0 tgate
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
cpad2p o2p 0 2p
cpad2n o2n 0 2p
xcc2pt cc2pt 0 vsw 0 topswitch
xcc2p cc2pt cc2pb units4
xcc2pb cc2pb o2p vsw 0 vsw 0 tgate
xcc2nt cc2nt 0 vsw 0 topswitch
xcc2n cc2nt cc2nb units4
xcc2nb cc2nb o2n vsw 0 vsw 0 tgate

* OTA WIRING
cw1fn xota1.foldn 0 5f
cw1fp xota1.foldp 0 5f
cw1on o1n 0 10f
cw1op o1p 0 10f
cw1cm xota1.cmc 0 3f
cw2fn xota2.foldn 0 5f
cw2fp xota2.foldp 0 5f
cw2on o2n 0 10f
cw2op o2p 0 10f
cw2cm xota2.cmc 0 3f

* DC PATHS
* Charge-only nodes get their charge-balance levels through huge inductors, as in the stability bench.
lvg1p vg1p 0 1e12
lvg1n vg1n 0 1e12
lvg2p vg2p 0 1e12
lvg2n vg2n 0 1e12
bcm1 cm1 0 v='(v(o1p)+v(o1n))/2 - v(vref) + v(xota1.vbn)'
lcm1 cm1 xota1.cmc 1e12
bcm2 cm2 0 v='(v(o2p)+v(o2n))/2 - v(vref) + v(xota2.vbn)'
lcm2 cm2 xota2.cmc 1e12

* KT REFERENCE
* The integrated noise of this RC is kT/C at the run temperature.
rkt kt 0 10k
ckt kt 0 10p

* STARTING POINT
* The boosters and the CMFB make several high-gain DC loops, and the operating point can fail
* to converge at typical without a starting point near the balanced state.
.nodeset v(o1p)=0.55 v(o1n)=0.55 v(o2p)=0.55 v(o2n)=0.55
.nodeset v(vg1p)=0 v(vg1n)=0 v(vg2p)=0 v(vg2n)=0
.nodeset v(xota1.foldn)=0.2 v(xota1.foldp)=0.2 v(xota1.gatn)=0.5 v(xota1.gatp)=0.5 v(xota1.cmc)=0.37 v(xota1.vbn)=0.37
.nodeset v(xota2.foldn)=0.2 v(xota2.foldp)=0.2 v(xota2.gatn)=0.5 v(xota2.gatp)=0.5 v(xota2.cmc)=0.37 v(xota2.vbn)=0.37

.control
set num_threads=1

* OPERATING POINT
op
let vocm1 = (v(o1p)+v(o1n))/2
let vocm2 = (v(o2p)+v(o2n))/2
let opgood = abs(vocm1 - 0.55) lt 0.1 and abs(vocm2 - 0.55) lt 0.1

* NOISE AT EACH VIRTUAL GROUND
noise v(vg1p,vg1n) vrefsrc dec 20 10 1g
noise v(vg2p,vg2n) vrefsrc dec 20 10 1g
noise v(kt) vrefsrc dec 20 10 1g
let vg1sq = noise2.onoise_total^2
let vg2sq = noise4.onoise_total^2
let kt = noise6.onoise_total^2*10e-12

* CHARGE EQUATIONS
* D dV1 = C V2 - G Vin + q1 in p1 and B dV2 = -A V1 - F V2 + q2 in p2 give
* V2 = (-A q1 + D (1 - 1/z) q2)/(D(F+B) - (2DB + DF - AC)/z + DB/z^2).
* The noise gain of a white sample sequence is the sum of the squared impulse response, in closed
* form for one zero and two poles.
let unit = 100e-15
let ca = 4*unit
let cb = 32*unit
let cc = 4*unit
let cd = 30*unit
let cf = 6*unit
let cg = 4*unit
let d0 = cd*(cf + cb)
let a1 = -(2*cd*cb + cd*cf - ca*cc)/d0
let a2 = cd*cb/d0
let den = (1 - a2)*((1 + a2)^2 - a1^2)
let b0 = -ca/d0
let gain1 = b0^2*(1 + a2)/den
let b0 = cd/d0
let b1 = -cd/d0
let gain2 = ((b0^2 + b1^2)*(1 + a2) - 2*b0*b1*a1)/den

* COMBINATION
* Differential charge per clock: 2 kT C a side for each switched capacitor, and the virtual-ground
* noise times the capacitors that leave the node when the phase ends. A and C also carry the
* other OTA's virtual-ground noise, which sits on its output. The output sample itself carries
* OTA2's virtual-ground noise directly. The output noise of the static integrating configuration
* is not used, because without the filter's DC loop it integrates leakage noise without bound.
let q1sq = 4*kt*(cg + cc) + (cg + cc)^2*vg1sq + cc^2*vg2sq
let q2sq = 4*kt*(ca + cf) + (ca + cf)^2*vg2sq + ca^2*vg1sq
let ktcsq = gain1*4*kt*(cg + cc) + gain2*4*kt*(ca + cf)
let vnsq = gain1*q1sq + gain2*q2sq + vg2sq
let vn = sqrt(vnsq)*1e6
let vnktc = sqrt(ktcsq)*1e6
let vnota = sqrt(vnsq - ktcsq)*1e6
echo "estimate from sampled kT/C plus OTA .noise, not a periodic noise analysis"
if op1.opgood and vnsq gt 0 and kt gt 0
  echo "vn_uvrms = $&vn"
  echo "vn_ktc_uvrms = $&vnktc"
  echo "vn_ota_uvrms = $&vnota"
end
.endc
.end
