* ---------------------------------------------------------------------------
* bias_cin.sp: capacitance the in holder adds on in
* ---------------------------------------------------------------------------
.option method=gear reltol=1e-4

* supply, reference and EN
Vvcc vcc 0 {vdd}
Bref vcc iref i=10u*(temper+273.15)/300.15
Ven ens 0 {vdd}
Ren ens en 1k
Xb vcc 0 iref en in vcca vb3m vb3d vb4 nb_in nb_pa nb_ota vped enq bias

* vcca load
Rl vcca 0 470
Cl vcca 0 100p

* far sinks, drains at 0.8 V
Vdin din 0 0.8
XSIN din nb_in 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=80
Vdpa dpa 0 0.8
XSPA dpa nb_pa 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=60
Vdot dot 0 0.8
XSOT dot nb_ota 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=4

* cascode-base loads
* one Q3 base current on each side's line
Ivb3m vb3m 0 7.5u
Ivb3d vb3d 0 7.5u
Ivb4 vb4 0 15u

* in held at a Vbe, carrying the AC test voltage
Vin in 0 dc 0.8 ac 1
.control
set num_threads=1
op
let i_hold_off_ua = 1e6*i(vin)
echo "i_hold_off_ua = $&i_hold_off_ua"
ac lin 1 10meg 10meg
let c_in_ff = 1e15*abs(imag(i(vin)))/(2*pi*10e6)
echo "c_in_ff = $&c_in_ff"
.endc
.end
