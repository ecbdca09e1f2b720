* GERCA bench fixture, included by every bench deck after the channel.
* Around the IP only: supply, PTAT reference, enable source, the photodiode
* bench model and the next stage's input. Each deck adds its stimulus.
* Parameters a deck may set before including: iamb (ambient photocurrent, A).

* supply: vcc feeds the IP and nothing else (power reads this source)
Vcc vcc 0 {vdd}
* reference: 10 uA x T/300.15 K from vcc into iref
Biref vcc iref I = 10u*(temper+273.15)/300.15
* enable: the deck's source drives enx; 1 kohm of source resistance
Ren enx en 1k
* photodiode: the photocurrent (sources into node pd) across 4 nF, then
* 0.25 ohm of series resistance, 1 nH of lead and 1 pF of pad at in
Cpd pd 0 4n
Rpd pd pdl 0.25
Lpd pdl in 1n
Cpad in 0 1p
Iamb 0 pd dc {iamb}
* next stage's input replica on its own rail (left out of power): an npn13G2
* pair with a 200 uA tail whose collectors sit 0.2 V above the outputs'
* common mode, plus 100 fF of wire on each output (design review R2)
Bnext vnext 0 V = 0.5*(v(outp)+v(outn)) + 0.2
XQLp vnext outp ltail 0 npn13G2 Nx=2
XQLn vnext outn ltail 0 npn13G2 Nx=2
Iltail ltail 0 200u
Cwp outp 0 100f
Cwn outn 0 100f
* the IP
Xdut vcc 0 in outp outn en iref gerca
