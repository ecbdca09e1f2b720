* GERCA ac: differential transimpedance with the 4 nF photodiode
* Figures: zt_dbohm (at 1 MHz), bw_mhz (-3 dB), peaking_db (largest rise
* above the 1 MHz value over the whole sweep, which starts at 1 kHz, below a
* tenth of the ALC's unity frequency, design review R3). Enabled, ALC loop
* closed and settled in the operating point, ambient {iamb}.
.param iamb=0
.include channel/gerca.spice
.include benches/fixture.spice
Ven enx 0 {vdd}
Isig 0 pd dc 0 ac 1
.option method=gear reltol=1e-4
.control
set num_threads=1
op
let vos = 1000*(v(outp)-v(outn))
echo "op_vdiff_mv = $&vos"
ac dec 40 1k 2G
let zt = v(outp)-v(outn)
wrdata ac_zt.txt zt
.endc
.end
