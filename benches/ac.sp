* ---------------------------------------------------------------------------
* ac.sp: differential transimpedance with the 4 nF photodiode
* ---------------------------------------------------------------------------
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
Ven     enx    0      {vdd}
Isig    0      pd     dc 0 ac 1
.option method=gear reltol=1e-4

.control
set num_threads=1

* operating point, ALC loop settled
op
let vos = 1000*(v(outp)-v(outn))
echo "op_vdiff_mv = $&vos"

* Start at 1 kHz, below a tenth of the ALC's unity frequency, so that
* peaking is taken over the loop's whole rise.
ac dec 40 1k 2G
let zt = v(outp)-v(outn)
wrdata ac_zt.txt zt
.endc
.end
