* a core whose ALC sink is drawn as two pieces (Malc_1, Malc_2) and a
* device whose name only begins like it (Malcx), which is not a piece
.subckt core vcc in gnd vctl
XMalc_1 in vctl salc gnd sg13_hv_nmos w=20u l=1u ng=1 m=2
XMalc_2 in
+ vctl salc gnd sg13_hv_nmos w=20u l=1u ng=1 m=1
XMalcx n2 vctl salc gnd sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
