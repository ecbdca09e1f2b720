* ---------------------------------------------------------------------------
* rin.sp: input resistance of the MRGC core alone
* ---------------------------------------------------------------------------
.param iamb=0

* ---------------------------------------------------------------------------
* Supply and bias lines
* ---------------------------------------------------------------------------
* vcca: the bias header's on-resistance, 3.6-5 ohm in the channel's .op
Vsup    vsup   0      {vdd}
Rhdr    vsup   vcca   4

* nb_in: 80 uA PTAT into the bias cell's diode (XMNIN)
Bnbin   vsup   nb_in  I = 80u*(temper+273.15)/300.15
XMNIN   nb_in  nb_in  0     0  sg13_hv_nmos w=20u l=2u ng=1 m=4

* vb3m, vb3d, vb4: the bias cell's two dividers, one per side, on two
* stacked Vbe (XRVA, XRVB, XRVAD, XRVBD, XQV1, XQV2)
XRVA    vcca   vb3m   0     rppd w=1e-6 l=29.00e-6 m=1 b=0
XRVB    vb3m   vb4    0     rppd w=1e-6 l=52.68e-6 m=1 b=0
XRVAD   vcca   vb3d   0     rppd w=1e-6 l=29.00e-6 m=1 b=0
XRVBD   vb3d   vb4    0     rppd w=1e-6 l=52.68e-6 m=1 b=0
XQV1    vb4    vb4    vbm   0  npn13G2 Nx=2
XQV2    vbm    vbm    0     0  npn13G2 Nx=2

* vped: 40 uA PTAT into the degenerated pedestal diode (XMNPE, XRPE)
Bvped   vsup   vped   I = 40u*(temper+273.15)/300.15
XMNPE   vped   vped   vpeds 0  sg13_hv_nmos w=20u l=1u ng=1 m=3
XRPE    vpeds  0      0     rppd w=2e-6 l=5.902e-6 m=1 b=0

* vctl: held at the pedestal through 100 kohm, as the settled loop leaves it
Rctl    vped   vctl   100k
Cctl    vctl   0      10p

* ---------------------------------------------------------------------------
* Photodiode bench model and sense
* ---------------------------------------------------------------------------
Cpd     pd     0      4n
Rpd     pd     pdl    0.25
Lpd     pdl    pin    1n
Cpad    pin    0      1p
Iamb    0      pd     dc {iamb}
Itest   0      pin    dc 0 ac 1
* current into the core's input
Vsense  pin    in     0

* ---------------------------------------------------------------------------
* Next stage: the post-amplifier's input pair and tail
* ---------------------------------------------------------------------------
* Nx=4 a side: the area of the post-amp's four Nx=1 instances
XQA     vcca   outm   ea    0  npn13G2 Nx=4
XQB     vcca   outd   eb    0  npn13G2 Nx=4
XREA    ea     tail   0     rppd w=4e-6 l=1.4e-6 m=1 b=0
XREB    eb     tail   0     rppd w=4e-6 l=1.4e-6 m=1 b=0
Itail   tail   0      1.12m

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
Xdut    vcca   0      in    outm outd vb3m vb3d vb4 nb_in vctl vped core

.control
set num_threads=1
op
let vin = v(in)
echo "in_dc_v = $&vin"
ac lin 1 1meg 1meg
let zin = v(in)/i(vsense)
let rin = real(zin)
let xin = imag(zin)
echo "rin_ohm = $&rin"
echo "xin_ohm = $&xin"
.endc
.end
