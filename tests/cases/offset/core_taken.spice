* a core that already uses the probe's node name: must fail
.subckt core vcc in gnd vctl
XMalc in vctl salc gnd sg13_hv_nmos w=20u l=1u ng=1 m=3
XRx isink_d gnd rppd w=1e-6 l=2e-6
.ends
