* ---------------------------------------------------------------------------
* psrr.sp: differential supply rejection, 100 kHz to 100 MHz
* ---------------------------------------------------------------------------
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* EN sits at the dc supply and iref is fixed by temperature, so that only
* vcc carries the ripple.
Ven     enx    0      {vdd}
.option method=gear reltol=1e-4

.control
set num_threads=1

* operating point, ALC loop settled
op
let vos = 1000*(v(outp)-v(outn))
echo "op_vdiff_mv = $&vos"

* 1 V of ac on vcc; benches/psrr_post.py reads psrr.txt
alter @vcc[acmag]=1
ac dec 40 100k 100meg
let vd = v(outp)-v(outn)
let vs = v(vcc)
let vi = v(in)
wrdata psrr.txt vd vs vi
.endc
.end
