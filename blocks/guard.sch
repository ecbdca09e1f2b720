v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guard: overload protection acting on outm's voltage. An NMOS pair compares outm with
outd (the dummy's equal DC level; outd carries the same gate load); MG1's current,
mirrored by MPd/MPo into gk, fights the fixed sink MNo (15 of the tail's 20 units).
While outm - outd is under the threshold (MG1 under 300 uA: 0.15-0.18 V at the three
corners, less at ff, -40 C, high supply, more at ss, 85 C, low supply; it scales with the
PTAT tail and the rppd degeneration), MNo holds gk at ground (under 1 nA into in):
QM1 and QSK0-4 are off, draw no current and make no noise. Above it the excess, up to
100 uA, drives QM1 and QSK0-4 (50:1) to sink up to 5 mA from in, so Q1 keeps conducting
and outm stays ~0.22 V over outd at 4 mA of light (Q3 DC + dV <= 1.45 V). Cdg sets the
loop's dominant pole (the loop closes through the MRGC's input and the photodiode).} -500 -760 0 0 0.2 0.2 {}
C {iopin.sym} -500 -540 0 0 {name=p1 lab=vcca}
C {iopin.sym} -500 -500 0 0 {name=p2 lab=gnd}
C {iopin.sym} -500 -460 0 0 {name=p3 lab=in}
C {ipin.sym} -500 -420 0 0 {name=p4 lab=outm}
C {ipin.sym} -500 -380 0 0 {name=p5 lab=outd}
C {ipin.sym} -500 -340 0 0 {name=p6 lab=nb_in}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MG1 l=0.5u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 sig_type=std_logic lab=dg1}
C {lab_pin.sym} 20 330 0 1 {name=l2 sig_type=std_logic lab=sg1}
C {lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=outm}
C {lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {pair (outm): 200 uA each at balance;\nits gate is outm's only load (~60 fF)} 50 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MG2 l=0.5u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l5 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 520 330 0 1 {name=l6 sig_type=std_logic lab=sg2}
C {lab_pin.sym} 480 300 0 0 {name=l7 sig_type=std_logic lab=outd}
C {lab_pin.sym} 520 300 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {pair (outd): as MG1, so outd carries the\nsame capacitance as outm} 550 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 25 600 0 0 {name=RS1 w=2u l=2.9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 25 570 0 1 {name=l9 sig_type=std_logic lab=sg1}
C {lab_pin.sym} 25 630 0 1 {name=l10 sig_type=std_logic lab=tg}
T {~380 ohm: with 2/gm, the pair's\ndegeneration; sets the threshold (MG1\nfrom 200 to 300 uA) and the slope} 55 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 525 600 0 0 {name=RS2 w=2u l=2.9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 525 570 0 1 {name=l11 sig_type=std_logic lab=sg2}
C {lab_pin.sym} 525 630 0 1 {name=l12 sig_type=std_logic lab=tg}
T {as RS1, separate instance} 555 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 900 0 0 {name=MT l=2u w=20u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 870 0 1 {name=l13 sig_type=std_logic lab=tg}
C {lab_pin.sym} 270 930 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 230 900 0 0 {name=l15 sig_type=std_logic lab=nb_in}
C {lab_pin.sym} 270 900 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {tail: 20 nb_in units, 400 uA PTAT} 300 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPd l=0.5u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 20 30 0 1 {name=l18 sig_type=std_logic lab=dg1}
C {lab_pin.sym} -20 0 0 0 {name=l19 sig_type=std_logic lab=dg1}
C {lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=vcca}
T {mirror diode: MG1's current, up to\n400 uA; wide, so Vsg ~0.9 V leaves MG1\nin saturation with outm near vcca} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MPo l=0.5u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 520 30 0 1 {name=l22 sig_type=std_logic lab=gk}
C {lab_pin.sym} 480 0 0 0 {name=l23 sig_type=std_logic lab=dg1}
C {lab_pin.sym} 520 0 0 1 {name=l24 sig_type=std_logic lab=vcca}
T {mirror output into gk, 1:1} 550 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MNo l=2u w=20u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l25 sig_type=std_logic lab=gk}
C {lab_pin.sym} 1020 930 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 900 0 0 {name=l27 sig_type=std_logic lab=nb_in}
C {lab_pin.sym} 1020 900 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {offset sink: 15 units, 300 uA = MG1's\ncurrent at the threshold; holds gk at\nground below it} 1050 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 270 0 1 {name=l29 sig_type=std_logic lab=gk}
C {lab_pin.sym} 1020 330 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 300 0 0 {name=l31 sig_type=std_logic lab=gk}
C {lab_pin.sym} 1020 300 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {mirror input, Nx=1: carries MPo - MNo,\n0 to 100 uA} 1050 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 300 0 0 {name=QSK0 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1520 270 0 1 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} 1520 330 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1480 300 0 0 {name=l35 sig_type=std_logic lab=gk}
C {lab_pin.sym} 1520 300 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {sink at in: 5 x Nx=10 (50:1 to QM1),\nup to 5 mA; VCE = in ~0.8-1 V} 1550 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 300 0 0 {name=QSK1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1780 270 0 1 {name=l37 sig_type=std_logic lab=in}
C {lab_pin.sym} 1780 330 0 1 {name=l38 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1740 300 0 0 {name=l39 sig_type=std_logic lab=gk}
C {lab_pin.sym} 1780 300 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {as QSK0} 1810 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 300 0 0 {name=QSK2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2040 270 0 1 {name=l41 sig_type=std_logic lab=in}
C {lab_pin.sym} 2040 330 0 1 {name=l42 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2000 300 0 0 {name=l43 sig_type=std_logic lab=gk}
C {lab_pin.sym} 2040 300 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {as QSK0} 2070 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2280 300 0 0 {name=QSK3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2300 270 0 1 {name=l45 sig_type=std_logic lab=in}
C {lab_pin.sym} 2300 330 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2260 300 0 0 {name=l47 sig_type=std_logic lab=gk}
C {lab_pin.sym} 2300 300 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {as QSK0} 2330 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2540 300 0 0 {name=QSK4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2560 270 0 1 {name=l49 sig_type=std_logic lab=in}
C {lab_pin.sym} 2560 330 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2520 300 0 0 {name=l51 sig_type=std_logic lab=gk}
C {lab_pin.sym} 2560 300 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {as QSK0} 2590 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=Cdg model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 1 {name=l53 sig_type=std_logic lab=dg1}
C {lab_pin.sym} 250 30 0 1 {name=l54 sig_type=std_logic lab=vcca}
T {1.95 pF: dominant pole of the guard's\nloop at MPd (~1/(2 pi 2 pF / gm)); without\nit the loop rings or oscillates at ff, -40 C} 280 -70 0 0 0.2 0.2 {}
C {capa.sym} 0 1260 0 0 {name=Cw_dg1 m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 1230 0 1 {name=l55 sig_type=std_logic lab=dg1}
C {lab_pin.sym} 0 1290 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {capa.sym} 250 1260 0 0 {name=Cw_gk m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 250 1230 0 1 {name=l57 sig_type=std_logic lab=gk}
C {lab_pin.sym} 250 1290 0 1 {name=l58 sig_type=std_logic lab=gnd}
C {capa.sym} 500 1260 0 0 {name=Cw_tg m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 500 1230 0 1 {name=l59 sig_type=std_logic lab=tg}
C {lab_pin.sym} 500 1290 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {capa.sym} 750 1260 0 0 {name=Cw_sg1 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 750 1230 0 1 {name=l61 sig_type=std_logic lab=sg1}
C {lab_pin.sym} 750 1290 0 1 {name=l62 sig_type=std_logic lab=gnd}
C {capa.sym} 1000 1260 0 0 {name=Cw_sg2 m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1000 1230 0 1 {name=l63 sig_type=std_logic lab=sg2}
C {lab_pin.sym} 1000 1290 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {Cw_*: estimated wire loads} 0 1350 0 0 0.2 0.2 {}
