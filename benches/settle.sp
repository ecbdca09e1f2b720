* GERCA settle: the differential output 20 us after enable
* EN rises at 1 us (10 ns edge, 1 kohm) with ambient {iamb} already on;
* error_mv is |vdiff(EN + 20 us) - settled|, the settled value being the
* mean over EN + 35 us to EN + 40 us (benches/settle_post.py).
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice
Ven enx 0 PULSE(0 {vdd} 1u 10n 10n 1 2)
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(xdut.vctl) v(xdut.vcca)
tran 5n 41.2u
let vdiff = v(outp)-v(outn)
wrdata settle.txt vdiff v(xdut.vctl)
.endc
.end
