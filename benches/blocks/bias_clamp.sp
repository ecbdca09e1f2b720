* ---------------------------------------------------------------------------
* bias_clamp.sp: in holder's floor clamp while holding
* ---------------------------------------------------------------------------
.option method=gear reltol=1e-4

* supply, reference and EN
Vvcc vcc 0 {vdd}
Bref vcc iref i=10u*(temper+273.15)/300.15
Ven ens 0 {vdd}
Ren ens en 1k
Xb vcc 0 iref en in vcca vb3m vb3d vb4 nb_in nb_pa nb_ota vped enq bias

* vcca held low, as during its ramp
Vvca vcca 0 1.0

* far sinks, drains at 0.8 V
Vdin din 0 0.8
XSIN din nb_in 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=80
Vdpa dpa 0 0.8
XSPA dpa nb_pa 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=60
Vdot dot 0 0.8
XSOT dot nb_ota 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=4

* in, swept in DC
Vin in 0 0.8

* Q2's enabled Vbe: 1 mA into two diode-connected Nx=10
Iq2 vcc q2 1m
XQ2A q2 q2 0 0 npn13G2 Nx=10
XQ2B q2 q2 0 0 npn13G2 Nx=10

* Q1's sink at in (40 units), for its current
Vds ds 0 0.8
XSQ1 ds nb_in 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=40
.control
set num_threads=1
op
let vbe_q2_v = v(q2)
let i_sink_ma = -1e3*i(vds)
echo "vbe_q2_v = $&vbe_q2_v"
echo "i_sink_ma = $&i_sink_ma"
set vq = $&vbe_q2_v
set isk = $&i_sink_ma
dc vin 0.5 1.0 2m
let ih = 1e3*i(vin)
meas dc v_on_v when ih=0.1 fall=1
meas dc v_half_v when ih=0.3 fall=1
meas dc v_full_v when ih=0.5 fall=1
meas dc i_limit_ma find ih at=0.55
meas dc ih_at_q2 find ih at=$vq
let floor_on_mv = 1e3*($vq - v_on_v)
let floor_full_mv = 1e3*($vq - v_full_v)
echo "floor_on_mv = $&floor_on_mv"
echo "floor_full_mv = $&floor_full_mv"
let i_hold_at_q2_ma = ih_at_q2
echo "i_hold_at_q2_ma = $&i_hold_at_q2_ma"
echo "i_limit_ma = $&i_limit_ma"
let limit_pct = 100*i_limit_ma/$isk
echo "limit_pct = $&limit_pct"
.endc
.end
