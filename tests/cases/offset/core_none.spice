* a core without an ALC sink: must fail
.subckt core vcc in gnd vctl
XMped in vctl sped gnd sg13_hv_nmos w=20u l=1u ng=1 m=3
.ends
