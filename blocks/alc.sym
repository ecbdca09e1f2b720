v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vcc dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=senp dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=senn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=vctl dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=en dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=nb_ota dir=in}
B 5 57.5 37.5 62.5 42.5 {name=vped dir=in}
T {vcc} -10 -95 0 0 0.15 0.15 {}
T {gnd} -10 82 0 0 0.15 0.15 {}
T {senp} -55 -67 0 0 0.15 0.15 {}
T {senn} -55 -27 0 0 0.15 0.15 {}
T {vctl} 25 -7 0 0 0.15 0.15 {}
T {en} -55 13 0 0 0.15 0.15 {}
T {nb_ota} -55 53 0 0 0.15 0.15 {}
T {vped} 25 33 0 0 0.15 0.15 {}
T {@symname} -20 -40 0 0 0.2 0.2 {}
T {@name} -40 -125 0 0 0.2 0.2 {}
