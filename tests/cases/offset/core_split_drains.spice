* a core whose two vctl-gated pieces have different drains: must fail
.subckt core vcc in ind gnd vctl
X2 in vctl salc gnd sg13_hv_nmos w=20u l=1u
X41 ind vctl salc gnd sg13_hv_nmos w=20u l=1u
.ends
