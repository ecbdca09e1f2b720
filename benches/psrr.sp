* GERCA psrr: differential supply rejection, for the datasheet (no row)
* Enabled, ALC loop closed and settled in the operating point, photodiode
* present, no signal and no ambient current; 1 V of ac on vcc. The data is
* |outp - outn| per volt of vcc from 100 kHz to 100 MHz (psrr.txt);
* benches/psrr_post.py prints it in dB at 1 and 30 MHz, and v(in) per
* volt of vcc at 1 MHz, which the 4 nF turns into a current. The enable and the
* reference are not rippled: EN is held at the dc supply, and iref is a
* current fixed by temperature alone.
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice
Ven enx 0 {vdd}
.option method=gear reltol=1e-4
.control
set num_threads=1
op
let vos = 1000*(v(outp)-v(outn))
echo "op_vdiff_mv = $&vos"
alter @vcc[acmag]=1
ac dec 40 100k 100meg
let vd = v(outp)-v(outn)
let vs = v(vcc)
let vi = v(in)
wrdata psrr.txt vd vs vi
.endc
.end
