* ---------------------------------------------------------------------------
* alc_acquire.sp: ALC acquisition with ambient present before enable
* ---------------------------------------------------------------------------
* The outputs already differ by vdm (200 uA of ambient) as their common
* mode comes up; the preset must still hold vctl at vped, with no wind-up.
* The inputs stay fixed: the ALC loop is open.
.option method=gear reltol=1e-4
.param vdm=0.5

* supply and EN through 1 kohm
Vvcc vcc 0 {vdd}
Ven enx 0 PWL(0 0 1u 0 1.01u {vdd})
Ren enx en 1k

* nb_ota gated with EN
Vvb vb 0 {vdd}
Venr enr 0 PWL(0 0 1u 0 1.5u 1)
Bnb vb nbo I = 20u*(temper+273.15)/300.15*v(enr)
XMb nbo nbo 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1

* vped
Vpd pd 0 PWL(0 0 1u 0 2u 0.8)
Rpd pd vped 2k

* inputs: common mode ramp, vdm apart
Vcm cm 0 PWL(0 0 1u 0 2u {vdd-1.2})
Vdm dm 0 PWL(0 0 1u 0 2u {vdm})
Bsp senp 0 V = v(cm) + 0.5*v(dm)
Bsn senn 0 V = v(cm) - 0.5*v(dm)

* sink gate and wire
Cl vctl 0 0.15p
X1 vcc 0 senp senn vctl en nbo vped alc
.control
set num_threads=1
save v(vctl) v(en) v(x1.hold) v(vped) v(vcc) v(dm)
tran 5n 8u
let vh = v(vcc)[0]/2
meas tran ten when v(en)=vh rise=1
meas tran trel when v(x1.hold)=vh fall=1
let trel_us = (trel - ten)*1e6
echo "t_release_us = $&trel_us"
let t0 = trel - 50n
meas tran v0 find v(vctl) at=t0
meas tran vp0 find v(vped) at=t0
let vpre = 1000*(v0 - vp0)
echo "vctl_minus_vped_preset_mv = $&vpre"
* large-signal rate over the first 0.3 V of the ramp (the sink's range)
let v1 = v0 + 0.05
let v2 = v0 + 0.35
meas tran ta when v(vctl)=v1 rise=1
meas tran tb when v(vctl)=v2 rise=1
let rate = 0.3/(tb - ta)/1e6
echo "ramp_v_per_us = $&rate"
meas tran vdmv find v(dm) at=t0
let keff = rate*1e6/vdmv
echo "k_large_per_s = $&keff"
.endc
.end
