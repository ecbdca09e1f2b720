v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vcc dir=inout}
L 4 -100 -120 -80 -120 {}
T {vcc} -75 -126 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=gnd dir=inout}
L 4 -100 -100 -80 -100 {}
T {gnd} -75 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=iref dir=inout}
L 4 -100 -80 -80 -80 {}
T {iref} -75 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=en dir=in}
L 4 -100 -60 -80 -60 {}
T {en} -75 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=inout}
L 4 -100 -40 -80 -40 {}
T {in} -75 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vcca dir=inout}
L 4 -100 -20 -80 -20 {}
T {vcca} -75 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vb3m dir=out}
L 4 -100 0 -80 0 {}
T {vb3m} -75 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vb3d dir=out}
L 4 80 0 100 0 {}
T {vb3d} 75 -6 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vb4 dir=out}
L 4 -100 20 -80 20 {}
T {vb4} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=nb_in dir=out}
L 4 -100 40 -80 40 {}
T {nb_in} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=nb_pa dir=out}
L 4 -100 60 -80 60 {}
T {nb_pa} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=nb_ota dir=out}
L 4 -100 80 -80 80 {}
T {nb_ota} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vped dir=out}
L 4 -100 100 -80 100 {}
T {vped} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=enq dir=out}
L 4 -100 120 -80 120 {}
T {enq} -75 114 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 -160 0 0 0.2 0.2 {}
