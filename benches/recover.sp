* GERCA recover: recovery from an overload, for the datasheet (no row)
* EN rises at 1 us with 100 uA of ambient on; the loop settles for 24 us,
* longer than the settle bench's 20 us. At 25 us a 4 us overload, 400 uA
* peak-to-peak, is added: 200 periods of 0 / 400 uA at 25 MHz (the ook
* bench's 50 Mb/s as alternating bits, 1 ns edges), so the photocurrent
* swings from 100 to 500 uA. benches/recover_post.py prints recovery_us, the
* time from the end of the overload (29 us) until outp - outn is back, and
* stays, within 20 mV of its settled value (the mean over 21-25 us).
.param iamb=100u
.include channel/gerca.spice
.include benches/fixture.spice
Ven enx 0 PULSE(0 {vdd} 1u 10n 10n 1 2)
* 0-400 uA square wave: 1 ns rise, 9 ns high, 1 ns fall, 20 ns period, 200 periods
Iov 0 pd PULSE(0 400u 25u 1n 1n 9n 20n 200)
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(xdut.vctl)
tran 2n 69u 0 5n
let vdiff = v(outp)-v(outn)
wrdata recover.txt vdiff v(xdut.vctl)
.endc
.end
