v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcca dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=outp dir=out}
B 5 57.5 17.5 62.5 22.5 {name=outn dir=out}
B 5 -62.5 57.5 -57.5 62.5 {name=nb_pa dir=in}
T {vcca} 5 -75 0 0 0.15 0.15 {}
T {gnd} 5 60 0 0 0.15 0.15 {}
T {inp} -55 -28 0 0 0.15 0.15 {}
T {inn} -55 12 0 0 0.15 0.15 {}
T {outp} 55 -28 0 1 0.15 0.15 {}
T {outn} 55 12 0 1 0.15 0.15 {}
T {nb_pa} -55 52 0 0 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -75 0 0 0.2 0.2 {}
