* ---------------------------------------------------------------------------
* bias_sg.sp: supply-good thresholds, vcc ramped 0 -> 3.6 -> 0 V over 200 us each way
* ---------------------------------------------------------------------------
.option method=gear reltol=1e-4

* vcc as a slow triangle; iref follows vcc. EN held low through 1 kohm: sg
* does not depend on EN, and the channel's enable step (tran stalls in the
* in holder's HBT there) stays out of a threshold bench
Vvcc vcc 0 PWL(0 0 200u 3.6 400u 0)
Bref vcc iref i=10u*(temper+273.15)/300.15*max(0, min(1, v(vcc)-1))
Ren 0 en 1k
Xb vcc 0 iref en in vcca vb3m vb3d vb4 nb_in nb_pa nb_ota vped enq bias
Rl vcca 0 470
Cl vcca 0 100p
* one Q3 base current on each side's line
Ivb3m vb3m 0 7.5u
Ivb3d vb3d 0 7.5u
Ivb4 vb4 0 15u
Rin in 0 10k

.control
set num_threads=1
save v(vcc) v(xb.sg) v(enq) v(xb.gx)
tran 20n 400u 0 100n
meas tran t_rise when v(xb.sg)=1.2 rise=1 td=40u
meas tran t_fall when v(xb.sg)=1.2 fall=1 td=210u
let vth_rise_v = 3.6*t_rise/200u
let vth_fall_v = 3.6*(400u-t_fall)/200u
print vth_rise_v vth_fall_v
wrdata sg.txt v(vcc) v(xb.sg) v(enq) v(xb.gx)
.endc
.end
