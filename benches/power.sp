* ---------------------------------------------------------------------------
* power.sp: supply power of the IP, enabled, no light
* ---------------------------------------------------------------------------
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
Ven     enx    0      PULSE(0 {vdd} 0.2u 10n 10n 1 2)
.option method=gear reltol=1e-4

.control
set num_threads=1
save i(Vcc) v(vcc)
tran 5n 16u

* mean over 14-16 us; Vcc feeds the IP alone
let p = -i(Vcc)*v(vcc)
meas tran pavg avg p from=14u to=16u
let p_mw = 1000*pavg
echo "p_mw = $&p_mw"
.endc
.end
