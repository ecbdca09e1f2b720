* ---------------------------------------------------------------------------
* alc_loop.sp: ALC output range, local loop margin and K
* ---------------------------------------------------------------------------
* Close the OTA around itself through an ideal level shift, so that vctl
* follows vset over its whole range while the inputs stay at the outputs'
* common mode: senp = vcm, senn = vcm + v(fbn) - vset.
.option method=gear reltol=1e-4

Vvcc vcc 0 {vdd}
* nb_ota: a diode-connected unit fed with 20 uA x T/300.15 K from its own rail
Vvb vb 0 {vdd}
Bnb vb nbo I = 20u*(temper+273.15)/300.15
XMb nbo nbo 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
* EN high through 1 kohm; vped at its running level
Ven enx 0 {vdd}
Ren enx en 1k
Vped vped 0 0.8
* inputs: common mode one Vbe-ish below the rail, as the post-amp's EFs set it
Vcm cm 0 {vdd-1.2}
Vset vset 0 1.2
Bsp senp 0 V = v(cm)
Bsn senn 0 V = v(cm) + v(fbn) - v(vset)
* Rb closes the loop in DC, Cb injects in AC: A = -v(vctl)/v(fbn).
Rb vctl fbn 1e9
Cb fbn inj 1
Vinj inj 0 0 ac 1
* load: ALC sink gate (0.1 pF) plus wire
Cl vctl 0 0.15p
X1 vcc 0 senp senn vctl en nbo vped alc
.control
set num_threads=1
save v(vctl) v(fbn) v(vset) v(vcc) i(Vvcc)
op
let cmhi = v(vcc) - 1.0
set cmhiv = "$&cmhi"
let vos_sys = 1000*(v(vset) - v(vctl))
echo "vos_sys_mv = $&vos_sys"
let ivcc = -1000*i(Vvcc)
echo "i_vcc_op_ma = $&ivcc"
* output range: where the OTA's DC gain (1 over the slope of the input error
* against vctl) stays above 1000; the error itself is printed at the ends
dc Vset 0 3.6 0.005
let err = v(vctl) - v(vset)
let g = abs(deriv(err))
meas dc vlo when g=1e-3 fall=1
meas dc vhi when g=1e-3 rise=1 from=1.2
echo "vctl_lo_v = $&vlo"
echo "vctl_hi_v = $&vhi"
* local loop (unity-gain buffer through the level shift) and K = |A| w
ac dec 20 1 1g
let a = -v(vctl)/v(fbn)
let ma = mag(a)
let ph = 180*cph(a)/pi
meas ac fu when ma=1 fall=1
meas ac phu find ph at=fu
let pm = 180 + phu
let fuk = fu/1000
echo "fu_local_khz = $&fuk"
echo "pm_local_deg = $&pm"
meas ac f135 when ph=-135 fall=1
let fnd = f135/1e6
echo "f_nondominant_mhz = $&fnd"
meas ac m1k find ma at=1000
let kac = m1k*2*pi*1000
echo "k_ac_per_s = $&kac"
* K at the common-mode extremes: 1.2 V (margin under 1.55 V), 1.5 V and vcc - 1.0 V
alter Vcm dc = 1.2
ac dec 20 1 1g
let a = -v(vctl)/v(fbn)
let ma = mag(a)
meas ac m1k find ma at=1000
let kac = m1k*2*pi*1000
echo "k_ac_cm1p2_per_s = $&kac"
alter Vcm dc = 1.5
ac dec 20 1 1g
let a = -v(vctl)/v(fbn)
let ma = mag(a)
meas ac m1k find ma at=1000
let kac = m1k*2*pi*1000
echo "k_ac_cm1p5_per_s = $&kac"
alter Vcm dc = $cmhiv
ac dec 20 1 1g
let a = -v(vctl)/v(fbn)
let ma = mag(a)
meas ac m1k find ma at=1000
let kac = m1k*2*pi*1000
echo "k_ac_cmhi_per_s = $&kac"
.endc
.end
