* ---------------------------------------------------------------------------
* ook.sp: 50 Mb/s on-off keying through the whole channel
* ---------------------------------------------------------------------------
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* EN at 0.5 us; ambient and the burst's mean come on with it
.include benches/ook_stimulus.spice
Ven     enx    0      PULSE(0 {vdd} 0.5u 10n 10n 1 2)
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn)

* Run past the stimulus's T_STOP, so that benches/ook_post.py scores every
* bit of the burst.
tran 0.2n 52.6u 0 0.5n
let vdiff = v(outp)-v(outn)
wrdata ook.txt vdiff
.endc
.end
