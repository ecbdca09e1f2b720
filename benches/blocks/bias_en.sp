* ---------------------------------------------------------------------------
* bias_en.sp: bias lines, header and enable sequencing
* ---------------------------------------------------------------------------
.option method=gear reltol=1e-4

* supply, reference and EN: low 2 us, high 30 us, low 10 us
Vvcc vcc 0 {vdd}
Bref vcc irefm i=10u*(temper+273.15)/300.15
Vmref irefm iref 0
Vmcc vcc vccb 0
Ven ens 0 PWL(0 0 2u 0 2.01u {vdd} 32.01u {vdd} 32.02u 0)
Ren ens en 1k
Xb vccb 0 iref en inb vccab vb3m vb3d vb4 nb_in nb_pa nb_ota vped enq bias

* vcca load: core and postamp (about 7 mA) and their decoupling
Vmca vccab vcca 0
Rl vcca 0 470
Cl vcca 0 100p

* far sinks, drains at 0.8 V
Vdin din 0 0.8
XSIN din nb_in 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=80
Vdpa dpa 0 0.8
XSPA dpa nb_pa 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=60
Vdot dot 0 0.8
XSOT dot nb_ota 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=4
Vdpe dpe 0 0.8
XSPE1 dpe vped spe1 0 sg13_hv_nmos w=20u l=1u ng=1 m=3
XRPE1 spe1 0 0 rppd w=2e-06 l=5.902e-06 m=1 b=0
XSPE2 dpe vped spe2 0 sg13_hv_nmos w=20u l=1u ng=1 m=3
XRPE2 spe2 0 0 rppd w=2e-06 l=5.902e-06 m=1 b=0

* cascode-base loads
* one Q3 base current on each side's line
Ivb3m vb3m 0 7.5u
Ivb3d vb3d 0 7.5u
Ivb4 vb4 0 15u

* in: photodiode 4 nF through 0.25 ohm, Q2's junction, Q1's sink (40 units)
Vmin inb in 0
Rpd in pd 0.25
Cpd pd 0 4n
XQ2A in in 0 0 npn13G2 Nx=10
XQ2B in in 0 0 npn13G2 Nx=10
XSQ1 in nb_in 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=40

.control
set num_threads=1
save v(vcc) v(vcca) v(in) v(nb_in) v(nb_pa) v(nb_ota) v(vped) v(vb3m) v(vb3d) v(vb4) v(en) i(vmref) i(vmcc) i(vmca) i(vmin) i(vdin) i(vdpa) i(vdot) i(vdpe)
tran 2n 42u 0 5n
let iu = 2*i(vmref)
meas tran iu_t find iu at=30u
let isin = -i(vdin)
let ispa = -i(vdpa)
let isot = -i(vdot)
let ispe = -i(vdpe)
meas tran idin find isin at=30u
meas tran idpa find ispa at=30u
meas tran idot find isot at=30u
meas tran idpe find ispe at=30u
let i_unit_in_ua = 1e6*idin/80
let i_unit_pa_ua = 1e6*idpa/60
let i_unit_ota_ua = 1e6*idot/4
let i_unit_ped_ua = 1e6*idpe/4
let i_target_ua = 1e6*iu_t
echo "i_target_ua = $&i_target_ua"
echo "i_unit_in_ua = $&i_unit_in_ua"
echo "i_unit_pa_ua = $&i_unit_pa_ua"
echo "i_unit_ota_ua = $&i_unit_ota_ua"
echo "i_unit_ped_ua = $&i_unit_ped_ua"
let ev = vector(4)
let ev[0] = abs(i_unit_in_ua/i_target_ua - 1)
let ev[1] = abs(i_unit_pa_ua/i_target_ua - 1)
let ev[2] = abs(i_unit_ota_ua/i_target_ua - 1)
let ev[3] = abs(i_unit_ped_ua/i_target_ua - 1)
let i_unit_err_pct = 100*vecmax(ev)
echo "i_unit_err_pct = $&i_unit_err_pct"
* header at steady state
meas tran vcc_s find v(vcc) at=30u
meas tran vcca_s find v(vcca) at=30u
meas tran ica_s find i(vmca) at=30u
let vhdr_drop_mv = 1000*(vcc_s - vcca_s)
let i_vcca_ma = 1000*ica_s
echo "vhdr_drop_mv = $&vhdr_drop_mv"
echo "i_vcca_ma = $&i_vcca_ma"
meas tran vb3_v find v(vb3m) at=30u
meas tran vb3d_v find v(vb3d) at=30u
meas tran vb4_v find v(vb4) at=30u
let vb3_target_v = vb4_v + 0.645*(vcca_s - vb4_v)
let vb3_md_mv = 1000*(vb3_v - vb3d_v)
echo "vb3_v = $&vb3_v"
echo "vb3_md_mv = $&vb3_md_mv"
echo "vb4_v = $&vb4_v"
echo "vb3_target_v = $&vb3_target_v"
let vblead3 = v(vb3m) - v(vcca)
let vblead4 = v(vb4) - v(vcca)
meas tran vl3 max vblead3 from=0 to=42u
meas tran vl4 max vblead4 from=0 to=42u
let vb_lead_max_v = vl3
if vl4 > vl3
  let vb_lead_max_v = vl4
