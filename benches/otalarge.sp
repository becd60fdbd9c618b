large-signal OTA figures for the real-number model: DC gain against output, and the slew rate of OTA2 in p2

* SUPPLIES AND REFERENCES
vdd5 vdd5 0 {vdd}
vdd6 vdd6 0 {vdd}
vddb vddb 0 {vdd}
vsw vsw 0 {vdd}
vrefsrc vrefsrc 0 0.55
rref vrefsrc vref 1k

* BIAS
xbias vddb 0 0 ib5 ib6 ibx biasok bias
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
.subckt units32 plus minus
xc1 plus minus units4
xc2 plus minus units4
xc3 plus minus units4
xc4 plus minus units4
xc5 plus minus units4
xc6 plus minus units4
xc7 plus minus units4
xc8 plus minus units4
.ends

* DC TRANSFER
* A servo drives the input difference with set - vod, so the loop holds the output near set and
* the input difference that it takes gives the gain at every output level. The inputs sit at VSS
* as in the core.
x5 in5p in5n o5p o5n vdd5 0 ib5 vref vsw 0 0 vsw 0 ota
vset set 0 0
bservop in5p 0 v='0.5*(v(set) - v(o5p) + v(o5n))'
bservon in5n 0 v='-0.5*(v(set) - v(o5p) + v(o5n))'
bcm5 cm5 0 v='(v(o5p)+v(o5n))/2 - v(vref) + v(x5.vbn)'
lcm5 cm5 x5.cmc 1e12

* SLEW
* OTA2 as in p2: B and F across it, A at the input, the pad and C at the output. A's bottom
* plates step by 4 V differential, which asks for 0.42 V at the output and drives the input
* pair well past its linear range.
x6 vg6p vg6n o6p o6n vdd6 0 ib6 vref vsw 0 0 vsw 0 ota
xb6p vg6n o6p units32
xb6n vg6p o6n units32
xf6p vg6n o6p units6
xf6n vg6p o6n units6
xa6p vg6p ab6p units4
xa6n vg6n ab6n units4
vstepp ab6p 0 pwl(0 0.55 50n 0.55 51n 2.55)
vstepn ab6n 0 pwl(0 0.55 50n 0.55 51n -1.45)
cw6p vg6p 0 50f $ switch and wire estimate at the virtual ground
cw6n vg6n 0 50f
cw6op o6p 0 40f $ V2 wire and OTA output wiring
cw6on o6n 0 40f
cpad6p o6p 0 2p
cpad6n o6n 0 2p
xc6p o6p 0 units4
xc6n o6n 0 units4
lvg6p vg6p 0 1e12
lvg6n vg6n 0 1e12
bcm6 cm6 0 v='(v(o6p)+v(o6n))/2 - v(vref) + v(x6.vbn)'
lcm6 cm6 x6.cmc 1e12

* STARTING POINT
.nodeset v(o5p)=0.55 v(o5n)=0.55 v(x5.foldn)=0.2 v(x5.foldp)=0.2 v(x5.gatn)=0.5 v(x5.gatp)=0.5
.nodeset v(x5.cmc)=0.35 v(x5.vbn)=0.35
.nodeset v(o6p)=0.55 v(o6n)=0.55 v(vg6p)=0 v(vg6n)=0 v(x6.foldn)=0.2 v(x6.foldp)=0.2
.nodeset v(x6.gatn)=0.5 v(x6.gatp)=0.5 v(x6.cmc)=0.35 v(x6.vbn)=0.35

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The input difference is a few hundred microvolts at most in the linear range, so the
* operating points converge far tighter than the sign-off's relative tolerance.
option reltol=1e-7 vntol=1e-10 abstol=1e-15
dc vset -1.2 1.2 0.005
wrdata transfer v(set) v(o5p) v(o5n) v(in5p) v(in5n)
option reltol=1e-4
tran 0.05n 500n
wrdata step v(o6p) v(o6n)
.endc
.end
