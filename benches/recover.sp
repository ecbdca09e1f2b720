* ---------------------------------------------------------------------------
* recover.sp: recovery from a 4 us overload
* ---------------------------------------------------------------------------
.param iamb=100u
.include channel/gerca.spice
.include benches/fixture.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* EN at 1 us; the loop settles for 24 us, longer than the settle bench's 20 us
Ven     enx    0      PULSE(0 {vdd} 1u 10n 10n 1 2)

* overload at 25 us: 0-400 uA at 25 MHz, 1 ns edges, 200 periods
Iov     0      pd     PULSE(0 400u 25u 1n 1n 9n 20n 200)
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(xdut.vctl)
tran 2n 69u 0 5n

* recovery read by benches/recover_post.py
let vdiff = v(outp)-v(outn)
wrdata recover.txt vdiff v(xdut.vctl)
.endc
.end