end
echo "vb_lead_max_v = $&vb_lead_max_v"
* EN rising (mid-edge 2.005 us)
let v90 = 0.9*vcca_s
meas tran tv90 when v(vcca)=$&v90 rise=1 from=2u
meas tran tv01 when v(vcca)=0.1 rise=1 from=2u
meas tran tv22 when v(vcca)=2.2 rise=1 from=2u
meas tran nbin_s find v(nb_in) at=30u
let vnb90 = 0.9*nbin_s
meas tran tnb90 when v(nb_in)=$&vnb90 rise=1 from=2u
let t_vcca_90_us = 1e6*(tv90 - 2.005e-6)
let t_vcca_start_ns = 1e9*(tv01 - 2.005e-6)
let t_vcca_2v2_us = 1e6*(tv22 - 2.005e-6)
let t_lines_on_ns = 1e9*(tnb90 - 2.005e-6)
echo "t_lines_on_ns = $&t_lines_on_ns"
echo "t_vcca_start_ns = $&t_vcca_start_ns"
echo "t_vcca_2v2_us = $&t_vcca_2v2_us"
echo "t_vcca_90_us = $&t_vcca_90_us"
* EN falling (mid-edge 32.015 us)
meas tran tv1 when v(vcca)=1 fall=1 from=32u
meas tran tnb03 when v(nb_in)=0.3 fall=1 from=32u
let t_vcca_1v_ns = 1e9*(tv1 - 32.015e-6)
let t_lines_off_ns = 1e9*(tnb03 - 32.015e-6)
echo "t_vcca_1v_ns = $&t_vcca_1v_ns"
echo "t_lines_off_ns = $&t_lines_off_ns"
* in holder (its minimum current from the nb_in line's 90 % point, when Q1's
* sink is up, until vcca reaches 2.2 V)
meas tran in_dis_v find v(in) at=1.99u
meas tran in_min_v min v(in) from=2u to=$&tv22
meas tran in_max_v max v(in) from=2u to=$&tv22
echo "in_dis_v = $&in_dis_v"
echo "in_min_v = $&in_min_v"
echo "in_max_v = $&in_max_v"
let ihold = i(vmin)
meas tran ih_dis find ihold at=1.99u
meas tran ih_min min ihold from=$&tnb90 to=$&tv22
meas tran ih_22 find ihold at=$&tv22
let i_hold_dis_ua = 1e6*ih_dis
let i_hold_min_ma = 1e3*ih_min
echo "i_hold_dis_ua = $&i_hold_dis_ua"
echo "i_hold_min_ma = $&i_hold_min_ma"
let ih90 = 0.9*ih_22
let ih10 = 0.1*ih_22
meas tran th90 when ihold=$&ih90 fall=1 from=$&tv22
meas tran th10 when ihold=$&ih10 fall=1 from=$&tv22
let t_hold_release_ns = 1e9*(th10 - th90)
let t_hold_off_us = 1e6*(th10 - 2.005e-6)
echo "t_hold_release_ns = $&t_hold_release_ns"
echo "t_hold_off_us = $&t_hold_off_us"
meas tran ih_on find ihold at=30u
let i_hold_off_ua = 1e6*ih_on
echo "i_hold_off_ua = $&i_hold_off_ua"
* the cell's own supply current (vcc pin minus what leaves on vcca)
let icell = i(vmcc) - i(vmca) - i(vmin)
meas tran icell_a avg icell from=25u to=30u
let i_vcc_ma = 1e3*icell_a
echo "i_vcc_ma = $&i_vcc_ma"
.endc
.end
