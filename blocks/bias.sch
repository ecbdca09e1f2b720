v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable buffer: EN pin (through the pad's 1 kohm) -> enb -> ent, hv CMOS on vcc} -100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MI1P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 260 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 290 0 1 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 260 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {first inverter, trip near vcc/2;} 90 220 0 0 0.2 0.2 {}
T {small input load for the 1 kohm pin} 90 234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=MI1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 500 260 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 290 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 260 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {half the PMOS width: trip near vcc/2} 610 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 260 0 0 {name=MI2P l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1020 260 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 290 0 1 {name=l11 sig_type=std_logic lab=ent}
C {lab_pin.sym} 1060 260 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {drives hg pull-up, NAND, small holder} 1130 220 0 0 0.2 0.2 {}
T {(about 0.1 pF): edges of a few ns} 1130 234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 260 0 0 {name=MI2N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l13 sig_type=std_logic lab=ent}
C {lab_pin.sym} 1540 260 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 290 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 260 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {Reference: iref (PTAT, from the pad) -> stacked NMOS diodes, always on; cascoded NMOS x2 -> PMOS diode pb (20 uA)} -100 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MR0C l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 780 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 810 0 1 {name=l19 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 780 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {cascode bias: iref pin at 2 Vgs (about 1.6 V)} 90 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 780 0 0 {name=MR0 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l21 sig_type=std_logic lab=nref}
C {lab_pin.sym} 500 780 0 0 {name=l22 sig_type=std_logic lab=nref}
C {lab_pin.sym} 540 810 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 780 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {the line unit at 10 uA: MR1 copies it x2} 610 740 0 0 0.2 0.2 {}
T {(w=5u read 3 % strong per um)} 610 754 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 780 0 0 {name=MR1 l=1u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l25 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 1020 780 0 0 {name=l26 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1060 810 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 780 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {two units: 20 uA into the PMOS diode} 1130 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 780 0 0 {name=MR1C l=1u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 1 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1540 780 0 0 {name=l30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1580 810 0 1 {name=l31 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 1580 780 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {cascode at MR0C's density holds MR1's drain} 1650 740 0 0 0.2 0.2 {}
T {at MR0's Vgs (an open drain at 2.3 V read +9 %)} 1650 754 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 780 0 0 {name=MP0 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l33 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2060 780 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2100 810 0 1 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2100 780 0 1 {name=l36 sig_type=std_logic lab=vcc}
T {PMOS unit 20 uA; l=2u keeps the Vds error} 2170 740 0 0 0.2 0.2 {}
T {(outputs at 0.8 V, diode at vcc - 1 V) near 0.5 %} 2170 754 0 0 0.2 0.2 {}
C {capa.sym} 2600 780 0 0 {name=Cw_pb m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2600 750 0 1 {name=l37 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2600 810 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {estimated wire load} 2690 740 0 0 0.2 0.2 {}
T {PMOS outputs (copies of MP0) into the line diodes} -100 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MPIN l=2u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l39 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 1300 0 0 {name=l40 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1330 0 1 {name=l41 sig_type=std_logic lab=nb_in}
C {lab_pin.sym} 20 1300 0 1 {name=l42 sig_type=std_logic lab=vcc}
T {4 x 20 uA for the 4 nb_in diode units} 90 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1300 0 0 {name=MPPA l=2u w=10u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 500 1300 0 0 {name=l44 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 1330 0 1 {name=l45 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 540 1300 0 1 {name=l46 sig_type=std_logic lab=vcc}
T {3 x 20 uA for the 3 nb_pa units} 610 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1300 0 0 {name=MPOT l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1020 1300 0 0 {name=l48 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 1330 0 1 {name=l49 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 1060 1300 0 1 {name=l50 sig_type=std_logic lab=vcc}
T {20 uA for the nb_ota unit} 1130 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1300 0 0 {name=MPPE l=2u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1540 1300 0 0 {name=l52 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1580 1330 0 1 {name=l53 sig_type=std_logic lab=vped}
C {lab_pin.sym} 1580 1300 0 1 {name=l54 sig_type=std_logic lab=vcc}
T {40 uA for the pedestal replica} 1650 1260 0 0 0.2 0.2 {}
T {Line diodes: arrays of the unit; far sinks of N units copy N x 20 uA} -100 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=MNIN l=1u w=10u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l55 sig_type=std_logic lab=nb_in}
C {lab_pin.sym} -20 1820 0 0 {name=l56 sig_type=std_logic lab=nb_in}
C {lab_pin.sym} 20 1850 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1820 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {4 units: nb_in feeds 80 units (two Q1 sinks)} 90 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1820 0 0 {name=MNPA l=1u w=10u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1790 0 1 {name=l59 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 500 1820 0 0 {name=l60 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 540 1850 0 1 {name=l61 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 1820 0 1 {name=l62 sig_type=std_logic lab=gnd}
T {3 units: nb_pa feeds about 60 units} 610 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1820 0 0 {name=MNOT l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 1 {name=l63 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 1020 1820 0 0 {name=l64 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 1060 1850 0 1 {name=l65 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 1820 0 1 {name=l66 sig_type=std_logic lab=gnd}
T {1 unit: nb_ota feeds the OTA tails} 1130 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1820 0 0 {name=MNPE l=1u w=20u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1790 0 1 {name=l67 sig_type=std_logic lab=vped}
C {lab_pin.sym} 1540 1820 0 0 {name=l68 sig_type=std_logic lab=vped}
C {lab_pin.sym} 1580 1850 0 1 {name=l69 sig_type=std_logic lab=vpeds}
C {lab_pin.sym} 1580 1820 0 1 {name=l70 sig_type=std_logic lab=gnd}
T {replica of the pedestal sink} 1650 1780 0 0 0.2 0.2 {}
T {(w=20u l=1u m=3), 40 uA} 1650 1794 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 1820 0 0 {name=RPE w=2e-06 l=5.902e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1790 0 1 {name=l71 sig_type=std_logic lab=vpeds}
C {lab_pin.sym} 2080 1850 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {800 ohm as the pedestal sink's} 2170 1780 0 0 0.2 0.2 {}
T {degeneration, rppd w=2u} 2170 1794 0 0 0.2 0.2 {}
T {Line wire loads (lines run to core, postamp, alc)} -100 1970 0 0 0.3 0.3 {}
C {capa.sym} 0 2340 0 0 {name=Cw_nb_in m=1 value=150f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 2310 0 1 {name=l73 sig_type=std_logic lab=nb_in}
C {lab_pin.sym} 0 2370 0 1 {name=l74 sig_type=std_logic lab=gnd}
T {estimated wire load} 90 2300 0 0 0.2 0.2 {}
C {capa.sym} 520 2340 0 0 {name=Cw_nb_pa m=1 value=100f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 520 2310 0 1 {name=l75 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 520 2370 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {estimated wire load} 610 2300 0 0 0.2 0.2 {}
C {capa.sym} 1040 2340 0 0 {name=Cw_nb_ota m=1 value=100f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1040 2310 0 1 {name=l77 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 1040 2370 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {estimated wire load} 1130 2300 0 0 0.2 0.2 {}
C {capa.sym} 1560 2340 0 0 {name=Cw_vped m=1 value=150f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1560 2310 0 1 {name=l79 sig_type=std_logic lab=vped}
C {lab_pin.sym} 1560 2370 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {estimated wire load} 1650 2300 0 0 0.2 0.2 {}
T {Line gating: ldis high = lines off. pb pulled to vcc, lines pulled to ground} -100 2490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=MPOFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l81 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 2860 0 0 {name=l82 sig_type=std_logic lab=ldis_b}
C {lab_pin.sym} 20 2890 0 1 {name=l83 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 2860 0 1 {name=l84 sig_type=std_logic lab=vcc}
T {shuts all PMOS outputs (takes MR1's 20 uA)} 90 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2860 0 0 {name=MOIN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2830 0 1 {name=l85 sig_type=std_logic lab=nb_in}
C {lab_pin.sym} 500 2860 0 0 {name=l86 sig_type=std_logic lab=ldis}
C {lab_pin.sym} 540 2890 0 1 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 2860 0 1 {name=l88 sig_type=std_logic lab=gnd}
T {line pull-down, about 1 mA at vcc:} 610 2820 0 0 0.2 0.2 {}
T {line falls in a few ns once ldis rises} 610 2834 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2860 0 0 {name=MOPA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 1 {name=l89 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 1020 2860 0 0 {name=l90 sig_type=std_logic lab=ldis}
C {lab_pin.sym} 1060 2890 0 1 {name=l91 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 2860 0 1 {name=l92 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2860 0 0 {name=MOOT l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2830 0 1 {name=l93 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 1540 2860 0 0 {name=l94 sig_type=std_logic lab=ldis}
C {lab_pin.sym} 1580 2890 0 1 {name=l95 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 2860 0 1 {name=l96 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2860 0 0 {name=MOPE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2830 0 1 {name=l97 sig_type=std_logic lab=vped}
C {lab_pin.sym} 2060 2860 0 0 {name=l98 sig_type=std_logic lab=ldis}
C {lab_pin.sym} 2100 2890 0 1 {name=l99 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2100 2860 0 1 {name=l100 sig_type=std_logic lab=gnd}
T {Line-off delay: dly precharged while EN high; after EN falls, a 1 uA PTAT sink discharges 0.6 pF (about 1 us to the trip)} -100 3010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3380 0 0 {name=MDP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l101 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 3380 0 0 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 3410 0 1 {name=l103 sig_type=std_logic lab=dly}
C {lab_pin.sym} 20 3380 0 1 {name=l104 sig_type=std_logic lab=vcc}
T {precharge: dly up within ns at EN rising} 90 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3380 0 0 {name=MDN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3350 0 1 {name=l105 sig_type=std_logic lab=dly}
C {lab_pin.sym} 500 3380 0 0 {name=l106 sig_type=std_logic lab=nref}
C {lab_pin.sym} 540 3410 0 1 {name=l107 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 3380 0 1 {name=l108 sig_type=std_logic lab=gnd}
T {(4/4)/(10/1) of iref: 1 uA, always on} 610 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3380 0 0 {name=CD model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3350 0 1 {name=l109 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1040 3410 0 1 {name=l110 sig_type=std_logic lab=gnd}
T {0.6 pF: 0.6 pF x 1.65 V / 1 uA = 1 us} 1130 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 3380 0 0 {name=MD1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3350 0 1 {name=l111 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1540 3380 0 0 {name=l112 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1580 3410 0 1 {name=l113 sig_type=std_logic lab=ldis}
C {lab_pin.sym} 1580 3380 0 1 {name=l114 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 3380 0 0 {name=MD1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 3350 0 1 {name=l115 sig_type=std_logic lab=ldis}
C {lab_pin.sym} 2060 3380 0 0 {name=l116 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2100 3410 0 1 {name=l117 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2100 3380 0 1 {name=l118 sig_type=std_logic lab=gnd}
T {inverter: ldis rises as dly passes vcc/2} 2170 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 3380 0 0 {name=MD2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3350 0 1 {name=l119 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2580 3380 0 0 {name=l120 sig_type=std_logic lab=ldis}
C {lab_pin.sym} 2620 3410 0 1 {name=l121 sig_type=std_logic lab=ldis_b}
C {lab_pin.sym} 2620 3380 0 1 {name=l122 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 3380 0 0 {name=MD2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 3350 0 1 {name=l123 sig_type=std_logic lab=ldis_b}
C {lab_pin.sym} 3100 3380 0 0 {name=l124 sig_type=std_logic lab=ldis}
C {lab_pin.sym} 3140 3410 0 1 {name=l125 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3140 3380 0 1 {name=l126 sig_type=std_logic lab=gnd}
T {Header: vcca = vcc - <= 60 mV at 7 mA; gate hg discharged by a PTAT current, so vcca ramps in about 1 us} -100 3530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3900 0 0 {name=MH l=0.45u w=1200u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l127 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 3900 0 0 {name=l128 sig_type=std_logic lab=hg}
C {lab_pin.sym} 20 3930 0 1 {name=l129 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 20 3900 0 1 {name=l130 sig_type=std_logic lab=vcc}
T {1200 um: 5.5 ohm at ss_cold 3.0 V,} 90 3860 0 0 0.2 0.2 {}
T {38 mV at 7 mA (limit 60 mV)} 90 3874 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3900 0 0 {name=MHU l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3870 0 1 {name=l131 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 500 3900 0 0 {name=l132 sig_type=std_logic lab=ent}
C {lab_pin.sym} 540 3930 0 1 {name=l133 sig_type=std_logic lab=hg}
C {lab_pin.sym} 540 3900 0 1 {name=l134 sig_type=std_logic lab=vcc}
T {EN low: hg to vcc, header off in ~50 ns} 610 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3900 0 0 {name=MHD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3870 0 1 {name=l135 sig_type=std_logic lab=hg}
C {lab_pin.sym} 1020 3900 0 0 {name=l136 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1060 3930 0 1 {name=l137 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 3900 0 1 {name=l138 sig_type=std_logic lab=gnd}
T {2 uA PTAT discharges the header gate:} 1130 3860 0 0 0.2 0.2 {}
T {sets the vcca ramp (about 1 us)} 1130 3874 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3900 0 0 {name=MVPD l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3870 0 1 {name=l139 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1540 3900 0 0 {name=l140 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 3930 0 1 {name=l141 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 3900 0 1 {name=l142 sig_type=std_logic lab=gnd}
T {EN low: vcca to ground (about 5 mA at 3 V)} 1650 3860 0 0 0.2 0.2 {}
C {capa.sym} 2080 3900 0 0 {name=Cw_vcca m=1 value=2p footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2080 3870 0 1 {name=l143 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 2080 3930 0 1 {name=l144 sig_type=std_logic lab=gnd}
T {estimated wire load} 2170 3860 0 0 0.2 0.2 {}
C {capa.sym} 2600 3900 0 0 {name=Cw_hg m=1 value=100f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2600 3870 0 1 {name=l145 sig_type=std_logic lab=hg}
C {lab_pin.sym} 2600 3930 0 1 {name=l146 sig_type=std_logic lab=gnd}
T {estimated wire load} 2690 3860 0 0 0.2 0.2 {}
T {vb4 = 2 Vbe, vb3 = vb4 + 0.6 (vcca - vb4): one 80 uA branch hung on vcca} -100 4050 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 4420 0 0 {name=RVA w=1e-06 l=3.262e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4390 0 1 {name=l147 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 0 4450 0 1 {name=l148 sig_type=std_logic lab=vb3}
T {8.5 k: 0.4 of the 21.25 k above vb4} 90 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 4420 0 0 {name=RVB w=1e-06 l=4.906e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4390 0 1 {name=l149 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 520 4450 0 1 {name=l150 sig_type=std_logic lab=vb4}
T {12.75 k: 0.6 of it, so vb3 - vb4 = 0.6 (vcca - vb4)} 610 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 4420 0 0 {name=QV1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 4390 0 1 {name=l151 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 1020 4420 0 0 {name=l152 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 1060 4450 0 1 {name=l153 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 1060 4420 0 1 {name=l154 sig_type=std_logic lab=gnd}
T {Nx=1 at 80 uA: the core's density} 1130 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 4420 0 0 {name=QV2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 4390 0 1 {name=l155 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 1540 4420 0 0 {name=l156 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 1580 4450 0 1 {name=l157 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 4420 0 1 {name=l158 sig_type=std_logic lab=gnd}
C {capa.sym} 2080 4420 0 0 {name=Cw_vb3 m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2080 4390 0 1 {name=l159 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 2080 4450 0 1 {name=l160 sig_type=std_logic lab=gnd}
T {estimated wire load} 2170 4380 0 0 0.2 0.2 {}
C {capa.sym} 2600 4420 0 0 {name=Cw_vb4 m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2600 4390 0 1 {name=l161 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 2600 4450 0 1 {name=l162 sig_type=std_logic lab=gnd}
T {estimated wire load} 2690 4380 0 0 0.2 0.2 {}
T {in holder: small current while EN low; >= 1 mA from EN rising until vcca is up, released smoothly, off while enabled} -100 4570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4940 0 0 {name=MHS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4910 0 1 {name=l163 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 4940 0 0 {name=l164 sig_type=std_logic lab=ent}
C {lab_pin.sym} 20 4970 0 1 {name=l165 sig_type=std_logic lab=hs}
C {lab_pin.sym} 20 4940 0 1 {name=l166 sig_type=std_logic lab=vcc}
T {EN low: small path on; EN high: off (Vsg = 0)} 90 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 4940 0 0 {name=RHS w=5e-07 l=0.0002333 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4910 0 1 {name=l167 sig_type=std_logic lab=hs}
C {lab_pin.sym} 520 4970 0 1 {name=l168 sig_type=std_logic lab=in}
T {120 k: (vcc - Vbe)/R = 15-27 uA over corners} 610 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 4940 0 0 {name=MHL l=0.45u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4910 0 1 {name=l169 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1020 4940 0 0 {name=l170 sig_type=std_logic lab=hh}
C {lab_pin.sym} 1060 4970 0 1 {name=l171 sig_type=std_logic lab=hl}
C {lab_pin.sym} 1060 4940 0 1 {name=l172 sig_type=std_logic lab=vcc}
T {main holder switch: gate held at 2 Vgs(n) (1.0-1.5 V),} 1130 4900 0 0 0.2 0.2 {}
T {so RHL, not MHL, sets the current} 1130 4914 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 4940 0 0 {name=RHL w=4e-06 l=2.284e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 4910 0 1 {name=l173 sig_type=std_logic lab=hl}
C {lab_pin.sym} 1560 4970 0 1 {name=l174 sig_type=std_logic lab=in}
T {1.5 k: 1.2 mA at ss_cold 3.0 V, 2.0 mA at ff_hot} 1650 4900 0 0 0.2 0.2 {}
T {(Q1 sink 0.62-0.96 mA); isolates MHL's drain from in} 1650 4914 0 0 0.2 0.2 {}
C {capa.sym} 2080 4940 0 0 {name=Cw_in m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2080 4910 0 1 {name=l175 sig_type=std_logic lab=in}
C {lab_pin.sym} 2080 4970 0 1 {name=l176 sig_type=std_logic lab=gnd}
T {estimated wire load} 2170 4900 0 0 0.2 0.2 {}
T {holder gate hh: pulled low while EN high and vcca low (vlow); pulled up by 1 uA, or hard while EN low} -100 5090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5460 0 0 {name=MSP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5430 0 1 {name=l177 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 5460 0 0 {name=l178 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 20 5490 0 1 {name=l179 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 20 5460 0 1 {name=l180 sig_type=std_logic lab=vcc}
T {senses vcc - vcca against MSN's 1 uA: vlow falls} 90 5420 0 0 0.2 0.2 {}
T {at vcca = 2.4 V (ss_cold), 2.8 V (tt), 3.25 V (ff_hot)} 90 5434 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 5460 0 0 {name=MSN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5430 0 1 {name=l181 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 500 5460 0 0 {name=l182 sig_type=std_logic lab=nref}
C {lab_pin.sym} 540 5490 0 1 {name=l183 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 5460 0 1 {name=l184 sig_type=std_logic lab=gnd}
T {1 uA PTAT pull-down: vlow low once vcca is up} 610 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 5460 0 0 {name=MNA1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 5430 0 1 {name=l185 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1020 5460 0 0 {name=l186 sig_type=std_logic lab=ent}
C {lab_pin.sym} 1060 5490 0 1 {name=l187 sig_type=std_logic lab=hh}
C {lab_pin.sym} 1060 5460 0 1 {name=l188 sig_type=std_logic lab=vcc}
T {EN low: holder gate high (off)} 1130 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 5460 0 0 {name=MNA2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5430 0 1 {name=l189 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1540 5460 0 0 {name=l190 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1580 5490 0 1 {name=l191 sig_type=std_logic lab=hh}
C {lab_pin.sym} 1580 5460 0 1 {name=l192 sig_type=std_logic lab=vcc}
T {1 uA PTAT from pb (1/20 of MP0): charges hh} 1650 5420 0 0 0.2 0.2 {}
T {(0.5 pF) at 2 V/us, so the holder lets go in ~0.4 us} 1650 5434 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 5460 0 0 {name=MNA3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 5430 0 1 {name=l193 sig_type=std_logic lab=hh}
C {lab_pin.sym} 2060 5460 0 0 {name=l194 sig_type=std_logic lab=ent}
C {lab_pin.sym} 2100 5490 0 1 {name=l195 sig_type=std_logic lab=hhn}
C {lab_pin.sym} 2100 5460 0 1 {name=l196 sig_type=std_logic lab=gnd}
T {series pull-down: hh low while EN high} 2170 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 5460 0 0 {name=MNA4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 5430 0 1 {name=l197 sig_type=std_logic lab=hhn}
C {lab_pin.sym} 2580 5460 0 0 {name=l198 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 2620 5490 0 1 {name=l199 sig_type=std_logic lab=hhk}
C {lab_pin.sym} 2620 5460 0 1 {name=l200 sig_type=std_logic lab=gnd}
T {and vcca still low} 2690 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 5460 0 0 {name=CHH model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 5430 0 1 {name=l201 sig_type=std_logic lab=hh}
C {lab_pin.sym} 3120 5490 0 1 {name=l202 sig_type=std_logic lab=gnd}
T {0.5 pF on hh: slow release} 3210 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5720 0 0 {name=MNK1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5690 0 1 {name=l203 sig_type=std_logic lab=hhk}
C {lab_pin.sym} -20 5720 0 0 {name=l204 sig_type=std_logic lab=hhk}
C {lab_pin.sym} 20 5750 0 1 {name=l205 sig_type=std_logic lab=hhk2}
C {lab_pin.sym} 20 5720 0 1 {name=l206 sig_type=std_logic lab=gnd}
T {two NMOS diodes: hh sits at 1.0-1.5 V while holding,} 90 5680 0 0 0.2 0.2 {}
T {so its 1 uA ramp reaches the holder's knee in ~0.3 us} 90 5694 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 5720 0 0 {name=MNK2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5690 0 1 {name=l207 sig_type=std_logic lab=hhk2}
C {lab_pin.sym} 500 5720 0 0 {name=l208 sig_type=std_logic lab=hhk2}
C {lab_pin.sym} 540 5750 0 1 {name=l209 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 5720 0 1 {name=l210 sig_type=std_logic lab=gnd}
T {wide: pull hh down in ns at EN rising} 610 5680 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 40 0 0 {name=p2 lab=gnd}
C {iopin.sym} -400 80 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {iopin.sym} -400 160 0 0 {name=p5 lab=in}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vcca}
C {opin.sym} -400 240 0 0 {name=p7 lab=vb3}
C {opin.sym} -400 280 0 0 {name=p8 lab=vb4}
C {opin.sym} -400 320 0 0 {name=p9 lab=nb_in}
C {opin.sym} -400 360 0 0 {name=p10 lab=nb_pa}
C {opin.sym} -400 400 0 0 {name=p11 lab=nb_ota}
C {opin.sym} -400 440 0 0 {name=p12 lab=vped}
