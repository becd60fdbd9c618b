Comparator alone: offset trim LSB and range, trip points of both signs, enabled and disabled current

* SUPPLIES AND REFERENCE
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vrefsrc vrefsrc 0 0.55
rref vrefsrc vref 1k
xcref vref 0 cap_cmim w=26u l=26u                        ; the core's VREF decoupling

* BIAS
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xbias vddb 0 pd ibo1 ibo2 ib biasok bias
rbo1 vddb ibo1 100k
rbo2 vddb ibo2 100k

* PHASES
* Clock generator timing at typical: p2 falls 5 ns after CLK rises, p1 rises 8 ns later;
* p1e leads p1's fall by 3 ns and p2 rises 8 ns after p1 falls. CLK rises on every whole us.
vp1 p1 0 pulse(0 {vdd} 12.5n 1n 1n 491n 1u)
vp1b p1b 0 pulse({vdd} 0 12.5n 1n 1n 491n 1u)
vp1e p1e 0 pulse(0 {vdd} 12.5n 1n 1n 488n 1u)
vp2 p2 0 pulse(0 {vdd} 512.5n 1n 1n 491n 1u)
vp2b p2b 0 pulse({vdd} 0 512.5n 1n 1n 491n 1u)
ven en 0 pwl(0 0 2u 0 2.001u {vdd} 191.2u {vdd} 191.201u 0)

* TRIM CODE
* The code moves 3 ns after CLK falls. Clocks 5 to 36 count +0 to +31 and clocks 37 to 68
* count -0 to -31; then 0 over clocks 69 to 109, +31 over 110 to 149 and -31 over 150 to 189.
vcnt0 cnt0 0 pulse(0 {vdd} 6.5025u 1n 1n 0.999u 2u)
vcnt1 cnt1 0 pulse(0 {vdd} 7.5025u 1n 1n 1.999u 4u)
vcnt2 cnt2 0 pulse(0 {vdd} 9.5025u 1n 1n 3.999u 8u)
vcnt3 cnt3 0 pulse(0 {vdd} 13.5025u 1n 1n 7.999u 16u)
vcnt4 cnt4 0 pulse(0 {vdd} 21.5025u 1n 1n 15.999u 32u)
vcount count 0 pwl(0 0 5.5u 0 5.501u {vdd} 69.5025u {vdd} 69.5035u 0)
vfull full 0 pwl(0 0 110.5025u 0 110.5035u {vdd} 190.5025u {vdd} 190.5035u 0)
vsign sign 0 pwl(0 0 37.5025u 0 37.5035u {vdd} 69.5025u {vdd} 69.5035u 0
+ 150.5025u 0 150.5035u {vdd} 190.5025u {vdd} 190.5035u 0)
btrim0 trim0 0 v = max(v(cnt0)*v(count)/{vdd}, v(full))
btrim1 trim1 0 v = max(v(cnt1)*v(count)/{vdd}, v(full))
btrim2 trim2 0 v = max(v(cnt2)*v(count)/{vdd}, v(full))
btrim3 trim3 0 v = max(v(cnt3)*v(count)/{vdd}, v(full))
btrim4 trim4 0 v = max(v(cnt4)*v(count)/{vdd}, v(full))
btrim5 trim5 0 v = v(sign)

* SENSE INPUT
* V1 and V2 differential in mV, moved in p1. Over the trim count the sense is -7.25 mV, then
* +7.25 mV, both with a V2 part. Each fixed code then sees a V1 ramp of 0.15 mV a clock
* across its expected trip point.
vd1 d1 0 pwl(0 -6.25 37.1u -6.25 37.101u 6.25 69.1u 6.25 69.101u -3.13485 110.1u 3.015
+ 110.101u -18.63485 150.1u -12.635 150.101u 12.36515 190.1u 18.365)
vd2 d2 0 pwl(0 -6 37.1u -6 37.101u 6 69.1u 6 69.101u 0)
bsense sense 0 v = v(d1) + v(d2)/6
bs1p s1p 0 v = 0.55 + 0.5e-3*v(d1)
bs1n s1n 0 v = 0.55 - 0.5e-3*v(d1)
bs2p s2p 0 v = 0.55 + 0.5e-3*v(d2)
bs2n s2n 0 v = 0.55 - 0.5e-3*v(d2)
r1p s1p v1p 1k                                           ; closed-loop output of the OTAs
r1n s1n v1n 1k
r2p s2p v2p 1k
r2n s2n v2n 1k

xdut v1p v1n v2p v2n vref vddc 0 ib en p1 p1e p1b p2 p2b p2b dec decb
+ trim0 trim1 trim2 trim3 trim4 trim5 comparator
cdec dec 0 5f                                            ; relay register and counter input
cdecb decb 0 5f

.include benches/steplimit.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dec) v(sense) i(vddc) i(vrefsrc) v(vref) v(xdut.tap0) v(xdut.tap4)
tran 1n 196u 0 50n uic
wrdata waves v(sense) v(dec)
rusage tranTime tranpoints traniter

* TAPS AND CURRENTS
meas tran vref_on avg v(vref) from=100u to=108u
meas tran vtap0 avg v(xdut.tap0) from=100u to=108u
meas tran vtap4 avg v(xdut.tap4) from=100u to=108u
meas tran icomp avg i(vddc) from=100u to=108u
meas tran iref avg i(vrefsrc) from=100u to=108u
meas tran icomp_off avg i(vddc) from=193u to=196u
meas tran iref_off avg i(vrefsrc) from=193u to=196u
let tap_step_mv = (vref_on - vtap0)*1e3
let tap_top_mv = (vref_on - vtap4)*1e3
let idd_ua = -icomp*1e6
let iref_ua = -iref*1e6
let idis_na = -(icomp_off + iref_off)*1e9
print tap_step_mv tap_top_mv idd_ua iref_ua idis_na
.endc
.end
