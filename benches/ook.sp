* GERCA ook: 50 Mb/s on-off keying through the whole channel
* EN rises at 0.5 us with the ambient (100 uA) and the burst's mean (9.2 uA)
* on; the PRBS15 burst (benches/ook_stimulus.spice, 1,600 bits holding the
* runs of 15 ones and 14 zeros) starts 20 us later, after over 5 ALC time
* constants (design review R4), and every one of its bits is scored
* (benches/ook_post.py): eye_pct, the vertical opening at the eye centre as
* a share of the settled swing, and errors at threshold zero. The tran
* stops at 52.6 us, past the stimulus's T_STOP.
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice
.include benches/ook_stimulus.spice
Ven enx 0 PULSE(0 {vdd} 0.5u 10n 10n 1 2)
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn)
tran 0.2n 52.6u 0 0.5n
let vdiff = v(outp)-v(outn)
wrdata ook.txt vdiff
.endc
.end
