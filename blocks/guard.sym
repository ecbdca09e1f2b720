v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vcca dir=inout}
T {vcca} -75 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=gnd dir=inout}
T {gnd} -75 -36 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=in dir=inout}
T {in} 75 -36 0 1 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=outm dir=in}
T {outm} -75 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=outd dir=in}
T {outd} -75 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=nb_in dir=in}
T {nb_in} -75 24 0 0 0.2 0.2 {}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} -30 75 0 0 0.2 0.2 {}
