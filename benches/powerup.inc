* SUPPLIES AND REFERENCE
* Supply and reference ramp from zero in 1 us (tran ... uic), with PD high
vdd vdd 0 pwl(0 0 1u {vdd})
vrefsrc vrefs 0 pwl(0 0 1u 0.55)
rref vrefs vref 1k

.include benches/steplimit.inc
