v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vcca dir=inout}
T {vcca} -75 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=gnd dir=inout}
T {gnd} -75 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=in dir=inout}
T {in} -75 -56 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=outm dir=out}
T {outm} 75 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=outd dir=out}
T {outd} 75 -16 0 1 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vb3m dir=in}
T {vb3m} -75 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vb3d dir=in}
T {vb3d} -75 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vb4 dir=in}
T {vb4} -75 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=nb_in dir=in}
T {nb_in} -75 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vctl dir=in}
T {vctl} -75 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vped dir=in}
T {vped} -75 84 0 0 0.2 0.2 {}
T {@symname} -30 -140 0 0 0.25 0.25 {}
T {@name} -30 115 0 0 0.2 0.2 {}
