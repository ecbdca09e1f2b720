* a core whose two Malc pieces have different drains: must fail
.subckt core vcc in ind gnd vctl
XMalc_1 in vctl salc gnd sg13_hv_nmos w=20u l=1u ng=1 m=2
XMalc_2 ind vctl salc gnd sg13_hv_nmos w=20u l=1u ng=1 m=1
.ends
