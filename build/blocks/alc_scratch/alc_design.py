N='sg13_hv_nmos'; Pm='sg13_hv_pmos'
note(-400,-560,'alc: two-stage Miller OTA that is itself the ALC integrator, d(vctl)/dt = Gm (senp - senn)/Cm, with vctl preset to vped while EN is low and for about 3 us after it rises')
# ports, in the order of docs/interfaces.md (the symbol fixes the .subckt order)
for i,(s,p) in enumerate([('iopin','vcc'),('iopin','gnd'),('ipin','senp'),('ipin','senn'),('opin','vctl'),('ipin','en'),('ipin','nb_ota'),('ipin','vped')]):
    port(s,'p%d'%(i+1),-400,-480+40*i,p)
# first stage: PMOS mirror load
mos(Pm,'M4',0,0,'d1','d1','vcc','vcc','4u','8u',why='mirror load, diode side: Vov ~0.5 V at 2 uA keeps gm/I low (its mismatch / Gm adds < 1 mV); 32 um2')
mos(Pm,'M7',400,0,'x','d1','vcc','vcc','4u','8u',why='mirror load, output side: same as M4, separate instance')
# input pair, senn on the diode side so that vctl rises while senp > senn
mos(N,'M1',0,250,'d1','senn','s1','gnd','40u','5u',why='input pair (senn): 200 um2 for 0.5 mV sigma; weak inversion at 2 uA, W/L 8')
mos(N,'M2',400,250,'x','senp','s2','gnd','40u','5u',why='input pair (senp): separate instance, same size')
res('R1',20,500,'s1','tail','1u','312u',why='degeneration ~81 k: Gm = 1/(R + 1/gm) ~ 8 uS, flat over T; linear to about +/-0.5 V')
res('R2',420,500,'s2','tail','1u','312u',why='same as R1, separate instance')
mos(N,'M3',200,750,'tail','nb_ota','gnd','gnd','2u','1u',why='tail: 1/5 of the nb_ota unit, 4 uA; slew 4 uA / 20 pF = 0.2 V/us')
# second stage and the integrating (Miller) capacitor
mos(Pm,'M5',800,0,'vctl','x','vcc','vcc','80u','8u',why='second stage: 20x M7 (same L) at 40 uA, so x sits at the diode level when balanced; gm ~150 uS')
mos(N,'M6',800,750,'vctl','nb_ota','gnd','gnd','10u','1u',m=2,why='second-stage sink: 2 nb_ota units, 40 uA')
cmim('Cm',1200,250,'x','cz','58u','58u',m=4,why='integrating Miller cap: 4 x 58 um square, ~20 pF; K = Gm/Cm ~ 4e5 /s')
res('Rz',1200,500,'cz','vctl','1u','30u',why='~7.8 k nulling resistor >= 1/gm(M5): moves the right-half-plane zero to the left')
# preset: delay from en, hold/holdb, switches
mos(Pm,'Mrst',1600,0,'dly','en','vcc','vcc','1u','1u',why='resets the delay node to vcc while EN is low')
mos(N,'Mdis',1600,750,'dly','nb_ota','gnd','gnd','1u','2u',why='~1 uA PTAT from nb_ota discharges Cd after EN rises')
cmim('Cd',1800,500,'dly','gnd','36u','36u',why='~1.95 pF: (vcc - Vtrip) Cd / 1 uA ~ 3 us')
mos(Pm,'MI2p',2000,0,'holdb','dly','vcc','vcc','2u','1u',why='inverter dly -> holdb')
mos(N,'MI2n',2000,250,'holdb','dly','gnd','gnd','1u','1u')
mos(Pm,'MI3p',2400,0,'hold','holdb','vcc','vcc','2u','1u',why='inverter holdb -> hold')
mos(N,'MI3n',2400,250,'hold','holdb','gnd','gnd','1u','1u')
mos(N,'S1',1600,250,'vctl','hold','vped','gnd','1u','1u',why='preset switch vped -> vctl while hold is high')
mos(Pm,'S2',800,250,'d1','holdb','x','vcc','1u','1u',why='ties x to the diode node while holding: the first stage cannot wind up')
mos(Pm,'S3',1200,0,'xb','holdb','x','vcc','2u','1u',why='ties x to xb while holding, so Cm is charged to (x_bal - vped) and vctl does not move at release')
# replica of the second stage that sets x's balanced level during the preset
mos(Pm,'M8',2800,0,'xb','xb','vcc','vcc','40u','8u',why='replica of M5 at 1/2 (same L, same density as M4, M7): xb = x_bal; sinks 20 uA of Cm charging as vped rises')
mos(N,'M9',2800,750,'xb','nb_ota','gnd','gnd','10u','1u',why='replica sink: 1 nb_ota unit, 20 uA (M6 is 2 units)')
# estimated wire loads
for i,(net,val) in enumerate([('x','20f'),('d1','20f'),('s1','20f'),('s2','20f'),('tail','20f'),('cz','20f'),('dly','20f'),('hold','20f'),('holdb','20f'),('xb','20f'),('vctl','50f')]):
    cw(net,200*i,1050,val)
note(0,1120,'Cw_*: estimated wire loads')
