* ---------------------------------------------------------------------------
* gerca.spice: transimpedance front end of a visible-light receiver
* ---------------------------------------------------------------------------
* photocurrent flows into in; iref takes 10 uA x T/300.15 K from vcc
.subckt gerca vcc gnd in outp outn en iref

* bias, enable and the in holder
* enq: en qualified by the supply-good in bias (vcc and the reference up)
* vb3m and vb3d: one divider per side, so that Q3m's base current cannot
* pull the dummy's cascode base
xbias   vcc    gnd    iref   en     in     vcca   vb3m   vb3d   vb4    nb_in  nb_pa  nb_ota vped   enq    bias

* main and dummy MRGC
xcore   vcca   gnd    in     outm   outd   vb3m   vb3d   vb4    nb_in  vctl   vped   core

* differential post-amplifier: inp main, inn dummy
xpa     vcca   gnd    outm   outd   outp   outn   nb_pa  postamp

* overload protection: a fast sink at in, on outm's voltage over outd
xguard  vcca   gnd    in     outm   outd   nb_in  guard

* ambient-light cancellation
* the ALC's preset is keyed on the qualified enable
xalc    vcc    gnd    outp   outn   vctl   enq    nb_ota vped   alc
.ends gerca
