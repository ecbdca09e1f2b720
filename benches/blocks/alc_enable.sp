* ---------------------------------------------------------------------------
* alc_enable.sp: ALC enable, preset release, gain K, supply current
* ---------------------------------------------------------------------------
.option method=gear reltol=1e-4

* supply and EN through 1 kohm
Vvcc vcc 0 {vdd}
Ven enx 0 PWL(0 0 1u 0 1.01u {vdd})
Ren enx en 1k
* nb_ota: a diode-connected unit fed with 20 uA x T/300.15 K, gated with EN
Vvb vb 0 {vdd}
Venr enr 0 PWL(0 0 1u 0 1.5u 1)
Bnb vb nbo I = 20u*(temper+273.15)/300.15*v(enr)
XMb nbo nbo 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
* vped: 0 while EN is low, 0.8 V once the mirrors run, through about the
* replica's impedance
Vpd pd 0 PWL(0 0 1u 0 2u 0.8)
Rpd pd vped 2k
* inputs: common mode 0 -> vcc - 1.2 V, differential step at 9 us
Vcm cm 0 PWL(0 0 1u 0 2u {vdd-1.2})
Vdm dm 0 PWL(0 0 9u 0 9.01u 0.02)
Bsp senp 0 V = v(cm) + 0.5*v(dm)
Bsn senn 0 V = v(cm) - 0.5*v(dm)
* load: ALC sink gate (0.1 pF) plus wire
Cl vctl 0 0.15p
X1 vcc 0 senp senn vctl en nbo vped alc

.control
set num_threads=1
save v(vctl) v(en) v(x1.hold) v(vped) v(vcc) i(Vvcc)
tran 5n 13u
let vh = v(vcc)[0]/2
meas tran ten when v(en)=vh rise=1
meas tran trel when v(x1.hold)=vh fall=1
let trel_us = (trel - ten)*1e6
echo "t_release_us = $&trel_us"
* kick: vctl 0.5 us after release against just before it; and the peak
let t0 = trel - 50n
let t1 = trel + 500n
let t2 = trel + 2u
meas tran v0 find v(vctl) at=t0
meas tran v1 find v(vctl) at=t1
meas tran vmax max v(vctl) from=trel to=t2
meas tran vmin min v(vctl) from=trel to=t2
meas tran vp0 find v(vped) at=t0
let kick = 1000*(v1 - v0)
let kpk = 1000*max(abs(vmax - v0), abs(vmin - v0))
let vpre = 1000*(v0 - vp0)
echo "kick_mv = $&kick"
echo "kick_peak_mv = $&kpk"
echo "vctl_minus_vped_preset_mv = $&vpre"
* K: slope of vctl per volt of input, from the +20 mV step
meas tran va find v(vctl) at=7u
meas tran vb find v(vctl) at=8.8u
meas tran vc find v(vctl) at=9.5u
meas tran vdd2 find v(vctl) at=11.5u
let s0 = (vb - va)/1.8u
let s1 = (vdd2 - vc)/2u
let k = (s1 - s0)/0.02
echo "k_per_s = $&k"
let drift = s0/1e6*1000
echo "drift_zero_input_mv_per_us = $&drift"
let vos = -1000*s0/k
echo "vos_sys_mv = $&vos"
meas tran iav avg i(Vvcc) from=7u to=8.8u
let ima = -1000*iav
echo "i_vcc_ma = $&ima"
.endc
.end
