* a core with one ALC sink, for the offset probe, as the schematic has it
.subckt core vcc in gnd vctl
XQ1m c1m b1m in gnd npn13G2 Nx=10
XMalc in vctl salc gnd sg13_hv_nmos w=20u l=1u ng=1 m=3
XRalc salc gnd rppd w=1e-6 l=2e-6
.ends
.subckt other in gnd vctl
XMalc in vctl gnd gnd sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
