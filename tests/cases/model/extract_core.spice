* the core as extracted from the drawn layout (signoff sim signoff/gerca.toml ac --corner tt, cells.spice, 2026-12-23)
.subckt core vcca gnd in outm outd vb3 vb4 nb_in vctl vped
X0 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X1 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X2 in vctl salc gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
X3 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X4 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X5 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X6 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X7 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X8 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X9 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X10 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X11 vcca outd gnd rppd l=9.44u w=2u b=0
X12 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X13 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X14 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X15 vcca vcca gnd rppd l=9.44u w=2u b=0
X16 vcca b1d gnd rppd l=5.77u w=0.5u b=0
X17 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X18 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X19 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X20 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X21 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X22 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X23 vcca vcca gnd rppd l=5.77u w=0.5u b=0
X24 vcca vcca gnd rppd l=9.44u w=2u b=0
X25 salc gnd gnd rppd l=3u w=1u b=0
X26 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X27 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X28 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X29 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X30 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X31 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X32 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X33 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X34 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X35 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X36 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X37 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X38 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X39 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X40 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X41 in vctl salc gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
X42 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X43 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X44 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X45 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X46 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X47 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X48 dmp gnd cap_cmim l=30u w=30u
X49 ind vped sped gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
X50 ccm gnd gnd rppd l=1.2u w=4u b=0
X51 sped gnd gnd rppd l=3u w=1u b=0
X52 in dmp gnd rppd l=0.5u w=8u b=0
X53 vcca outd gnd rppd l=9.44u w=2u b=0
X54 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X55 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X56 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X57 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X58 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X59 vcca b1m gnd rppd l=5.77u w=0.5u b=0
X60 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X61 b1d gnd cap_cmim l=60u w=60u
X62 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X63 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X64 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X65 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X66 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X67 vcca b1m gnd rppd l=5.77u w=0.5u b=0
X68 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X69 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X70 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X71 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X72 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X73 b1m ccm cap_cmim l=26u w=26u
X74 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X75 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X76 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X77 vcca outm gnd rppd l=9.44u w=2u b=0
X78 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X79 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X80 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X81 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X82 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X83 vcca outm gnd rppd l=9.44u w=2u b=0
X84 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X85 vcca vcca gnd rppd l=5.77u w=0.5u b=0
X86 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X87 in vctl salc gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
X88 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X89 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X90 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X91 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X92 ind vped sped gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
X93 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X94 vcca b1d gnd rppd l=5.77u w=0.5u b=0
X95 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X96 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X97 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X98 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X99 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X100 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X101 ind nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X102 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X103 ind vped sped gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
X104 in nb_in gnd gnd sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
XQ3d outd vb3 c1d gnd npn13g2 nx=10
XQ3m outm vb3 c1m gnd npn13g2 nx=10
XQ1m c1m b1m in gnd npn13g2 nx=10
XQ4m b1m vb4 c2m gnd npn13g2 nx=10
X109 c2d ind gnd gnd npn13g2 nx=10
X110 c2d ind gnd gnd npn13g2 nx=10
X111 c2m in gnd gnd npn13g2 nx=10
X112 c2m in gnd gnd npn13g2 nx=10
XQ1d c1d b1d ind gnd npn13g2 nx=10
XQ4d b1d vb4 c2d gnd npn13g2 nx=10
Cw0 b1d b1m 1.81288e-15
Cw1 b1d c1d 4.4672e-16
Cw2 b1d c1m 1.1732e-16
Cw3 b1d c2d 1.72133e-15
Cw4 b1d c2m 1.268e-16
Cw5 b1d ccm 1.1025e-16
Cw6 b1d gnd 2.12985e-14
Cw7 b1d in 4.3608e-16
Cw8 b1d ind 3.74302e-15
Cw9 b1d net_15_5_82_87 2.054e-17
Cw10 b1d net_17_82_87 2.067e-17
Cw11 b1d net_22_5_74_2 3.38e-18
Cw12 b1d outd 2.76012e-15
Cw13 b1d outm 1.805e-17
Cw14 b1d vb3 5.472e-17
Cw15 b1d vb4 2.4349e-16
Cw16 b1d vcca 9.2e-18
Cw17 b1m c1m 9.2195e-16
Cw18 b1m c2m 1.60209e-15
Cw19 b1m ccm 1.78432e-15
Cw20 b1m gnd 1.15069e-14
Cw21 b1m in 2.36134e-15
Cw22 b1m net_14_82_87 1.89e-17
Cw23 b1m net_18_5_82_87 1.89e-17
Cw24 b1m net_22_5_74_2 1.096e-17
Cw25 b1m net_6_79_2 1.728e-17
Cw26 b1m net_9_79_2 1.93e-17
Cw27 b1m outd 1.04618e-15
Cw28 b1m outm 9.8649e-16
Cw29 b1m vb3 5.7852e-16
Cw30 b1m vb4 4.6702e-16
Cw31 b1m vcca 5.478e-17
Cw32 c1d c2d 1.3111e-16
Cw33 c1d gnd 2.86135e-15
Cw34 c1d in 3.5531e-16
Cw35 c1d ind 2.03297e-15
Cw36 c1d outd 1.59751e-15
Cw37 c1d vb3 1.85e-15
Cw38 c1d vb4 1.105e-17
Cw39 c1m c2m 1.3111e-16
Cw40 c1m gnd 2.90709e-15
Cw41 c1m in 2.71004e-15
Cw42 c1m outd 1.4544e-16
Cw43 c1m outm 1.65107e-15
Cw44 c1m vb3 1.67235e-15
Cw45 c1m vb4 1.2272e-16
Cw46 c2d c2m 6.9161e-16
Cw47 c2d gnd 8.41472e-15
Cw48 c2d in 3.4609e-16
Cw49 c2d ind 5.7384e-16
Cw50 c2d outd 1.13494e-15
Cw51 c2d vb3 1.4953e-16
Cw52 c2d vb4 1.833e-15
Cw53 c2m gnd 8.47702e-15
Cw54 c2m in 5.5636e-16
Cw55 c2m ind 1.5767e-16
Cw56 c2m outd 3.5242e-16
Cw57 c2m vb3 1.5998e-16
Cw58 c2m vb4 3.02018e-15
Cw59 ccm gnd 1.13935e-14
Cw60 ccm net_22_5_74_2 1.7231e-16
Cw61 dmp gnd 8.76027e-15
Cw62 dmp in 8.3882e-16
Cw63 dmp ind 7.377e-17
Cw64 dmp nb_in 5.466e-17
Cw65 dmp net_n21_25_29_7 1.772e-16
Cw66 gnd in 2.0794e-13
Cw67 gnd ind 1.4205e-13
Cw68 gnd nb_in 4.3068e-13
Cw69 gnd net_0_79_2 2.2135e-15
Cw70 gnd net_12_5_82_87 6.2162e-16
Cw71 gnd net_14_82_87 5.9622e-16
Cw72 gnd net_15_5_82_87 5.9622e-16
Cw73 gnd net_17_82_87 5.9622e-16
Cw74 gnd net_18_5_82_87 5.9622e-16
Cw75 gnd net_20_82_87 6.8121e-16
Cw76 gnd net_22_5_74_2 7.5504e-16
Cw77 gnd net_3_79_2 2.2135e-15
Cw78 gnd net_6_79_2 2.2135e-15
Cw79 gnd net_9_79_2 2.28851e-15
Cw80 gnd net_n21_25_29_7 4.0067e-16
Cw81 gnd net_n3_79_2 2.2135e-15
Cw82 gnd net_n6_79_2 2.35255e-15
Cw83 gnd net_n80_95_n128_9 5.6961e-16
Cw84 gnd net_n83_45_n124_3 5.5573e-16
Cw85 gnd outd 4.7102e-15
Cw86 gnd outm 3.37736e-15
Cw87 gnd salc 3.50236e-15
Cw88 gnd sped 3.26006e-15
Cw89 gnd vb3 4.14888e-15
Cw90 gnd vb4 3.75203e-15
Cw91 gnd vcca 7.47292e-15
Cw92 gnd vctl 6.63339e-15
Cw93 gnd vped 7.67791e-15
Cw94 in ind 6.85017e-14
Cw95 in nb_in 5.68375e-14
Cw96 in net_n21_25_29_7 2.0103e-16
Cw97 in outd 3.9345e-16
Cw98 in outm 6.7141e-16
Cw99 in salc 2.87891e-15
Cw100 in sped 5.30345e-15
Cw101 in vb3 6.2182e-16
Cw102 in vb4 3.0308e-16
Cw103 in vcca 4.76e-18
Cw104 in vctl 2.12071e-15
Cw105 in vped 3.8024e-16
Cw106 ind nb_in 6.12179e-14
Cw107 ind outd 4.717e-17
Cw108 ind salc 3.32984e-15
Cw109 ind sped 2.97547e-15
Cw110 ind vb3 5.701e-17
Cw111 ind vb4 2.894e-17
Cw112 ind vctl 7.0618e-16
Cw113 ind vped 2.16569e-15
Cw114 nb_in vctl 7.3e-18
Cw115 nb_in vped 9.59e-18
Cw116 net_0_79_2 net_3_79_2 1.1291e-16
Cw117 net_0_79_2 net_n3_79_2 1.1291e-16
Cw118 net_0_79_2 outd 8.666e-17
Cw119 net_0_79_2 outm 1.26e-18
Cw120 net_0_79_2 vb3 1.453e-17
Cw121 net_0_79_2 vcca 1.7566e-16
Cw122 net_12_5_82_87 net_14_82_87 6.902e-17
Cw123 net_12_5_82_87 net_9_79_2 4.57e-17
Cw124 net_12_5_82_87 vcca 1.1293e-16
Cw125 net_14_82_87 net_15_5_82_87 6.902e-17
Cw126 net_14_82_87 vb4 7.84e-18
Cw127 net_14_82_87 vcca 6.467e-17
Cw128 net_15_5_82_87 net_17_82_87 6.902e-17
Cw129 net_15_5_82_87 vb4 5.78e-18
Cw130 net_15_5_82_87 vcca 5.319e-17
Cw131 net_17_82_87 net_18_5_82_87 6.902e-17
Cw132 net_17_82_87 vb4 4.24e-18
Cw133 net_17_82_87 vcca 5.319e-17
Cw134 net_18_5_82_87 net_20_82_87 6.902e-17
Cw135 net_18_5_82_87 vb4 3.17e-18
Cw136 net_18_5_82_87 vcca 6.467e-17
Cw137 net_20_82_87 vcca 1.1255e-16
Cw138 net_3_79_2 net_6_79_2 1.1291e-16
Cw139 net_3_79_2 outd 8.95e-17
Cw140 net_3_79_2 vb3 3.834e-17
Cw141 net_3_79_2 vcca 1.757e-16
Cw142 net_6_79_2 net_9_79_2 1.1291e-16
Cw143 net_6_79_2 outm 8.138e-17
Cw144 net_6_79_2 vb3 6.773e-17
Cw145 net_6_79_2 vcca 2.319e-16
Cw146 net_9_79_2 vb3 5.139e-17
Cw147 net_9_79_2 vb4 7.384e-17
Cw148 net_9_79_2 vcca 5.407e-16
Cw149 net_n3_79_2 net_n6_79_2 1.1291e-16
Cw150 net_n3_79_2 outm 8.262e-17
Cw151 net_n3_79_2 vcca 2.315e-16
Cw152 net_n6_79_2 vcca 5.0574e-16
Cw153 net_n80_95_n128_9 salc 1.3836e-16
Cw154 net_n83_45_n124_3 salc 2.09e-18
Cw155 net_n83_45_n124_3 sped 1.3682e-16
Cw156 outd outm 6.9076e-16
Cw157 outd vb3 3.7847e-16
Cw158 outd vb4 5.0788e-16
Cw159 outd vcca 4e-18
Cw160 outm vb3 7.0825e-16
Cw161 outm vb4 2.641e-17
Cw162 outm vcca 3.439e-17
Cw163 salc sped 2.48459e-15
Cw164 salc vctl 2.08051e-15
Cw165 salc vped 3.485e-16
Cw166 sped vctl 3.9888e-16
Cw167 sped vped 2.03146e-15
Cw168 vb3 vb4 3.29106e-15
Cw169 vb3 vcca 2.7012e-16
Cw170 vb4 vcca 3.2276e-16
Cw171 vctl vped 1.34632e-15
Rfloat0 net_0_79_2 0 1e15
Rfloat1 net_12_5_82_87 0 1e15
Rfloat2 net_14_82_87 0 1e15
Rfloat3 net_15_5_82_87 0 1e15
Rfloat4 net_17_82_87 0 1e15
Rfloat5 net_18_5_82_87 0 1e15
Rfloat6 net_20_82_87 0 1e15
Rfloat7 net_22_5_74_2 0 1e15
Rfloat8 net_3_79_2 0 1e15
Rfloat9 net_6_79_2 0 1e15
Rfloat10 net_9_79_2 0 1e15
Rfloat11 net_n21_25_29_7 0 1e15
Rfloat12 net_n3_79_2 0 1e15
Rfloat13 net_n6_79_2 0 1e15
Rfloat14 net_n80_95_n128_9 0 1e15
Rfloat15 net_n83_45_n124_3 0 1e15
.ends core
