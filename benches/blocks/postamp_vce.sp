* ---------------------------------------------------------------------------
* postamp_vce.sp: post-amplifier HBT VCE through input steps
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4
.param vrail={vdd-1.1}

Vvcca vcca 0 dc {vdd-0.05}
Vam vcca vcca_pa dc 0
Vrail rail 0 dc {vrail}

* PTAT reference: 1 V over 12.5 kohm x 300.15 K/T = 80 uA x T/300.15 K
Vx px 0 dc 1
Rx px ps r={12.5k*300.15/(temper+273.15)}
Vsense ps 0 dc 0
Fnb vcca nb_pa Vsense 1
XMB nb_pa nb_pa 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=4

* replica of the core's r1 at 0.8 mA PTAT: input common mode
XR1 vcca outm_rep 0 rppd w=2e-6 l=4.5e-6 m=1 b=0
Fr1 outm_rep 0 Vsense 10
Ecm cm 0 outm_rep 0 1
* inn (outd) holds its DC level; inp (outm) steps by +/-0.15 V (ambient steps)
* then by +/-0.4 V (pair fully switched both ways), 1 ns edges. Stepping one
* side is the harder case: with inp below inn the off side's emitter hangs
* from inn at its DC level (Ic1 r1 + Vbe + tail x RE on the off transistor).
Vinp inp cm dc 0 pwl(0 0 20n 0 21n 0.15 60n 0.15 61n 0 100n 0 101n -0.15
+ 140n -0.15 141n 0 180n 0 181n 0.4 220n 0.4 221n 0 260n 0 261n -0.4 300n -0.4 301n 0 340n 0)
Vinn inn cm dc 0

xpa vcca_pa 0 inp inn outp outn nb_pa postamp

* next-stage input replica and wire/ALC loads
XQLP rail outp el 0 npn13G2 Nx=2
XQLN rail outn el 0 npn13G2 Nx=2
Il el 0 dc 100u
Cwp outp 0 100f
Cwn outn 0 100f
Calcp outp 0 20f
Calcn outn 0 20f

.control
set num_threads=1
save vcca outp outn xpa.cn xpa.cp xpa.ea xpa.eb xpa.efcn xpa.efcp inp inn
tran 0.05n 340n
let vd = v(vcca)
let vce_qa = v(xpa.cn) - v(xpa.ea)
let vce_qb = v(xpa.cp) - v(xpa.eb)
let vce_qen = v(xpa.efcn) - v(outn)
let vce_qep = v(xpa.efcp) - v(outp)
let vmax = vce_qa
let vmin = vce_qa
let vmax = vmax*(vmax ge vce_qb) + vce_qb*(vmax lt vce_qb)
let vmin = vmin*(vmin le vce_qb) + vce_qb*(vmin gt vce_qb)
let vmax = vmax*(vmax ge vce_qen) + vce_qen*(vmax lt vce_qen)
let vmin = vmin*(vmin le vce_qen) + vce_qen*(vmin gt vce_qen)
let vmax = vmax*(vmax ge vce_qep) + vce_qep*(vmax lt vce_qep)
let vmin = vmin*(vmin le vce_qep) + vce_qep*(vmin gt vce_qep)
let vpair = vce_qa*(vce_qa ge vce_qb) + vce_qb*(vce_qa lt vce_qb)
let vef = vce_qen*(vce_qen ge vce_qep) + vce_qep*(vce_qen lt vce_qep)
meas tran vce_dc_max_v max vmax from=0 to=19n
meas tran vce_dc_min_v min vmin from=0 to=19n
meas tran vce_step_max_v max vmax from=19n to=180n
meas tran vce_step_min_v min vmin from=19n to=180n
meas tran vce_full_max_v max vmax from=180n to=340n
meas tran vce_full_min_v min vmin from=180n to=340n
meas tran vce_pair_max_v max vpair from=0 to=340n
meas tran vce_ef_max_v max vef from=0 to=340n
let vod = v(outp) - v(outn)
meas tran vod_step_p_v find vod at=55n
meas tran vod_step_n_v find vod at=135n
let vce_max_v = vecmax(vmax)
let vce_min_v = vecmin(vmin)
let vd0 = vd[0]
echo "vcca_v = $&vd0"
echo "vce_dc_max_v = $&vce_dc_max_v"
echo "vce_dc_min_v = $&vce_dc_min_v"
echo "vce_step_max_v = $&vce_step_max_v"
echo "vce_step_min_v = $&vce_step_min_v"
echo "vce_full_max_v = $&vce_full_max_v"
echo "vce_full_min_v = $&vce_full_min_v"
echo "vce_pair_max_v = $&vce_pair_max_v"
echo "vce_ef_max_v = $&vce_ef_max_v"
echo "vod_step_p_v = $&vod_step_p_v"
echo "vod_step_n_v = $&vod_step_n_v"
echo "vce_max_v = $&vce_max_v"
echo "vce_min_v = $&vce_min_v"
.endc
.end
