* SUPPLIES AND REFERENCE
* Constant from the start. The record begins at an operating point solved with PD high, where
* every current is off and the reset holds, so it never crosses the supply ramp.
vdd vdd 0 {vdd}
vrefsrc vrefs 0 0.55
rref vrefs vref 1k

.include benches/steplimit.inc
