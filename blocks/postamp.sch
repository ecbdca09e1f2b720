v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 400 -600 0 0 {name=RCM w=6e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -630 0 0 {name=l1 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 400 -570 0 0 {name=l2 sig_type=std_logic lab=vl}
T {Rcm ~90 ohm: the tail (1.2 mA PTAT) drops 0.1 V here, so the pair's off side} 470 -640 0 0 0.2 0.2 {}
T {sees vcca - vl less: <= 1.45 V with the pair fully switched; no differential signal} 470 -626 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RCA w=2e-6 l=5.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l3 sig_type=std_logic lab=vl}
C {lab_pin.sym} 200 -370 0 0 {name=l4 sig_type=std_logic lab=cn}
T {Rc ~750 ohm: Ic Rc = 0.45 V at 0.6 mA;} 270 -440 0 0 0.2 0.2 {}
T {sets gain with RE, tracks it over res corners} 270 -426 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RCB w=2e-6 l=5.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l5 sig_type=std_logic lab=vl}
C {lab_pin.sym} 600 -370 0 0 {name=l6 sig_type=std_logic lab=cp}
T {same as RCA (matched)} 670 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=REFN w=2e-6 l=10.75e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l7 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1000 -370 0 0 {name=l8 sig_type=std_logic lab=efcn}
T {Rc_ef ~1.4 kohm: EF VCE = Rcm It + drop + Vbe - Rc_ef Ic:} 1070 -440 0 0 0.2 0.2 {}
T {>= 0.45 V hot in DC, <= 1.45 V cold with the pair switched (2 drop)} 1070 -426 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=REFP w=2e-6 l=10.75e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -430 0 0 {name=l9 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1400 -370 0 0 {name=l10 sig_type=std_logic lab=efcp}
T {same as REFN} 1470 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=CEFN model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l11 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1200 -370 0 0 {name=l12 sig_type=std_logic lab=efcn}
T {holds the EF collector for ~2 ns (Rc_ef C): a fast full switch cuts} 1270 -440 0 0 0.2 0.2 {}
T {the EF off while its load slews, which would pull efcn to vcca} 1270 -426 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -400 0 0 {name=CEFP model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 0 {name=l13 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1600 -370 0 0 {name=l14 sig_type=std_logic lab=efcp}
T {same as CEFN} 1670 -440 0 0 0.2 0.2 {}
C {capa.sym} 300 -200 0 0 {name=Cw_cn m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 300 -230 0 0 {name=l15 sig_type=std_logic lab=cn}
C {lab_pin.sym} 300 -170 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {estimated wire load} 370 -240 0 0 0.2 0.2 {}
C {capa.sym} 700 -200 0 0 {name=Cw_cp m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 700 -230 0 0 {name=l17 sig_type=std_logic lab=cp}
C {lab_pin.sym} 700 -170 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {estimated wire load} 770 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=QEN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1020 -230 0 1 {name=l19 sig_type=std_logic lab=efcn}
C {lab_pin.sym} 980 -200 0 0 {name=l20 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1020 -170 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 -200 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {EF at 0.5 mA; Nx=2 keeps Cbc small on cn} 1070 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 -200 0 0 {name=QEP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1420 -230 0 1 {name=l23 sig_type=std_logic lab=efcp}
C {lab_pin.sym} 1380 -200 0 0 {name=l24 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1420 -170 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 -200 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {EF to outp (outp follows cp: + polarity)} 1470 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l27 sig_type=std_logic lab=cn}
C {lab_pin.sym} 180 0 0 0 {name=l28 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l29 sig_type=std_logic lab=ea}
C {lab_pin.sym} 220 0 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {pair side at 0.6 mA as four Nx=1 instances (QA1-QA4), Nx=4 in all: the kit draws one 10 % area sample per instance whatever its Nx, so four draws halve the Vbe offset; RE 7 ohm in parallel, Cbc doubled, still 3.8-4.7 GHz} 270 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l31 sig_type=std_logic lab=cp}
C {lab_pin.sym} 580 0 0 0 {name=l32 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 30 0 1 {name=l33 sig_type=std_logic lab=eb}
C {lab_pin.sym} 620 0 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {as QA1-QA4 (QB1-QB4)} 670 -40 0 0 0.2 0.2 {}
C {capa.sym} 1100 0 0 0 {name=Cw_outn m=1 value=30f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1100 -30 0 0 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1100 30 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {estimated wire load} 1170 -40 0 0 0.2 0.2 {}
C {capa.sym} 1500 0 0 0 {name=Cw_outp m=1 value=30f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1500 -30 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 30 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {estimated wire load} 1570 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 200 0 0 {name=REA w=4e-6 l=1.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l39 sig_type=std_logic lab=ea}
C {lab_pin.sym} 220 230 0 0 {name=l40 sig_type=std_logic lab=tail}
T {RE ~90 ohm each side: sets the gain to 4.6 with Rc (both rppd: the res corner} 290 160 0 0 0.2 0.2 {}
T {cancels); 1.2 mA x RE = 0.11 V adds to the off side's VCE when switched} 290 174 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 200 0 0 {name=REB w=4e-6 l=1.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l41 sig_type=std_logic lab=eb}
C {lab_pin.sym} 620 230 0 0 {name=l42 sig_type=std_logic lab=tail}
T {same as REA} 690 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MT l=1u w=10u ng=1 m=56 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 400 0 0 {name=l44 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 420 430 0 1 {name=l45 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 400 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {tail sink: 56 units of 20 uA PTAT; drain above the diode's (+8 % CLM): 1.2 mA} 470 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MEN l=1u w=10u ng=1 m=23 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 200 0 0 {name=l48 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 1020 230 0 1 {name=l49 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 200 0 1 {name=l50 sig_type=std_logic lab=gnd}
T {EF sink: 23 units (+8 % CLM) = 0.5 mA PTAT} 1070 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MEP l=1u w=10u ng=1 m=23 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1380 200 0 0 {name=l52 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 1420 230 0 1 {name=l53 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1420 200 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {same as MEN} 1470 160 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vcca}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -160 0 0 {name=p5 lab=outp}
C {opin.sym} -300 -100 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 -40 0 0 {name=p7 lab=nb_pa}
T {postamp: degenerated npn13G2 pair, rppd loads, emitter followers; gain +4.6, >= 500 MHz} -300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 470 0 1 {name=l200 sig_type=std_logic lab=cn}
C {lab_pin.sym} 180 500 0 0 {name=l201 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 530 0 1 {name=l202 sig_type=std_logic lab=ea}
C {lab_pin.sym} 220 500 0 1 {name=l203 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 500 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 470 0 1 {name=l204 sig_type=std_logic lab=cp}
C {lab_pin.sym} 580 500 0 0 {name=l205 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 530 0 1 {name=l206 sig_type=std_logic lab=eb}
C {lab_pin.sym} 620 500 0 1 {name=l207 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 700 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 670 0 1 {name=l208 sig_type=std_logic lab=cn}
C {lab_pin.sym} 180 700 0 0 {name=l209 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 730 0 1 {name=l210 sig_type=std_logic lab=ea}
C {lab_pin.sym} 220 700 0 1 {name=l211 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 700 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 670 0 1 {name=l212 sig_type=std_logic lab=cp}
C {lab_pin.sym} 580 700 0 0 {name=l213 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 730 0 1 {name=l214 sig_type=std_logic lab=eb}
C {lab_pin.sym} 620 700 0 1 {name=l215 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 900 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 870 0 1 {name=l216 sig_type=std_logic lab=cn}
C {lab_pin.sym} 180 900 0 0 {name=l217 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 930 0 1 {name=l218 sig_type=std_logic lab=ea}
C {lab_pin.sym} 220 900 0 1 {name=l219 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 870 0 1 {name=l220 sig_type=std_logic lab=cp}
C {lab_pin.sym} 580 900 0 0 {name=l221 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 930 0 1 {name=l222 sig_type=std_logic lab=eb}
C {lab_pin.sym} 620 900 0 1 {name=l223 sig_type=std_logic lab=gnd}
T {QA2-QA4, QB2-QB4: the rest of the pair, separate instances} 100 440 0 0 0.2 0.2 {}
