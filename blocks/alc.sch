v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alc: two-stage Miller OTA that is itself the ALC integrator, d(vctl)/dt = Gm (senp - senn)/Cm, with vctl preset to vped while EN is low and for about 3 us after it rises} -400 -560 0 0 0.2 0.2 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=senp}
C {ipin.sym} -400 -360 0 0 {name=p4 lab=senn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vctl}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p7 lab=nb_ota}
C {ipin.sym} -400 -200 0 0 {name=p8 lab=vped}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M4 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {mirror load, diode side: Vov ~0.5 V at 2 uA keeps gm/I low (its mismatch / Gm adds < 1 mV); 32 um2} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M7 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vcc}
T {mirror load, output side: same as M4, separate instance} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M1 l=5u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 280 0 1 {name=l10 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 250 0 0 {name=l11 sig_type=std_logic lab=senn}
C {lab_pin.sym} 20 250 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {input pair (senn): 200 um2 for 0.5 mV sigma; weak inversion at 2 uA, W/L 8} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M2 l=5u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 280 0 1 {name=l14 sig_type=std_logic lab=s2}
C {lab_pin.sym} 380 250 0 0 {name=l15 sig_type=std_logic lab=senp}
C {lab_pin.sym} 420 250 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {input pair (senp): separate instance, same size} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 500 0 0 {name=R1 w=1u l=312u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 470 0 1 {name=l17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 530 0 1 {name=l18 sig_type=std_logic lab=tail}
T {degeneration ~81 k: Gm = 1/(R + 1/gm) ~ 8 uS, flat over T; linear to about +/-0.5 V} 50 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 500 0 0 {name=R2 w=1u l=312u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 470 0 1 {name=l19 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 530 0 1 {name=l20 sig_type=std_logic lab=tail}
T {same as R1, separate instance} 450 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 750 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 780 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 180 750 0 0 {name=l23 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 220 750 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {tail: 1/5 of the nb_ota unit, 4 uA; slew 4 uA / 20 pF = 0.2 V/us} 260 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=8u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 30 0 1 {name=l26 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 780 0 0 0 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 0 0 1 {name=l28 sig_type=std_logic lab=vcc}
T {second stage: 20x M7 (same L) at 40 uA, so x sits at the diode level when balanced; gm ~150 uS} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 750 0 0 {name=M6 l=4u w=40u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l29 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 820 780 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 780 750 0 0 {name=l31 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 820 750 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {second-stage sink, ~40 uA from nb_ota; l=4u so its Vds (vctl) barely sets its current against M9 (kick at release)} 860 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=Cm model=cap_cmim w=58u l=58u m=4 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 1200 280 0 1 {name=l34 sig_type=std_logic lab=cz}
T {integrating Miller cap: 4 x 58 um square, ~20 pF; K = Gm/Cm ~ 4e5 /s} 1230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=Rz w=1u l=30u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 1 {name=l35 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1200 530 0 1 {name=l36 sig_type=std_logic lab=vctl}
T {~7.8 k nulling resistor >= 1/gm(M5): moves the right-half-plane zero to the left} 1230 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=Mrst l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l37 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1620 30 0 1 {name=l38 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1580 0 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 0 0 1 {name=l40 sig_type=std_logic lab=vcc}
T {resets the delay node to vcc while EN is low} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 750 0 0 {name=Mdis l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 1 {name=l41 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1620 780 0 1 {name=l42 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 750 0 0 {name=l43 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 1620 750 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {~1 uA PTAT from nb_ota discharges Cd after EN rises} 1660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=Cd model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 1 {name=l45 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1800 530 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {~1.95 pF: (vcc - Vtrip) Cd / 1.3 uA ~ 2.7 us after nb_ota rises, then hold falls} 1830 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MI1p l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2020 30 0 1 {name=l48 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 1980 0 0 0 {name=l49 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2020 0 0 1 {name=l50 sig_type=std_logic lab=vcc}
T {squares the slow ramp on dly} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 250 0 0 {name=MI1n l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l51 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 2020 280 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1980 250 0 0 {name=l53 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2020 250 0 1 {name=l54 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MI2p l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2420 30 0 1 {name=l56 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2380 0 0 0 {name=l57 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 2420 0 0 1 {name=l58 sig_type=std_logic lab=vcc}
T {hold rises fast (EN falling) and falls slowly: pull-down starved to ~1.3 uA} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 250 0 0 {name=MI2n l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l59 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2420 280 0 1 {name=l60 sig_type=std_logic lab=nst}
C {lab_pin.sym} 2380 250 0 0 {name=l61 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 2420 250 0 1 {name=l62 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 750 0 0 {name=Mst l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 720 0 1 {name=l63 sig_type=std_logic lab=nst}
C {lab_pin.sym} 2420 780 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2380 750 0 0 {name=l65 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 2420 750 0 1 {name=l66 sig_type=std_logic lab=gnd}
T {starving sink, as Mdis} 2460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 500 0 0 {name=Ch model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 470 0 1 {name=l67 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2200 530 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {~0.15 pF: hold falls at ~5 V/us, so S1 lets go over ~60 ns and the OTA absorbs its charge} 2230 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=MI3p l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3220 30 0 1 {name=l70 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 3180 0 0 0 {name=l71 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3220 0 0 1 {name=l72 sig_type=std_logic lab=vcc}
T {high threshold (~2 V): holdb rises, and S2, S3 free x, before S1 lets go of vctl} 3260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 250 0 0 {name=MI3n l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 220 0 1 {name=l73 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 3220 280 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3180 250 0 0 {name=l75 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3220 250 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 250 0 0 {name=S1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l77 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1620 280 0 1 {name=l78 sig_type=std_logic lab=vped}
C {lab_pin.sym} 1580 250 0 0 {name=l79 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1620 250 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {preset switch vped -> vctl while hold is high} 1660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 250 0 0 {name=S2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l81 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 280 0 1 {name=l82 sig_type=std_logic lab=d1}
C {lab_pin.sym} 780 250 0 0 {name=l83 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 820 250 0 1 {name=l84 sig_type=std_logic lab=vcc}
T {ties x to the diode node while holding: the first stage cannot wind up} 860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=S3 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l85 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 30 0 1 {name=l86 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1180 0 0 0 {name=l87 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1220 0 0 1 {name=l88 sig_type=std_logic lab=vcc}
T {ties x to xb while holding, so Cm is charged to (x_bal - vped) and vctl does not move at release} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=M8 l=8u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l89 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2820 30 0 1 {name=l90 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2780 0 0 0 {name=l91 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2820 0 0 1 {name=l92 sig_type=std_logic lab=vcc}
T {replica of M5 (same size, same density as M4, M7): xb = x_bal, the level at which M5 carries M6 current} 2860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 750 0 0 {name=M9 l=4u w=40u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 720 0 1 {name=l93 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2820 780 0 1 {name=l94 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2780 750 0 0 {name=l95 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 2820 750 0 1 {name=l96 sig_type=std_logic lab=gnd}
T {replica of M6; it also sinks the Cm charging current while vped rises} 2860 730 0 0 0.2 0.2 {}
C {capa.sym} 0 1050 0 0 {name=Cw_x m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 1020 0 1 {name=l97 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1080 0 1 {name=l98 sig_type=std_logic lab=gnd}
C {capa.sym} 200 1050 0 0 {name=Cw_d1 m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 200 1020 0 1 {name=l99 sig_type=std_logic lab=d1}
C {lab_pin.sym} 200 1080 0 1 {name=l100 sig_type=std_logic lab=gnd}
C {capa.sym} 400 1050 0 0 {name=Cw_s1 m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 1020 0 1 {name=l101 sig_type=std_logic lab=s1}
C {lab_pin.sym} 400 1080 0 1 {name=l102 sig_type=std_logic lab=gnd}
C {capa.sym} 600 1050 0 0 {name=Cw_s2 m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 600 1020 0 1 {name=l103 sig_type=std_logic lab=s2}
C {lab_pin.sym} 600 1080 0 1 {name=l104 sig_type=std_logic lab=gnd}
C {capa.sym} 800 1050 0 0 {name=Cw_tail m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 800 1020 0 1 {name=l105 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 1080 0 1 {name=l106 sig_type=std_logic lab=gnd}
C {capa.sym} 1000 1050 0 0 {name=Cw_cz m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1000 1020 0 1 {name=l107 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1000 1080 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {capa.sym} 1200 1050 0 0 {name=Cw_dly m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 1020 0 1 {name=l109 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1200 1080 0 1 {name=l110 sig_type=std_logic lab=gnd}
C {capa.sym} 1400 1050 0 0 {name=Cw_hold m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1400 1020 0 1 {name=l111 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1400 1080 0 1 {name=l112 sig_type=std_logic lab=gnd}
C {capa.sym} 1600 1050 0 0 {name=Cw_holdb m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1600 1020 0 1 {name=l113 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1600 1080 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {capa.sym} 1800 1050 0 0 {name=Cw_dlyb m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1800 1020 0 1 {name=l115 sig_type=std_logic lab=dlyb}
C {lab_pin.sym} 1800 1080 0 1 {name=l116 sig_type=std_logic lab=gnd}
C {capa.sym} 2000 1050 0 0 {name=Cw_nst m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2000 1020 0 1 {name=l117 sig_type=std_logic lab=nst}
C {lab_pin.sym} 2000 1080 0 1 {name=l118 sig_type=std_logic lab=gnd}
C {capa.sym} 2200 1050 0 0 {name=Cw_xb m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2200 1020 0 1 {name=l119 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2200 1080 0 1 {name=l120 sig_type=std_logic lab=gnd}
C {capa.sym} 2400 1050 0 0 {name=Cw_vctl m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2400 1020 0 1 {name=l121 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 2400 1080 0 1 {name=l122 sig_type=std_logic lab=gnd}
T {Cw_*: estimated wire loads} 0 1120 0 0 0.2 0.2 {}
