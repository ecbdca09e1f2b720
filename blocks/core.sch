v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GERCA core: main and dummy modified regulated cascode (MRGC), drawn interleaved} -100 -320 0 0 0.4 0.4 {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=vcca}
C {iopin.sym} -100 -170 0 0 {name=p2 lab=gnd}
C {iopin.sym} -100 -140 0 0 {name=p3 lab=in}
C {opin.sym} -100 -110 0 0 {name=p4 lab=outm}
C {opin.sym} -100 -80 0 0 {name=p5 lab=outd}
C {ipin.sym} -100 -50 0 0 {name=p6 lab=vb3m}
C {ipin.sym} -100 -35 0 0 {name=p11 lab=vb3d}
C {ipin.sym} -100 -20 0 0 {name=p7 lab=vb4}
C {ipin.sym} -100 10 0 0 {name=p8 lab=nb_in}
C {ipin.sym} -100 40 0 0 {name=p9 lab=vctl}
C {ipin.sym} -100 70 0 0 {name=p10 lab=vped}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q1m model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -130 0 1 {name=l1 sig_type=std_logic lab=c1m}
C {lab_pin.sym} 180 -100 0 0 {name=l2 sig_type=std_logic lab=b1m}
C {lab_pin.sym} 220 -70 0 1 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -100 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {Q1m CB input, Nx=10: RE1 = 2.9 ohm; 0.8 mA PTAT sets gm1 = 31 mS (Rin = (1/gm1+RE1)/(1+A))} 160 -55 0 0 0.13 0.13 {}
C {sg13g2_pr/npn13G2.sym} 460 -100 0 0 {name=Q3m model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 480 -130 0 1 {name=l5 sig_type=std_logic lab=outm}
C {lab_pin.sym} 440 -100 0 0 {name=l6 sig_type=std_logic lab=vb3m}
C {lab_pin.sym} 480 -70 0 1 {name=l7 sig_type=std_logic lab=c1m}
C {lab_pin.sym} 480 -100 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {Q3m CB cascode on Q1: removes the Miller multiplication of Q1 c-mu; Nx=10 as Q1; base on its own line vb3m, so that its base current when saturated cannot move the dummy's} 420 -55 0 0 0.13 0.13 {}
C {sg13g2_pr/npn13G2.sym} 720 -100 0 0 {name=Q2ma model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 740 -130 0 1 {name=l9 sig_type=std_logic lab=c2m}
C {lab_pin.sym} 700 -100 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 740 -70 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 -100 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {Q2m (two Nx=10 halves): regulating CE amp at 1 mA, RE2 = 1.4 ohm keeps A near drop/VT} 680 -55 0 0 0.13 0.13 {}
C {sg13g2_pr/npn13G2.sym} 980 -100 0 0 {name=Q2mb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1000 -130 0 1 {name=l13 sig_type=std_logic lab=c2m}
C {lab_pin.sym} 960 -100 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 1000 -70 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 -100 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {second half of Q2m} 940 -55 0 0 0.13 0.13 {}
C {sg13g2_pr/npn13G2.sym} 1240 -100 0 0 {name=Q4m model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1260 -130 0 1 {name=l17 sig_type=std_logic lab=b1m}
C {lab_pin.sym} 1220 -100 0 0 {name=l18 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 1260 -70 0 1 {name=l19 sig_type=std_logic lab=c2m}
C {lab_pin.sym} 1260 -100 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {Q4m cascode on Q2: holds VCE2 near one Vbe (vb4 = 2 Vbe), else VCE2 = B1 = 1.5-1.9 V} 1200 -55 0 0 0.13 0.13 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=R1m w=2e-6 l=9.44e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1500 -130 0 0 {name=l21 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1500 -70 0 0 {name=l22 sig_type=std_logic lab=outm}
T {r1 = 630 ohm as two 2u x 9.44u units: Ic1 r1 = 0.5 V keeps the post-amp pair and Q3 under 1.45 V when switched; 4x area: main-dummy mismatch about 0.35 %} 1460 -55 0 0 0.13 0.13 {}
C {sg13g2_pr/rppd.sym} 1760 -100 0 0 {name=R2m w=0.5e-6 l=5.77e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1760 -130 0 0 {name=l23 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1760 -70 0 0 {name=l24 sig_type=std_logic lab=b1m}
T {r2 = 1.54 kohm as two 0.5u x 5.77u units (l +1 % for the 6 nm width gain): (vcca - 2 Vbe)/r2 = 1 mA in Q2, A = 50-60} 1720 -55 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -100 0 0 {name=Ms1m l=2u w=20u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -130 0 1 {name=l25 sig_type=std_logic lab=in}
C {lab_pin.sym} 2000 -100 0 0 {name=l26 sig_type=std_logic lab=nb_in}
C {lab_pin.sym} 2040 -70 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2040 -100 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {Q1m bias sink: 40 units of 20u/2u mirror nb_in to 0.8 mA PTAT; 3 nm of dL and Vt over 1600 um2 hold main-dummy to 0.2 %; Vdsat 0.15 V under in = 0.7 V hot} 1980 -55 0 0 0.13 0.13 {}
C {sg13g2_pr/npn13G2.sym} 200 120 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 90 0 1 {name=l29 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 180 120 0 0 {name=l30 sig_type=std_logic lab=b1d}
C {lab_pin.sym} 220 150 0 1 {name=l31 sig_type=std_logic lab=ind}
C {lab_pin.sym} 220 120 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {Q1d CB input, Nx=10: RE1 = 2.9 ohm; 0.8 mA PTAT sets gm1 = 31 mS (Rin = (1/gm1+RE1)/(1+A))} 160 165 0 0 0.13 0.13 {}
C {sg13g2_pr/npn13G2.sym} 460 120 0 0 {name=Q3d model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 480 90 0 1 {name=l33 sig_type=std_logic lab=outd}
C {lab_pin.sym} 440 120 0 0 {name=l34 sig_type=std_logic lab=vb3d}
C {lab_pin.sym} 480 150 0 1 {name=l35 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 480 120 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {Q3d CB cascode on Q1: removes the Miller multiplication of Q1 c-mu; Nx=10 as Q1; base on vb3d, a replica of vb3m} 420 165 0 0 0.13 0.13 {}
C {sg13g2_pr/npn13G2.sym} 720 120 0 0 {name=Q2da model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 740 90 0 1 {name=l37 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 700 120 0 0 {name=l38 sig_type=std_logic lab=ind}
C {lab_pin.sym} 740 150 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 120 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {Q2d (two Nx=10 halves): regulating CE amp at 1 mA, RE2 = 1.4 ohm keeps A near drop/VT} 680 165 0 0 0.13 0.13 {}
C {sg13g2_pr/npn13G2.sym} 980 120 0 0 {name=Q2db model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1000 90 0 1 {name=l41 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 960 120 0 0 {name=l42 sig_type=std_logic lab=ind}
C {lab_pin.sym} 1000 150 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 120 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {second half of Q2d} 940 165 0 0 0.13 0.13 {}
C {sg13g2_pr/npn13G2.sym} 1240 120 0 0 {name=Q4d model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1260 90 0 1 {name=l45 sig_type=std_logic lab=b1d}
C {lab_pin.sym} 1220 120 0 0 {name=l46 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 1260 150 0 1 {name=l47 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 1260 120 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {Q4d cascode on Q2: holds VCE2 near one Vbe (vb4 = 2 Vbe), else VCE2 = B1 = 1.5-1.9 V} 1200 165 0 0 0.13 0.13 {}
C {sg13g2_pr/rppd.sym} 1500 120 0 0 {name=R1d w=2e-6 l=9.44e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1500 90 0 0 {name=l49 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1500 150 0 0 {name=l50 sig_type=std_logic lab=outd}
T {r1 = 630 ohm as two 2u x 9.44u units: Ic1 r1 = 0.5 V keeps the post-amp pair and Q3 under 1.45 V when switched; 4x area: main-dummy mismatch about 0.35 %} 1460 165 0 0 0.13 0.13 {}
C {sg13g2_pr/rppd.sym} 1760 120 0 0 {name=R2d w=0.5e-6 l=5.77e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1760 90 0 0 {name=l51 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1760 150 0 0 {name=l52 sig_type=std_logic lab=b1d}
T {r2 = 1.54 kohm as two 0.5u x 5.77u units (l +1 % for the 6 nm width gain): (vcca - 2 Vbe)/r2 = 1 mA in Q2, A = 50-60} 1720 165 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 120 0 0 {name=Ms1d l=2u w=20u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 90 0 1 {name=l53 sig_type=std_logic lab=ind}
C {lab_pin.sym} 2000 120 0 0 {name=l54 sig_type=std_logic lab=nb_in}
C {lab_pin.sym} 2040 150 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2040 120 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {Q1d bias sink: 40 units of 20u/2u mirror nb_in to 0.8 mA PTAT; 3 nm of dL and Vt over 1600 um2 hold main-dummy to 0.2 %; Vdsat 0.15 V under in = 0.7 V hot} 1980 165 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 340 0 0 {name=Malc l=1u w=20u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l57 sig_type=std_logic lab=in}
C {lab_pin.sym} 180 340 0 0 {name=l58 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 220 370 0 1 {name=l59 sig_type=std_logic lab=salc}
C {lab_pin.sym} 220 340 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {ALC sink: 60/1 keeps Vdsat + 0.25 V of degeneration under in at 260 uA hot} 160 385 0 0 0.13 0.13 {}
C {sg13g2_pr/rppd.sym} 460 340 0 0 {name=Ralc w=1e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 310 0 0 {name=l61 sig_type=std_logic lab=salc}
C {lab_pin.sym} 460 370 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {845 ohm degeneration: sink gm 0.4-0.6 mS from 40 to 260 uA (ALC loop gain within 3x, R10)} 420 385 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 340 0 0 {name=Mped l=1u w=20u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 310 0 1 {name=l63 sig_type=std_logic lab=ind}
C {lab_pin.sym} 700 340 0 0 {name=l64 sig_type=std_logic lab=vped}
C {lab_pin.sym} 740 370 0 1 {name=l65 sig_type=std_logic lab=sped}
C {lab_pin.sym} 740 340 0 1 {name=l66 sig_type=std_logic lab=gnd}
T {pedestal sink on the dummy: the ALC sink at vctl = vped, 40 uA, so the loop can null offset of either sign} 680 385 0 0 0.13 0.13 {}
C {sg13g2_pr/rppd.sym} 980 340 0 0 {name=Rped w=1e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 310 0 0 {name=l67 sig_type=std_logic lab=sped}
C {lab_pin.sym} 980 370 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {as Ralc} 940 385 0 0 0.13 0.13 {}
C {sg13g2_pr/cap_cmim.sym} 1240 340 0 0 {name=Ccm model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 310 0 0 {name=l69 sig_type=std_logic lab=b1m}
C {lab_pin.sym} 1240 370 0 0 {name=l70 sig_type=std_logic lab=ccm}
T {main B1 compensation, 1.0 pF + 95 ohm: A above 1.7 GHz falls to 95 ohm x gm2, so the loop crosses near 7 GHz with 88 deg; r2 || 1 pF stays above 100 MHz} 1200 385 0 0 0.13 0.13 {}
C {sg13g2_pr/rppd.sym} 1500 340 0 0 {name=Rcm w=4e-6 l=1.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 310 0 0 {name=l71 sig_type=std_logic lab=ccm}
C {lab_pin.sym} 1500 370 0 0 {name=l72 sig_type=std_logic lab=gnd}
T {series R of the B1 compensation, 95 ohm} 1460 385 0 0 0.13 0.13 {}
C {sg13g2_pr/rppd.sym} 1760 340 0 0 {name=Rd w=8e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 310 0 0 {name=l73 sig_type=std_logic lab=in}
C {lab_pin.sym} 1760 370 0 0 {name=l74 sig_type=std_logic lab=dmp}
T {pad damping: w=8u l=0.5u, the squares of 4u x 0.25u (the PCell draws l >= 0.5u); 25 ohm with its contacts (sqrt(1 nH / 1 pF) is 32 ohm) in series with 1.35 pF damps the lead and pad tank near 5 GHz} 1720 385 0 0 0.13 0.13 {}
C {sg13g2_pr/cap_cmim.sym} 2020 340 0 0 {name=Cd model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 310 0 0 {name=l75 sig_type=std_logic lab=dmp}
C {lab_pin.sym} 2020 370 0 0 {name=l76 sig_type=std_logic lab=gnd}
T {pad damping capacitor, 30 x 30 um} 1980 385 0 0 0.13 0.13 {}
C {sg13g2_pr/cap_cmim.sym} 200 560 0 0 {name=Ccd model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 530 0 0 {name=l77 sig_type=std_logic lab=b1d}
C {lab_pin.sym} 200 590 0 0 {name=l78 sig_type=std_logic lab=gnd}
T {dummy compensation: 5.4 pF at B1d makes the dominant pole (no photodiode on the dummy); crossing near 1 GHz, 79 deg} 160 605 0 0 0.13 0.13 {}
