* a core without an ALC sink (no MOS gated by vctl): must fail
.subckt core vcc in ind gnd vctl vped
XMped ind vped sped gnd sg13_hv_nmos w=20u l=1u ng=1 m=3
Cw1 in vctl 2f
.ends
