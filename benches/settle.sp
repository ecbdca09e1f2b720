* ---------------------------------------------------------------------------
* settle.sp: differential output 20 us after enable
* ---------------------------------------------------------------------------
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* EN at 1 us, 10 ns edge, ambient already on
Ven     enx    0      PULSE(0 {vdd} 1u 10n 10n 1 2)
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(xdut.vctl) v(xdut.vcca)

* Run to EN + 40 us: benches/settle_post.py takes the settled value from
* the last 5 us.
tran 5n 41.2u
let vdiff = v(outp)-v(outn)
wrdata settle.txt vdiff v(xdut.vctl)
.endc
.end
