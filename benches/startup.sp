startup of the bias block from a supply ramp and from a power-down release

* RAMP CASE
vdda vdda 0 pwl(0 0 1u {vdd})
vpda pda 0 0
xba vdda 0 pda ia1 ia2 ia3 oka bias
vma1 vdda la1 0
xla1 ia1 ia1 la1 la1 sg13_lv_pmos w=4u l=1u
xla2 ia2 ia2 vdda vdda sg13_lv_pmos w=4u l=1u
xla3 ia3 ia3 vdda vdda sg13_lv_pmos w=4u l=1u

* POWER-DOWN RELEASE CASE
vddb vddb 0 {vdd}
vpdb pdb 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
xbb vddb 0 pdb ib1 ib2 ib3 okb bias
vmb1 vddb lb1 0
xlb1 ib1 ib1 lb1 lb1 sg13_lv_pmos w=4u l=1u
xlb2 ib2 ib2 vddb vddb sg13_lv_pmos w=4u l=1u
xlb3 ib3 ib3 vddb vddb sg13_lv_pmos w=4u l=1u

.control
set num_threads=1
save i(vma1) i(vmb1) i(vddb) v(oka) v(okb) v(vddb)
tran 2n 45u 0 10n

* SETTLING TO 5 PERCENT
let ia = i(vma1)
let ib = i(vmb1)
let npt = length(time)
let iafin = ia[npt-1]
let ibfin = ib[npt-1]
let bada = abs(ia - iafin) gt 0.05*abs(iafin)
let badb = abs(ib - ibfin) gt 0.05*abs(ibfin)
let tramp = vecmax(bada*time)
let tpd = vecmax(badb*time) - 5u

* BIASOK RISE
let vmid = 0.5*v(vddb)[npt-1]
let okahi = v(oka) gt vmid
let okbhi = v(okb) gt vmid
let toka = vecmin(time + (1 - okahi))
let tokb = vecmin(time + (1 - okbhi)) - 5u

* POWER-DOWN CURRENT
let ipdb = vecmax(-i(vddb)*(time gt 4u)*(time lt 4.9u))

* REPORT
if (iafin gt 0.2u) & (ibfin gt 0.2u)
  let t_us = 1e6*max(tramp, tpd)
  let t_ramp_us = 1e6*tramp
  let t_pd_us = 1e6*tpd
  let ibias_ua = 1e6*ibfin
  echo "t_us = $&t_us"
  echo "t_ramp_us = $&t_ramp_us"
  echo "t_pd_us = $&t_pd_us"
  echo "ibias_ua = $&ibias_ua"
  if (toka lt 1) & (tokb lt 1)
    let t_ok_us = 1e6*max(toka, tokb)
    let ok_margin_us = 1e6*min(toka - tramp, tokb - tpd)
    echo "t_ok_us = $&t_ok_us"
    echo "ok_margin_us = $&ok_margin_us"
  end
else
  * A bias that has not started by the end of the record is given the record's length.
  let t_us = 1e6*time[npt-1]
  echo "t_us = $&t_us"
end
let ipd_na = 1e9*ipdb
echo "ipd_na = $&ipd_na"
.endc
.end
