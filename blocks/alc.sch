v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alc: two-stage Miller OTA that is itself the ALC integrator, d(vctl)/dt = Gm (senp - senn)
/ Cm, K = Gm/Cm ~ 4e5 /s (Gm ~9 uS, Cm 23 pF). Both stages are referred to ground: a PMOS input pair into an NMOS
mirror, an NMOS common-source output with a PMOS current-source load, and Cm from the
ground-referred x to vctl, so vcc reaches vctl only through the load's output conductance
and drain capacitance. vctl is preset to vped while EN is low and for ~3 us after it rises.} -500 -760 0 0 0.2 0.2 {}
T {Preset: Mrst holds dly at vcc while EN is low; after EN rises Mdis ramps it down; hold
(S1: vped -> vctl) and heldn (S2, S3: x -> d1, xb) then release, heldn first, hold slowly.
While held, x sits at xb, the level at which M5 carries M6 current, so Cm holds (x_bal -
vped) and vctl does not move at release.} -500 -640 0 0 0.2 0.2 {}
C {iopin.sym} -500 -540 0 0 {name=p1 lab=vcc}
C {iopin.sym} -500 -500 0 0 {name=p2 lab=gnd}
C {ipin.sym} -500 -460 0 0 {name=p3 lab=senp}
C {ipin.sym} -500 -420 0 0 {name=p4 lab=senn}
C {opin.sym} -500 -380 0 0 {name=p5 lab=vctl}
C {ipin.sym} -500 -340 0 0 {name=p6 lab=en}
C {ipin.sym} -500 -300 0 0 {name=p7 lab=nb_ota}
C {ipin.sym} -500 -260 0 0 {name=p8 lab=vped}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 900 0 0 {name=Mnb l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 870 0 1 {name=l1 sig_type=std_logic lab=pbo}
C {lab_pin.sym} -480 930 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -520 900 0 0 {name=l3 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} -480 900 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {one nb_ota unit in W/L, 20 uA PTAT, at\n4x L: its drain sits at vcc - Vsg, so its\noutput conductance would carry vcc into\npbo's Vsg; feeds the PMOS line pbo} -450 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 0 0 0 {name=Mpd l=2u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -480 30 0 1 {name=l6 sig_type=std_logic lab=pbo}
C {lab_pin.sym} -520 0 0 0 {name=l7 sig_type=std_logic lab=pbo}
C {lab_pin.sym} -480 0 0 1 {name=l8 sig_type=std_logic lab=vcc}
T {PMOS line diode: 8 units of 10u/2u at\n2.5 uA each (Vov ~0.2 V, so the tail keeps\nits headroom), referred to vcc, so its\ncopies' currents do not move with vcc} -450 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -300 0 0 {name=Mpoff l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -480 -270 0 1 {name=l10 sig_type=std_logic lab=pbo}
C {lab_pin.sym} -520 -300 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} -480 -300 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {holds pbo at vcc while EN is low: M3, M6\nand M9 firmly off, so the disabled state\nhas no floating current sources} -450 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -225 -300 0 0 {name=Rpf w=1u l=74u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -225 -330 0 1 {name=l13 sig_type=std_logic lab=pbo}
C {lab_pin.sym} -225 -270 0 1 {name=l14 sig_type=std_logic lab=pbf}
T {rhigh ~100 k with Cpf: M6's gate-source\nvoltage low-passed at ~0.2 MHz, so what is\nleft of vcc on pbo (Mnb's drain) stays off\nvctl above the loop's unity; no DC current} -195 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=Cpf model=cap_cmim w=36u l=36u m=4 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l15 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 0 -270 0 1 {name=l16 sig_type=std_logic lab=vcc}
T {7.8 pF from pbf to vcc} 30 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 600 0 0 {name=M3 l=2u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 270 630 0 1 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 230 600 0 0 {name=l19 sig_type=std_logic lab=pbo}
C {lab_pin.sym} 270 600 0 1 {name=l20 sig_type=std_logic lab=vcc}
T {tail: two pbo units, 5 uA; slew 0.22 V/us\nabove K x 0.5 V; Vds >= 0.3 V left at\n3.0 V, -40 C and the inputs at 1.63 V} 300 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 25 600 0 0 {name=R1 w=1u l=312u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 25 570 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 25 630 0 1 {name=l22 sig_type=std_logic lab=s1}
T {~81 k: Gm = 1/(R + 1/gm) ~ 8 uS, set by\nrppd, not by T; linear to ~0.5 V} 55 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 525 600 0 0 {name=R2 w=1u l=312u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 525 570 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 525 630 0 1 {name=l24 sig_type=std_logic lab=s2}
T {as R1, separate instance} 555 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M1 l=5u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 330 0 1 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 300 0 0 {name=l27 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=s1}
T {input pair (senn): 400 um2, 0.4 mV sigma;\nweak inversion at 2.5 uA; PMOS so that its\nload is ground-referred; own well on its\nsource: no body effect, least Vsg} 50 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=M2 l=5u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l29 sig_type=std_logic lab=s2}
C {lab_pin.sym} 520 330 0 1 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 300 0 0 {name=l31 sig_type=std_logic lab=gp}
C {lab_pin.sym} 520 300 0 1 {name=l32 sig_type=std_logic lab=s2}
T {input pair (senp): as M1, separate\ninstance} 550 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l33 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 930 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -20 900 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 900 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {mirror load: Vov ~0.4 V at 2.5 uA keeps\ngm/I low; 16 um2 sets most of the OTA's\n~3.7 mV sigma of offset} 50 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 900 0 0 {name=M7 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 930 0 1 {name=l38 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 900 0 0 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 900 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {mirror load, output side: as M4,\nseparate instance} 550 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -975 300 0 0 {name=Rfp w=1u l=20u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -975 270 0 1 {name=l41 sig_type=std_logic lab=senp}
C {lab_pin.sym} -975 330 0 1 {name=l42 sig_type=std_logic lab=gp}
T {input low-pass, rhigh ~27 k with Cfp:\n2.9 MHz, 20x the loop's unity: the outputs'\ncommon-mode ripple (vcca) stays out of\nthe pair above it; no DC current} -945 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -975 600 0 0 {name=Rfn w=1u l=20u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -975 570 0 1 {name=l43 sig_type=std_logic lab=senn}
C {lab_pin.sym} -975 630 0 1 {name=l44 sig_type=std_logic lab=gn}
T {as Rfp, separate instance} -945 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -750 300 0 0 {name=Cfp model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} -750 270 0 1 {name=l45 sig_type=std_logic lab=gp}
C {lab_pin.sym} -750 330 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {1.95 pF to ground} -720 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -750 600 0 0 {name=Cfn model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} -750 570 0 1 {name=l47 sig_type=std_logic lab=gn}
C {lab_pin.sym} -750 630 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {as Cfp} -720 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=M5 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l49 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1020 930 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 900 0 0 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 900 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {second stage, 10 uA: L and density as\nM4, M7 and M8, so x stays near the diode\nlevel; gm ~70 uS; source at ground} 1050 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M6 l=2u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l53 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1020 30 0 1 {name=l54 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 980 0 0 0 {name=l55 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 1020 0 0 1 {name=l56 sig_type=std_logic lab=vcc}
T {load, 10 uA: four pbo units; its gate\nfollows vcc, so vcc reaches vctl through\nits output conductance and drain\ncapacitance only} 1050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=Cm model=cap_cmim w=62u l=62u m=4 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l57 sig_type=std_logic lab=x}
C {lab_pin.sym} 1500 330 0 1 {name=l58 sig_type=std_logic lab=cz}
T {integrating Miller cap: 4 x 62 um\nsquare, 23 pF (the PMOS pair's Gm is\n~15 % above the NMOS pair's), both\nplates ground-referred} 1530 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=Rz w=1u l=77u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 1 {name=l59 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1500 630 0 1 {name=l60 sig_type=std_logic lab=vctl}
T {20 k > 1/gm(M5) at every corner: the\nright-half-plane zero moves to the left} 1530 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 900 0 0 {name=M8 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 1 {name=l61 sig_type=std_logic lab=xb}
C {lab_pin.sym} 3520 930 0 1 {name=l62 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3480 900 0 0 {name=l63 sig_type=std_logic lab=xb}
C {lab_pin.sym} 3520 900 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {replica of M5: xb = x_bal} 3550 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 0 0 0 {name=M9 l=2u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l65 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3520 30 0 1 {name=l66 sig_type=std_logic lab=xb}
C {lab_pin.sym} 3480 0 0 0 {name=l67 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 3520 0 0 1 {name=l68 sig_type=std_logic lab=vcc}
T {replica of M6; stiff enough to take\nthe Cm charging current as vped rises} 3550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=Mrst l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2020 30 0 1 {name=l70 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1980 0 0 0 {name=l71 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 0 0 1 {name=l72 sig_type=std_logic lab=vcc}
T {holds dly at vcc while EN is low} 2050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=Mdis l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l73 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2020 930 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1980 900 0 0 {name=l75 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 2020 900 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {~1.3 uA PTAT from nb_ota ramps dly down\nonce the mirrors run} 2050 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 600 0 0 {name=Cd model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2250 570 0 1 {name=l77 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2250 630 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {1.95 pF: (vcc - Vtrip) Cd / 1.3 uA ~ 2.6\nus, then hold falls: ~3.3 us at tt} 2280 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=MI1p l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l79 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2520 30 0 1 {name=l80 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 2480 0 0 0 {name=l81 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2520 0 0 1 {name=l82 sig_type=std_logic lab=vcc}
T {squares the ramp on dly} 2550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=MI1n l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l83 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 2520 330 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2480 300 0 0 {name=l85 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2520 300 0 1 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MI2p l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l87 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3020 30 0 1 {name=l88 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2980 0 0 0 {name=l89 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 3020 0 0 1 {name=l90 sig_type=std_logic lab=vcc}
T {hold rises fast (EN falling), falls\nslowly: pull-down starved by Mst} 3050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 300 0 0 {name=MI2n l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l91 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3020 330 0 1 {name=l92 sig_type=std_logic lab=nst}
C {lab_pin.sym} 2980 300 0 0 {name=l93 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 3020 300 0 1 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 900 0 0 {name=Mst l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l95 sig_type=std_logic lab=nst}
C {lab_pin.sym} 3020 930 0 1 {name=l96 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2980 900 0 0 {name=l97 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 3020 900 0 1 {name=l98 sig_type=std_logic lab=gnd}
T {starving sink, as Mdis} 3050 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2750 600 0 0 {name=Ch model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2750 570 0 1 {name=l99 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2750 630 0 1 {name=l100 sig_type=std_logic lab=gnd}
T {0.15 pF: hold falls at ~5 V/us, so S1\nlets go over ~60 ns and the OTA absorbs\nits charge} 2780 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 0 0 0 {name=MI3p l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l101 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4020 30 0 1 {name=l102 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 3980 0 0 0 {name=l103 sig_type=std_logic lab=hold}
C {lab_pin.sym} 4020 0 0 1 {name=l104 sig_type=std_logic lab=vcc}
T {threshold ~2 V: holdb rises, and S2, S3\nfree x, before S1 lets go of vctl} 4050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 300 0 0 {name=MI3n l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 270 0 1 {name=l105 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 4020 330 0 1 {name=l106 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3980 300 0 0 {name=l107 sig_type=std_logic lab=hold}
C {lab_pin.sym} 4020 300 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 0 0 0 {name=MI4p l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l109 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4520 30 0 1 {name=l110 sig_type=std_logic lab=heldn}
C {lab_pin.sym} 4480 0 0 0 {name=l111 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 4520 0 0 1 {name=l112 sig_type=std_logic lab=vcc}
T {heldn = not holdb: high while held,\nfor the NMOS switches S2 and S3} 4550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 300 0 0 {name=MI4n l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 270 0 1 {name=l113 sig_type=std_logic lab=heldn}
C {lab_pin.sym} 4520 330 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4480 300 0 0 {name=l115 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 4520 300 0 1 {name=l116 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=S1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l117 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 2020 330 0 1 {name=l118 sig_type=std_logic lab=vped}
C {lab_pin.sym} 1980 300 0 0 {name=l119 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2020 300 0 1 {name=l120 sig_type=std_logic lab=gnd}
T {preset switch vped -> vctl} 2050 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=S2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l121 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 330 0 1 {name=l122 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 300 0 0 {name=l123 sig_type=std_logic lab=heldn}
C {lab_pin.sym} 1020 300 0 1 {name=l124 sig_type=std_logic lab=gnd}
T {x to d1 while held: no wind-up; NMOS,\nas x and d1 sit near ground} 1050 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -300 0 0 {name=S3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l125 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 -270 0 1 {name=l126 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1480 -300 0 0 {name=l127 sig_type=std_logic lab=heldn}
C {lab_pin.sym} 1520 -300 0 1 {name=l128 sig_type=std_logic lab=gnd}
T {x to xb while held; low on-resistance\nagainst Cm (gate at vcc, ~2 V of drive)} 1550 -370 0 0 0.2 0.2 {}
C {capa.sym} 0 1260 0 0 {name=Cw_x m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 1230 0 1 {name=l129 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1290 0 1 {name=l130 sig_type=std_logic lab=gnd}
C {capa.sym} 250 1260 0 0 {name=Cw_d1 m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 250 1230 0 1 {name=l131 sig_type=std_logic lab=d1}
C {lab_pin.sym} 250 1290 0 1 {name=l132 sig_type=std_logic lab=gnd}
C {capa.sym} 500 1260 0 0 {name=Cw_s1 m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 500 1230 0 1 {name=l133 sig_type=std_logic lab=s1}
C {lab_pin.sym} 500 1290 0 1 {name=l134 sig_type=std_logic lab=gnd}
C {capa.sym} 750 1260 0 0 {name=Cw_s2 m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 750 1230 0 1 {name=l135 sig_type=std_logic lab=s2}
C {lab_pin.sym} 750 1290 0 1 {name=l136 sig_type=std_logic lab=gnd}
C {capa.sym} 1000 1260 0 0 {name=Cw_tail m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1000 1230 0 1 {name=l137 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 1290 0 1 {name=l138 sig_type=std_logic lab=gnd}
C {capa.sym} 1250 1260 0 0 {name=Cw_cz m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1250 1230 0 1 {name=l139 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1250 1290 0 1 {name=l140 sig_type=std_logic lab=gnd}
C {capa.sym} 1500 1260 0 0 {name=Cw_xb m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1500 1230 0 1 {name=l141 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1500 1290 0 1 {name=l142 sig_type=std_logic lab=gnd}
C {capa.sym} 1750 1260 0 0 {name=Cw_pbo m=1 value=30f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1750 1230 0 1 {name=l143 sig_type=std_logic lab=pbo}
C {lab_pin.sym} 1750 1290 0 1 {name=l144 sig_type=std_logic lab=gnd}
C {capa.sym} 2000 1260 0 0 {name=Cw_pbf m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2000 1230 0 1 {name=l145 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 2000 1290 0 1 {name=l146 sig_type=std_logic lab=gnd}
C {capa.sym} 2250 1260 0 0 {name=Cw_dly m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2250 1230 0 1 {name=l147 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2250 1290 0 1 {name=l148 sig_type=std_logic lab=gnd}
C {capa.sym} 2500 1260 0 0 {name=Cw_dlyb m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2500 1230 0 1 {name=l149 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 2500 1290 0 1 {name=l150 sig_type=std_logic lab=gnd}
C {capa.sym} 2750 1260 0 0 {name=Cw_nst m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2750 1230 0 1 {name=l151 sig_type=std_logic lab=nst}
C {lab_pin.sym} 2750 1290 0 1 {name=l152 sig_type=std_logic lab=gnd}
C {capa.sym} 3000 1260 0 0 {name=Cw_hold m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3000 1230 0 1 {name=l153 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3000 1290 0 1 {name=l154 sig_type=std_logic lab=gnd}
C {capa.sym} 3250 1260 0 0 {name=Cw_holdb m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3250 1230 0 1 {name=l155 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 3250 1290 0 1 {name=l156 sig_type=std_logic lab=gnd}
C {capa.sym} 3500 1260 0 0 {name=Cw_heldn m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3500 1230 0 1 {name=l157 sig_type=std_logic lab=heldn}
C {lab_pin.sym} 3500 1290 0 1 {name=l158 sig_type=std_logic lab=gnd}
C {capa.sym} 3750 1260 0 0 {name=Cw_vctl m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 3750 1230 0 1 {name=l159 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 3750 1290 0 1 {name=l160 sig_type=std_logic lab=gnd}
T {Cw_*: estimated wire loads} 0 1350 0 0 0.2 0.2 {}
