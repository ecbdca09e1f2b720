* ---------------------------------------------------------------------------
* rppd_units.sp: drawn rppd units against single resistors
* ---------------------------------------------------------------------------
* The difference must stay within 1 %.
* 1 mA into each form
Ia 0 a 1m
Ib 0 b 1m
Ic 0 c 1m
Id 0 d 1m

* schematic resistors and drawn units
XR1s a 0 0 rppd w=4e-6 l=9.44e-6 m=1 b=0
XR1u b 0 0 rppd w=2e-6 l=9.44e-6 m=2 b=0
XR2s c 0 0 rppd w=1e-6 l=5.7e-6 m=1 b=0
* Lengthen the r2 unit to 5.77 um: the 6 nm width gain of the narrow
* units would otherwise lower it.
XR2u d 0 0 rppd w=0.5e-6 l=5.77e-6 m=2 b=0
.control
set num_threads=1
op
let r1s = v(a)/1m
let r1u = v(b)/1m
let r2s = v(c)/1m
let r2u = v(d)/1m
let r1_diff_pct = 100*(r1u - r1s)/r1s
let r2_diff_pct = 100*(r2u - r2s)/r2s
print r1s r1u r1_diff_pct r2s r2u r2_diff_pct
.endc
.end
