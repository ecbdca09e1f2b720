* GERCA channel: the transimpedance front end of a visible-light receiver.
* Hand-written; the five blocks are the xschem leaf cells in blocks/
* (netlisted by make into build/). Ports: vcc gnd in outp outn en iref.
*   in    photodiode input (photocurrent flows into the pin)
*   outp  outn  differential output, driving the next stage's input
*   en    enable, 0 / vcc
*   iref  10 uA x T/300.15 K PTAT reference, sourced into the pin from vcc
.subckt gerca vcc gnd in outp outn en iref
* bias and enable: vcca header, mirror lines, vb3/vb4 from vcca, in holder
xbias vcc gnd iref en in vcca vb3 vb4 nb_in nb_pa nb_ota vped bias
* main and dummy MRGC (the drawn core)
xcore vcca gnd in outm outd vb3 vb4 nb_in vctl vped core
* differential post-amplifier: inp = main, inn = dummy
xpa vcca gnd outm outd outp outn nb_pa postamp
* ambient-light cancellation: Miller OTA integrator on outp/outn -> vctl
xalc vcc gnd outp outn vctl en nb_ota vped alc
.ends gerca
