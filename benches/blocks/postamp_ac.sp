* ---------------------------------------------------------------------------
* postamp_ac.sp: post-amplifier gain and bandwidth into its load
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
Vinp inp cm dc 0 ac 1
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
op
let vd = v(vcca)
let i_vcca_ma = i(Vam)*1e3
let i_nb_ua = i(Vsense)*1e6
let vcm_in_drop_v = vd - v(cm)
let vcm_out_v = (v(outp) + v(outn))/2
let vout_off_mv = (v(outp) - v(outn))*1e3
let drop_v = v(xpa.vl) - v(xpa.cp)
let rcm_drop_v = vd - v(xpa.vl)
let temp_c = i_nb_ua/80*300.15 - 273.15
let vce_qa = v(xpa.cn) - v(xpa.ea)
let vce_qb = v(xpa.cp) - v(xpa.eb)
let vce_qen = v(xpa.efcn) - v(outn)
let vce_qep = v(xpa.efcp) - v(outp)
let vce_pair_v = vce_qa
let vce_ef_v = vce_qep
let vce_max_v = vecmax(vce_qa)
if vce_qb > vce_max_v
 let vce_max_v = vce_qb
end
if vce_qen > vce_max_v
 let vce_max_v = vce_qen
end
if vce_qep > vce_max_v
 let vce_max_v = vce_qep
end
let vce_min_v = vecmin(vce_qa)
if vce_qb < vce_min_v
 let vce_min_v = vce_qb
end
if vce_qen < vce_min_v
 let vce_min_v = vce_qen
end
if vce_qep < vce_min_v
 let vce_min_v = vce_qep
end
let vce_load_v = v(rail) - v(el)
echo "vcca_v = $&vd"
echo "temp_c = $&temp_c"
echo "i_vcca_ma = $&i_vcca_ma"
echo "i_nb_ua = $&i_nb_ua"
echo "vcm_in_drop_v = $&vcm_in_drop_v"
echo "vcm_out_v = $&vcm_out_v"
echo "vout_off_mv = $&vout_off_mv"
echo "drop_v = $&drop_v"
echo "rcm_drop_v = $&rcm_drop_v"
echo "vce_pair_v = $&vce_pair_v"
echo "vce_ef_v = $&vce_ef_v"
echo "vce_max_v = $&vce_max_v"
echo "vce_min_v = $&vce_min_v"
echo "vce_load_v = $&vce_load_v"
ac dec 40 1e5 1e11
let g = (v(outp) - v(outn))/v(inp)
let gm = mag(g)
meas ac g1m find gm at=1e6
let gr = real(g)
meas ac g1r find gr at=1e6
let glim = g1m/sqrt(2)
meas ac f3 when gm=glim fall=1
let gain_diff = g1r
let bw_mhz = f3/1e6
let gpk = vecmax(gm)
let peaking_db = 20*log10(gpk/g1m)
echo "gain_diff = $&gain_diff"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
