* a core as extracted: the ALC sink drawn as units renamed X2 and X41 (X41
* written over two lines), the pedestal sink X3 on vped, a Q1 sink X0 whose
* drain is in too, and a capacitor on vctl; only X2 and X41 are the sink
.subckt core vcc in ind gnd vctl vped nb_in
X0 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u
X2 in vctl salc gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u
X41 in
+ vctl salc gnd sg13_hv_nmos w=20u l=1u
X3 ind vped sped gnd sg13_hv_nmos w=20u l=1u
Cw104 in vctl 2.12071e-15
.ends
