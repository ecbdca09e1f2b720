* scratch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
vd d 0 {vdd}
vg g 0 1
xn d g 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
vdp dp 0 0
vgp gp 0 1
xp dp gp s s sg13_hv_pmos w=10u l=1u ng=1 m=1
vs s 0 3.3
.control
set num_threads=1
* nmos: find vgs for 20uA at w=10 l=1 ; and for 2uA in w=20u l=10u (via scaling)
dc vg 0.3 1.6 0.005
let idn = -i(vd)
meas dc vgs20 when idn=20u
echo "vgs_n_unit20u = $&vgs20"
meas dc vgs2 when idn=1u
echo "vgs_n_unit1u = $&vgs2"
meas dc vgs02 when idn=0.1u
echo "vgs_n_unit0p1u = $&vgs02"
dc vgp 3.3 1 -0.005
let idp = abs(i(vdp))
let vsup = v(s)
meas dc vgp20 when idp=20u
let vsgp20 = vsup[0] - vgp20
echo "vsg_p_unit20u = $&vsgp20"
meas dc vgp02 when idp=0.1u
let vsgp02 = vsup[0] - vgp02
echo "vsg_p_unit0p1u = $&vsgp02"
meas dc vgp2 when idp=2u
let vsgp2 = vsup[0] - vgp2
echo "vsg_p_unit2u = $&vsgp2"
.endc
.end
