v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable buffer: EN pin (through the pad's 1 kohm) and sg -> NAND enb -> enq (qualified enable, a port: the ALC's preset), hv CMOS on vcc} -100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MI1P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 260 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 290 0 1 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 260 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {NAND with MI1Q/MI1M (en and sg), trip near vcc/2;} 90 220 0 0 0.2 0.2 {}
T {small input load for the 1 kohm pin} 90 234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=MI1N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 500 260 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 290 0 1 {name=l7 sig_type=std_logic lab=en1}
C {lab_pin.sym} 540 260 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {in series with MI1M: enb low only with en and sg high} 610 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 260 0 0 {name=MI2P l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1020 260 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 290 0 1 {name=l11 sig_type=std_logic lab=enq}
C {lab_pin.sym} 1060 260 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {drives hg pull-up, NAND, small holder} 1130 220 0 0 0.2 0.2 {}
T {(about 0.1 pF): edges of a few ns} 1130 234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 260 0 0 {name=MI2N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l13 sig_type=std_logic lab=enq}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=MNIN l=2u w=20u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l55 sig_type=std_logic lab=nb_in}
C {lab_pin.sym} -20 1820 0 0 {name=l56 sig_type=std_logic lab=nb_in}
C {lab_pin.sym} 20 1850 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1820 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {4 units of 20u x 2u, as the Q1 sinks: nb_in feeds 80 units} 90 1780 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3900 0 0 {name=MHU l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3870 0 1 {name=l131 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 500 3900 0 0 {name=l132 sig_type=std_logic lab=enq}
C {lab_pin.sym} 540 3930 0 1 {name=l133 sig_type=std_logic lab=hg}
C {lab_pin.sym} 540 3900 0 1 {name=l134 sig_type=std_logic lab=vcc}
T {EN low: hg to vcc; 16 um charges the header's gate} 610 3860 0 0 0.2 0.2 {}
T {(about 2.5 pF with CHM) within a few ns of EN falling} 610 3874 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3900 0 0 {name=MHD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3870 0 1 {name=l135 sig_type=std_logic lab=hg}
C {lab_pin.sym} 1020 3900 0 0 {name=l136 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1060 3930 0 1 {name=l137 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 3900 0 1 {name=l138 sig_type=std_logic lab=gnd}
T {2 uA PTAT discharges the header gate:} 1130 3860 0 0 0.2 0.2 {}
T {sets the vcca ramp (about 1 us)} 1130 3874 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3900 0 0 {name=MVPD l=0.45u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3870 0 1 {name=l139 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1540 3900 0 0 {name=l140 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 3930 0 1 {name=l141 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 3900 0 1 {name=l142 sig_type=std_logic lab=gnd}
T {EN low: vcca to ground (about 15 mA at 3 V): vcca must be} 1650 3860 0 0 0.2 0.2 {}
T {down before B1's fall cuts Q1 off with c1m stranded} 1650 3874 0 0 0.2 0.2 {}
C {capa.sym} 2080 3900 0 0 {name=Cw_vcca m=1 value=2p footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2080 3870 0 1 {name=l143 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 2080 3930 0 1 {name=l144 sig_type=std_logic lab=gnd}
T {estimated wire load} 2170 3860 0 0 0.2 0.2 {}
C {capa.sym} 2600 3900 0 0 {name=Cw_hg m=1 value=100f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2600 3870 0 1 {name=l145 sig_type=std_logic lab=hg}
C {lab_pin.sym} 2600 3930 0 1 {name=l146 sig_type=std_logic lab=gnd}
T {estimated wire load} 2690 3860 0 0 0.2 0.2 {}
T {vb4 = 2 Vbe, vb3m = vb3d = vb4 + 0.645 (vcca - vb4): two equal 80 uA dividers hung on vcca, one per side, so that Q3m's base current when it saturates cannot drag the dummy's vb3d; at EN falling both are lifted toward vcca} -100 4050 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 4420 0 0 {name=RVA w=1e-06 l=2.900e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4390 0 1 {name=l147 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 0 4450 0 1 {name=l148 sig_type=std_logic lab=vb3m}
T {7.5 k: 0.355 of the 21.2 k above vb4 (0.4 before: c1m about 0.09 V higher at -40 C, 3.6 V, so Q3m stays under 1.5 V when Q1 cuts off under overload; higher ratios push Q1m past 1.49 V there at 85 C)} 90 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 4420 0 0 {name=RVB w=1e-06 l=5.268e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4390 0 1 {name=l149 sig_type=std_logic lab=vb3m}
C {lab_pin.sym} 520 4450 0 1 {name=l150 sig_type=std_logic lab=vb4}
T {13.7 k: 0.645 of it, so vb3m - vb4 = 0.645 (vcca - vb4)} 610 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 4420 0 0 {name=QV1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1060 4390 0 1 {name=l151 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 1020 4420 0 0 {name=l152 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 1060 4450 0 1 {name=l153 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 1060 4420 0 1 {name=l154 sig_type=std_logic lab=gnd}
T {Nx=2 at 160 uA (both dividers): the core's density} 1130 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 4420 0 0 {name=QV2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1580 4390 0 1 {name=l155 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 1540 4420 0 0 {name=l156 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 1580 4450 0 1 {name=l157 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 4420 0 1 {name=l158 sig_type=std_logic lab=gnd}
C {capa.sym} 2080 4420 0 0 {name=Cw_vb3 m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2080 4390 0 1 {name=l159 sig_type=std_logic lab=vb3m}
C {lab_pin.sym} 2080 4450 0 1 {name=l160 sig_type=std_logic lab=gnd}
T {estimated wire load} 2170 4380 0 0 0.2 0.2 {}
C {capa.sym} 2600 4420 0 0 {name=Cw_vb4 m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2600 4390 0 1 {name=l161 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 2600 4450 0 1 {name=l162 sig_type=std_logic lab=gnd}
T {estimated wire load} 2690 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 4420 0 0 {name=MV3U l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 4390 0 1 {name=l30001 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 3100 4420 0 0 {name=l30002 sig_type=std_logic lab=enq}
C {lab_pin.sym} 3140 4450 0 1 {name=l30003 sig_type=std_logic lab=v3u}
C {lab_pin.sym} 3140 4420 0 1 {name=l30004 sig_type=std_logic lab=vcc}
T {EN low: RV3U across RVA while vcca falls;} 3210 4380 0 0 0.2 0.2 {}
T {EN high: off (Vsg <= 0); w=4u: its on resistance is small beside RV3U || RV3UD (19.5 k)} 3210 4394 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3640 4420 0 0 {name=RV3U w=1e-06 l=150e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 4390 0 1 {name=l30005 sig_type=std_logic lab=v3u}
C {lab_pin.sym} 3640 4450 0 1 {name=l30006 sig_type=std_logic lab=vb3m}
T {39 k: lifts vb3m up to about 80 mV (ratio 0.645 -> 0.685), so c1m} 3730 4380 0 0 0.2 0.2 {}
T {is left nearer mid-way between in and vcca when Q1 cuts off} 3730 4394 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 3900 0 0 {name=CHM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 3870 0 1 {name=l20001 sig_type=std_logic lab=hg}
C {lab_pin.sym} 3120 3930 0 1 {name=l20002 sig_type=std_logic lab=vcca}
T {Miller capacitor hg to vcca: MHD's 2 uA sets the ramp,} 3210 3860 0 0 0.2 0.2 {}
T {dvcca/dt = 2 uA / C, whatever the load on vcca} 3210 3874 0 0 0.2 0.2 {}
T {dummy side: RVAD/RVBD, a replica of RVA/RVB (vb3d = vb3m)} -100 4458 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4510 0 0 {name=RVAD w=1e-06 l=2.900e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4480 0 1 {name=l40001 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 0 4540 0 1 {name=l40002 sig_type=std_logic lab=vb3d}
T {7.5 k, as RVA} 90 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 4510 0 0 {name=RVBD w=1e-06 l=5.268e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4480 0 1 {name=l40003 sig_type=std_logic lab=vb3d}
C {lab_pin.sym} 520 4540 0 1 {name=l40004 sig_type=std_logic lab=vb4}
T {13.7 k, as RVB} 610 4470 0 0 0.2 0.2 {}
C {capa.sym} 2080 4510 0 0 {name=Cw_vb3d m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2080 4480 0 1 {name=l40005 sig_type=std_logic lab=vb3d}
C {lab_pin.sym} 2080 4540 0 1 {name=l40006 sig_type=std_logic lab=gnd}
T {estimated wire load} 2170 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3640 4510 0 0 {name=RV3UD w=1e-06 l=150e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 4480 0 1 {name=l40007 sig_type=std_logic lab=v3u}
C {lab_pin.sym} 3640 4540 0 1 {name=l40008 sig_type=std_logic lab=vb3d}
T {39 k, as RV3U: the same lift on vb3d} 3730 4470 0 0 0.2 0.2 {}
T {in holder. EN low: 15-27 uA (MHS, RHS). From EN rising until vcca is up: a floor clamp (flipped follower MX, MXP) that sources} -100 4570 0 0 0.3 0.3 {}
T {into in only while in is below a Vbe-tracking floor, about 25 mV under in's enabled level, so Q2 is never driven into saturation,} -100 4600 0 0 0.3 0.3 {}
T {even with 200 uA of ambient; limited to about 3 mA by RXS. Hands over to Q1 as vcca rises; off while enabled} -100 4630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4940 0 0 {name=MHS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4910 0 1 {name=l10001 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 4940 0 0 {name=l10002 sig_type=std_logic lab=enq}
C {lab_pin.sym} 20 4970 0 1 {name=l10003 sig_type=std_logic lab=hs}
C {lab_pin.sym} 20 4940 0 1 {name=l10004 sig_type=std_logic lab=vcc}
T {EN low: small path on; EN high: off (Vsg = 0)} 90 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 4940 0 0 {name=RHS w=5e-07 l=0.0002333 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4910 0 1 {name=l10005 sig_type=std_logic lab=hs}
C {lab_pin.sym} 520 4970 0 1 {name=l10006 sig_type=std_logic lab=in}
T {120 k: (vcc - Vbe)/R = 15-27 uA over corners} 610 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 4940 0 0 {name=MX l=0.7u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4910 0 1 {name=l10007 sig_type=std_logic lab=hxd}
C {lab_pin.sym} 1020 4940 0 0 {name=l10008 sig_type=std_logic lab=hx}
C {lab_pin.sym} 1060 4970 0 1 {name=l10009 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 4940 0 1 {name=l10010 sig_type=std_logic lab=gnd}
T {clamp sense: common gate from in; conducts} 1130 4900 0 0 0.2 0.2 {}
T {8 uA (1/5 of MXR) when in equals hre} 1130 4914 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 4940 0 0 {name=MXI l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4910 0 1 {name=l10011 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1540 4940 0 0 {name=l10012 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1580 4970 0 1 {name=l10013 sig_type=std_logic lab=hxd}
C {lab_pin.sym} 1580 4940 0 1 {name=l10014 sig_type=std_logic lab=vcc}
T {10 uA from pb; MXR (x5 of MX) carries MUP's 40 uA, so MX} 1650 4900 0 0 0.2 0.2 {}
T {exceeds it only below the floor; only the excess flows} 1650 4914 0 0 0.2 0.2 {}
T {in MXB (a current comparator, no offset of Vt)} 1650 4928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 5200 0 0 {name=MXB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5170 0 1 {name=l10015 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1540 5200 0 0 {name=l10016 sig_type=std_logic lab=hxd}
C {lab_pin.sym} 1580 5230 0 1 {name=l10017 sig_type=std_logic lab=hxd}
C {lab_pin.sym} 1580 5200 0 1 {name=l10018 sig_type=std_logic lab=vcc}
T {PMOS diode: MX's excess current; MXP copies it x178,} 1650 5160 0 0 0.2 0.2 {}
T {so the holder rises by about 0.2 mA per 10 mV below the floor (bias_clamp)} 1650 5174 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 4940 0 0 {name=MXP l=0.45u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 4910 0 1 {name=l10019 sig_type=std_logic lab=hxs}
C {lab_pin.sym} 2060 4940 0 0 {name=l10020 sig_type=std_logic lab=hxd}
C {lab_pin.sym} 2100 4970 0 1 {name=l10021 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 4940 0 1 {name=l10022 sig_type=std_logic lab=vcc}
T {clamp output: x178 of MXB into in;} 2170 4900 0 0 0.2 0.2 {}
T {off while in is above the floor (MXB carries nothing)} 2170 4914 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 4940 0 0 {name=RXS w=4e-06 l=4.5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 4910 0 1 {name=l10023 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2600 4970 0 1 {name=l10024 sig_type=std_logic lab=hxs}
T {300 ohm: limits the clamp to about 3 mA if in starts} 2690 4900 0 0 0.2 0.2 {}
T {far below its floor (EN soon after a disable)} 2690 4914 0 0 0.2 0.2 {}
C {capa.sym} 4680 4940 0 0 {name=Cw_in m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 4680 4910 0 1 {name=l10025 sig_type=std_logic lab=in}
C {lab_pin.sym} 4680 4970 0 1 {name=l10026 sig_type=std_logic lab=gnd}
T {estimated wire load} 4770 4900 0 0 0.2 0.2 {}
C {capa.sym} 5200 4940 0 0 {name=Cw_hxd m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 5200 4910 0 1 {name=l10027 sig_type=std_logic lab=hxd}
C {lab_pin.sym} 5200 4970 0 1 {name=l10028 sig_type=std_logic lab=gnd}
T {estimated wire load} 5290 4900 0 0 0.2 0.2 {}
T {hx = Vgs + Vbe (replica of the floor), fed by 40 uA while the lines are on and vcca is low (vlow high); then opened, held on CHN and ramped down} -100 5090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5460 0 0 {name=MSP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5430 0 1 {name=l10029 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 5460 0 0 {name=l10030 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 20 5490 0 1 {name=l10031 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 20 5460 0 1 {name=l10032 sig_type=std_logic lab=vcc}
T {senses vcc - vcca against MSN's 1 uA: vlow falls} 90 5420 0 0 0.2 0.2 {}
T {at vcca = 2.4 V (ss_cold), 2.8 V (tt), 3.25 V (ff_hot)} 90 5434 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 5460 0 0 {name=MSN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5430 0 1 {name=l10033 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 500 5460 0 0 {name=l10034 sig_type=std_logic lab=nref}
C {lab_pin.sym} 540 5490 0 1 {name=l10035 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 5460 0 1 {name=l10036 sig_type=std_logic lab=gnd}
T {1 uA PTAT pull-down: vlow low once vcca is up} 610 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 5460 0 0 {name=MUP l=2u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 5430 0 1 {name=l10037 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1020 5460 0 0 {name=l10038 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 5490 0 1 {name=l10039 sig_type=std_logic lab=hu}
C {lab_pin.sym} 1060 5460 0 1 {name=l10040 sig_type=std_logic lab=vcc}
T {40 uA from pb (on with the lines): the replica's} 1130 5420 0 0 0.2 0.2 {}
T {current, 4 x MXI's (copies of the same unit)} 1130 5434 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 5460 0 0 {name=MUS l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5430 0 1 {name=l10041 sig_type=std_logic lab=hu}
C {lab_pin.sym} 1540 5460 0 0 {name=l10042 sig_type=std_logic lab=vlb}
C {lab_pin.sym} 1580 5490 0 1 {name=l10043 sig_type=std_logic lab=hr}
C {lab_pin.sym} 1580 5460 0 1 {name=l10044 sig_type=std_logic lab=vcc}
T {switch: feeds the replica while vcca is low (vlb low);} 1650 5420 0 0 0.2 0.2 {}
T {open, hu sits at vcc (MUP in triode)} 1650 5434 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 5460 0 0 {name=MUK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 5430 0 1 {name=l10045 sig_type=std_logic lab=hu}
C {lab_pin.sym} 4660 5460 0 0 {name=l10046 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4700 5490 0 1 {name=l10047 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4700 5460 0 1 {name=l10048 sig_type=std_logic lab=gnd}
T {EN low: holds hu at ground (no floating node)} 4770 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 5460 0 0 {name=MXR l=0.7u w=30u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 5430 0 1 {name=l10049 sig_type=std_logic lab=hr}
C {lab_pin.sym} 2060 5460 0 0 {name=l10050 sig_type=std_logic lab=hr}
C {lab_pin.sym} 2100 5490 0 1 {name=l10051 sig_type=std_logic lab=hre}
C {lab_pin.sym} 2100 5460 0 1 {name=l10052 sig_type=std_logic lab=gnd}
T {replica of MX at 40 uA, its source at a Vbe as MX's} 2170 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 5460 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 5430 0 1 {name=l10053 sig_type=std_logic lab=hre}
C {lab_pin.sym} 2580 5460 0 0 {name=l10054 sig_type=std_logic lab=hre}
C {lab_pin.sym} 2620 5490 0 1 {name=l10055 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2620 5460 0 1 {name=l10056 sig_type=std_logic lab=gnd}
T {floor: Vbe at 40 uA in Nx=1, 40 uA per emitter against Q2's} 2690 5420 0 0 0.2 0.2 {}
T {50: the clamp turns on just under in's enabled level} 2690 5434 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 5460 0 0 {name=MIVP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 5430 0 1 {name=l10057 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3620 5460 0 0 {name=l10058 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 3660 5490 0 1 {name=l10059 sig_type=std_logic lab=vlb}
C {lab_pin.sym} 3660 5460 0 1 {name=l10060 sig_type=std_logic lab=vcc}
T {vlb = not vlow (small: vlow moves slowly)} 3730 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 5460 0 0 {name=MIVN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 5430 0 1 {name=l10061 sig_type=std_logic lab=vlb}
C {lab_pin.sym} 4140 5460 0 0 {name=l10062 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 4180 5490 0 1 {name=l10063 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4180 5460 0 1 {name=l10064 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5720 0 0 {name=MUT l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5690 0 1 {name=l10065 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 5720 0 0 {name=l10066 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 5750 0 1 {name=l10067 sig_type=std_logic lab=hr}
C {lab_pin.sym} 20 5720 0 1 {name=l10068 sig_type=std_logic lab=vcc}
T {~1 uA trickle from pb while enabled: keeps QR} 90 5680 0 0 0.2 0.2 {}
T {conducting, so its VCE stays a Vbe (>= 0.58 V)} 90 5694 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 5460 0 0 {name=MSW l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 5430 0 1 {name=l10069 sig_type=std_logic lab=hr}
C {lab_pin.sym} 3100 5460 0 0 {name=l10070 sig_type=std_logic lab=vlb}
C {lab_pin.sym} 3140 5490 0 1 {name=l10071 sig_type=std_logic lab=hx}
C {lab_pin.sym} 3140 5460 0 1 {name=l10072 sig_type=std_logic lab=vcc}
T {passes hr to MX's gate while holding (vlb low);} 3210 5420 0 0 0.2 0.2 {}
T {open once vcca is up} 3210 5434 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 5720 0 0 {name=MUD l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5690 0 1 {name=l10073 sig_type=std_logic lab=hx}
C {lab_pin.sym} 500 5720 0 0 {name=l10074 sig_type=std_logic lab=nref}
C {lab_pin.sym} 540 5750 0 1 {name=l10075 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 5720 0 1 {name=l10076 sig_type=std_logic lab=gnd}
T {0.5 uA PTAT: then takes hx to ground (in ~0.5 us),} 610 5680 0 0 0.2 0.2 {}
T {so MX and MXP are off (< 0.1 uA into in)} 610 5694 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2860 0 0 {name=MOPV1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2830 0 1 {name=l10077 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 2580 2860 0 0 {name=l10078 sig_type=std_logic lab=enq}
C {lab_pin.sym} 2620 2890 0 1 {name=l10079 sig_type=std_logic lab=npv}
C {lab_pin.sym} 2620 2860 0 1 {name=l10080 sig_type=std_logic lab=gnd}
T {nb_pa held at ground from EN rising until vcca is up} 2690 2820 0 0 0.2 0.2 {}
T {(vlow low): the post-amp stays off while Q1 is held off} 2690 2834 0 0 0.2 0.2 {}
T {by the in holder, so it cannot slam to one side} 2690 2848 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 2860 0 0 {name=MOPV2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2830 0 1 {name=l10081 sig_type=std_logic lab=npv}
C {lab_pin.sym} 3100 2860 0 0 {name=l10082 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 3140 2890 0 1 {name=l10083 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3140 2860 0 1 {name=l10084 sig_type=std_logic lab=gnd}
T {(series with EN: at EN falling nb_pa drops with ldis)} 3210 2820 0 0 0.2 0.2 {}
C {capa.sym} 1040 5720 0 0 {name=Cw_hx m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1040 5690 0 1 {name=l10085 sig_type=std_logic lab=hx}
C {lab_pin.sym} 1040 5750 0 1 {name=l10086 sig_type=std_logic lab=gnd}
T {estimated wire load} 1130 5680 0 0 0.2 0.2 {}
T {in ceiling while disabled and until vcca is up: ambient light charges the 4 nF until Q2's base-emitter clamps it, 130 mV above its enabled level at 500 uA;} -100 5900 0 0 0.3 0.3 {}
T {Q2 then starts hard on as vcca ramps, saturates Q4m, and Q4m's base current drags the shared vb4 down under the dummy. A diode-connected} -100 5930 0 0 0.3 0.3 {}
T {HBT takes the light instead, holding in within about 20 mV of its enabled level; released once vcca is up (vlow low), with the floor clamp} -100 5960 0 0 0.3 0.3 {}
T {(the Q1 sink, 620 uA at -40 C, cannot take 600 uA of light during the ramp: released at EN rising, Q4d reached 1.60 V at 600 uA, ss_cold)} -100 5990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6240 0 0 {name=MCW l=0.45u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6210 0 1 {name=l30101 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 6240 0 0 {name=l30102 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 20 6270 0 1 {name=l30103 sig_type=std_logic lab=cl}
C {lab_pin.sym} 20 6240 0 1 {name=l30104 sig_type=std_logic lab=gnd}
T {vlow high (EN low, or vcca not yet up): on, about 25 ohm,} 90 6200 0 0 0.2 0.2 {}
T {12 mV at 500 uA (w=20u: 45 mV, 10x Q2's current at -40 C)} 90 6214 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 6240 0 0 {name=QCL model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 540 6210 0 1 {name=l30105 sig_type=std_logic lab=cl}
C {lab_pin.sym} 500 6240 0 0 {name=l30106 sig_type=std_logic lab=cl}
C {lab_pin.sym} 540 6270 0 1 {name=l30107 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 6240 0 1 {name=l30108 sig_type=std_logic lab=gnd}
T {Nx=10, half of Q2's area: at 500 uA its Vbe is} 610 6200 0 0 0.2 0.2 {}
T {near in's enabled level (Q2 at about 1.3 mA)} 610 6214 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 40 0 0 {name=p2 lab=gnd}
C {iopin.sym} -400 80 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {opin.sym} -400 480 0 0 {name=p13 lab=enq}
C {iopin.sym} -400 160 0 0 {name=p5 lab=in}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vcca}
C {opin.sym} -400 240 0 0 {name=p7 lab=vb3m}
C {opin.sym} -300 240 0 0 {name=p14 lab=vb3d}
C {opin.sym} -400 280 0 0 {name=p8 lab=vb4}
C {opin.sym} -400 320 0 0 {name=p9 lab=nb_in}
C {opin.sym} -400 360 0 0 {name=p10 lab=nb_pa}
C {opin.sym} -400 400 0 0 {name=p11 lab=nb_ota}
C {opin.sym} -400 440 0 0 {name=p12 lab=vped}
T {as MOIN, for nb_pa} 1110 2900 0 0 0.2 0.2 {}
T {as MOIN, for nb_ota} 1630 2900 0 0 0.2 0.2 {}
T {as MOIN, for vped} 2150 2900 0 0 0.2 0.2 {}
T {inverter with MD1N: ldis = not dly} 1630 3420 0 0 0.2 0.2 {}
T {second Vbe of vb4, as QV1} 1630 4460 0 0 0.2 0.2 {}
T {with MIVP: the inverter's pull-down} 4230 5500 0 0 0.2 0.2 {}
T {second inverter with MD2N} 2670 3420 0 0 0.2 0.2 {}
T {with MI2P} 1630 300 0 0 0.2 0.2 {}
T {Supply-good: sg high once vcc > 2 Vbe + RGD x 20 uA (PTAT), about 2.6 V with little spread over corners and temperature. The detector current, mirrored x2 by PMOS, pulls gx up against a 40 uA PTAT sink;} -100 6400 0 0 0.3 0.3 {}
T {gx high = supply good. Both sides need the reference (MGL, MGR on nref). The polarity and the x4 sink make a starved node read as good in DC (a sink whose gate falls weakens, a PMOS whose gate falls strengthens),} -100 6430 0 0 0.3 0.3 {}
T {so the channel's enabled operating point is found without the enable flipping late in the solver's stepping. No hysteresis (a regenerative edge stalled the power-up transients on an HBT timestep); the threshold sits about 0.5 V under the 3.0 V minimum supply. Qualified enable enq = en AND sg (NAND MI1P/MI1Q/MI1N/MI1M, then MI2)} -100 6460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6770 0 0 {name=MGR l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6740 0 1 {name=l50001 sig_type=std_logic lab=gx}
C {lab_pin.sym} -20 6770 0 0 {name=l50002 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 6800 0 1 {name=l50003 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 6770 0 1 {name=l50004 sig_type=std_logic lab=gnd}
T {40 uA PTAT sink on gx: 4 of MR0's unit (w=10u l=1u);} 90 6730 0 0 0.2 0.2 {}
T {x4 of the reference, so a starved reference weakens it most} 90 6744 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 6770 0 0 {name=MGP0 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 6740 0 1 {name=l50005 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 500 6770 0 0 {name=l50006 sig_type=std_logic lab=gq}
C {lab_pin.sym} 540 6800 0 1 {name=l50007 sig_type=std_logic lab=gq}
C {lab_pin.sym} 540 6770 0 1 {name=l50008 sig_type=std_logic lab=vcc}
T {PMOS diode: takes the detector current (20 uA at} 610 6730 0 0 0.2 0.2 {}
T {the threshold) from QGM through the cascode MGK} 610 6744 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 6770 0 0 {name=MGP1 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 6740 0 1 {name=l50009 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1020 6770 0 0 {name=l50010 sig_type=std_logic lab=gq}
C {lab_pin.sym} 1060 6800 0 1 {name=l50011 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1060 6770 0 1 {name=l50012 sig_type=std_logic lab=vcc}
T {x2 of MGP0 into gx: passes MGR's 40 uA} 1130 6730 0 0 0.2 0.2 {}
T {when the detector passes 20 uA (the threshold)} 1130 6744 0 0 0.2 0.2 {}
C {capa.sym} 2600 6770 0 0 {name=Cw_gx m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2600 6740 0 1 {name=l50013 sig_type=std_logic lab=gx}
C {lab_pin.sym} 2600 6800 0 1 {name=l50014 sig_type=std_logic lab=gnd}
T {estimated wire load} 2690 6730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 7030 0 0 {name=RGD w=1e-06 l=195e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 7000 0 1 {name=l50015 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 7060 0 1 {name=l50016 sig_type=std_logic lab=gd}
T {detector resistor: 20 uA x RGD (PTAT)} 90 6990 0 0 0.2 0.2 {}
T {+ 2 Vbe cancels the Vbe slope (rppd, 50.7 k)} 90 7004 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 7030 0 0 {name=QG1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 540 7000 0 1 {name=l50017 sig_type=std_logic lab=gd}
C {lab_pin.sym} 500 7030 0 0 {name=l50018 sig_type=std_logic lab=gd}
C {lab_pin.sym} 540 7060 0 1 {name=l50019 sig_type=std_logic lab=ge}
C {lab_pin.sym} 540 7030 0 1 {name=l50020 sig_type=std_logic lab=gnd}
T {first Vbe of the threshold (Nx=4 at 20 uA)} 610 6990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 7030 0 0 {name=QG2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1060 7000 0 1 {name=l50021 sig_type=std_logic lab=ge}
C {lab_pin.sym} 1020 7030 0 0 {name=l50022 sig_type=std_logic lab=ge}
C {lab_pin.sym} 1060 7060 0 1 {name=l50023 sig_type=std_logic lab=gl}
C {lab_pin.sym} 1060 7030 0 1 {name=l50024 sig_type=std_logic lab=gnd}
T {second Vbe; diode of the QGM mirror} 1130 6990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 7030 0 0 {name=QGM model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1580 7000 0 1 {name=l50025 sig_type=std_logic lab=gk}
C {lab_pin.sym} 1540 7030 0 0 {name=l50026 sig_type=std_logic lab=ge}
C {lab_pin.sym} 1580 7060 0 1 {name=l50027 sig_type=std_logic lab=gl}
C {lab_pin.sym} 1580 7030 0 1 {name=l50028 sig_type=std_logic lab=gnd}
T {copies the detector current x1 into MGP0;} 1650 6990 0 0 0.2 0.2 {}
T {VCE held near 0.7 V by MGK} 1650 7004 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 7030 0 0 {name=MGK l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 7000 0 1 {name=l50029 sig_type=std_logic lab=gq}
C {lab_pin.sym} 2060 7030 0 0 {name=l50030 sig_type=std_logic lab=gd}
C {lab_pin.sym} 2100 7060 0 1 {name=l50031 sig_type=std_logic lab=gk}
C {lab_pin.sym} 2100 7030 0 1 {name=l50032 sig_type=std_logic lab=gnd}
T {cascode: gate at 2 Vbe keeps QGM's VCE} 2170 6990 0 0 0.2 0.2 {}
T {under a Vbe with gq a Vsg under vcc} 2170 7004 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 7030 0 0 {name=MGL l=1u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 7000 0 1 {name=l50033 sig_type=std_logic lab=gl}
C {lab_pin.sym} 2580 7030 0 0 {name=l50034 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2620 7060 0 1 {name=l50035 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2620 7030 0 1 {name=l50036 sig_type=std_logic lab=gnd}
T {80 uA PTAT ceiling of both branches: no} 2690 6990 0 0 0.2 0.2 {}
T {reference, no detector current, sg low} 2690 7004 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 7290 0 0 {name=MGI1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7260 0 1 {name=l50037 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 7290 0 0 {name=l50038 sig_type=std_logic lab=gx}
C {lab_pin.sym} 20 7320 0 1 {name=l50039 sig_type=std_logic lab=gxb}
C {lab_pin.sym} 20 7290 0 1 {name=l50040 sig_type=std_logic lab=vcc}
T {gxb = not gx} 90 7250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 7290 0 0 {name=MGI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 7260 0 1 {name=l50041 sig_type=std_logic lab=gxb}
C {lab_pin.sym} 500 7290 0 0 {name=l50042 sig_type=std_logic lab=gx}
C {lab_pin.sym} 540 7320 0 1 {name=l50043 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 7290 0 1 {name=l50044 sig_type=std_logic lab=gnd}
T {with MGI1P} 610 7250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 7290 0 0 {name=MGI2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 7260 0 1 {name=l50045 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1020 7290 0 0 {name=l50046 sig_type=std_logic lab=gxb}
C {lab_pin.sym} 1060 7320 0 1 {name=l50047 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1060 7290 0 1 {name=l50048 sig_type=std_logic lab=vcc}
T {sg = not gxb = gx restored} 1130 7250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 7290 0 0 {name=MGI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 7260 0 1 {name=l50049 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1540 7290 0 0 {name=l50050 sig_type=std_logic lab=gxb}
C {lab_pin.sym} 1580 7320 0 1 {name=l50051 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 7290 0 1 {name=l50052 sig_type=std_logic lab=gnd}
T {with MGI2P} 1650 7250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 7290 0 0 {name=CGX model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 7260 0 1 {name=l50053 sig_type=std_logic lab=gx}
C {lab_pin.sym} 2600 7320 0 1 {name=l50054 sig_type=std_logic lab=gnd}
T {0.15 pF to ground: holds gx (sg) low while} 2690 7250 0 0 0.2 0.2 {}
T {vcc is under the reference's start (about 1 V)} 2690 7264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 7550 0 0 {name=MI1Q l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7520 0 1 {name=l50055 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 7550 0 0 {name=l50056 sig_type=std_logic lab=sg}
C {lab_pin.sym} 20 7580 0 1 {name=l50057 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 7550 0 1 {name=l50058 sig_type=std_logic lab=vcc}
T {NAND: sg low holds enb high (disabled)} 90 7510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 7550 0 0 {name=MI1M l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 7520 0 1 {name=l50059 sig_type=std_logic lab=en1}
C {lab_pin.sym} 500 7550 0 0 {name=l50060 sig_type=std_logic lab=sg}
C {lab_pin.sym} 540 7580 0 1 {name=l50061 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 7550 0 1 {name=l50062 sig_type=std_logic lab=gnd}
T {NAND series device with MI1N (both 4u:} 610 7510 0 0 0.2 0.2 {}
T {trip near vcc/2 as the inverter's)} 610 7524 0 0 0.2 0.2 {}
C {capa.sym} 1040 7550 0 0 {name=Cw_sg m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1040 7520 0 1 {name=l50063 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1040 7580 0 1 {name=l50064 sig_type=std_logic lab=gnd}
T {estimated wire load} 1130 7510 0 0 0.2 0.2 {}
C {capa.sym} 1560 7550 0 0 {name=Cw_gq m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1560 7520 0 1 {name=l50065 sig_type=std_logic lab=gq}
C {lab_pin.sym} 1560 7580 0 1 {name=l50066 sig_type=std_logic lab=gnd}
T {estimated wire load} 1650 7510 0 0 0.2 0.2 {}
