* alc_loop at tt, 3.3 V, 27 C (tools/runblock)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp 27
.param vdd=3.3
.include /work/main/build/alc.spice
.include /work/main/build/bias.spice
.include /work/main/build/core.spice
.include /work/main/build/postamp.spice
* The OTA is closed around itself through an ideal level shift, so that vctl
* follows vset over its whole range while the inputs stay at the outputs'
* common mode: senp = vcm, senn = vcm + v(fbn) - vset. In AC the loop is
* broken at fbn (L closes it in DC, C injects in AC): A = -v(vctl)/v(fbn).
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
Lb vctl fbn 1e9
Cb fbn inj 1
Vinj inj 0 0 ac 1
* load: ALC sink gate (0.1 pF) plus wire
Cl vctl 0 0.15p
X1 vcc 0 senp senn vctl en nbo vped alc
.control
set num_threads=1
save v(vctl) v(fbn) v(vset) v(vcc) i(Vvcc)
op
let vd = v(vcc)
let vos_sys = 1000*(v(vset) - v(vctl))
echo "vos_sys_mv = $&vos_sys"
let ivcc = -1000*i(Vvcc)
echo "i_vcc_op_ma = $&ivcc"
* output range: where the input error moves by 5 mV from its value at 1.2 V
dc Vset 0 3 0.005
let err = v(vctl) - v(vset)
let imid = 240
let dev = err - err[imid]
print v(vset)[0] v(vctl)[0] dev[0] dev[100] dev[200] dev[400] dev[500] dev[600] v(vctl)[600]
meas dc vlo_set when dev=0.005 fall=1
meas dc vhi_set when dev=-0.005 fall=1
echo "vctl_lo_v = $&vlo_set"
echo "vctl_hi_v = $&vhi_set"
.endc
.end
