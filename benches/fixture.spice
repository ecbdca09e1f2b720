* ---------------------------------------------------------------------------
* fixture.spice: supply, reference, photodiode and next-stage load
* ---------------------------------------------------------------------------
* Included by every deck after the channel; a deck sets iamb first. The
* chip's sources here are ideal, for the settled benches. The supply ramp
* and slew benches replace the two marked sections (reference, load) by
* those of fixture_ramp.spice, whose sources follow vcc; every other line is
* the same for both.

* supply: vcc feeds the IP alone, so power reads this source
Vcc     vcc    0      {vdd}

* --- begin reference
* reference: 10 uA x T/300.15 K into iref
Biref   vcc    iref   I = 10u*(temper+273.15)/300.15
* --- end reference

* enable through 1 kohm of source resistance
Ren     enx    en     1k

* photodiode: 4 nF, 0.25 ohm, 1 nH of lead, 1 pF of pad
Cpd     pd     0      4n
Rpd     pd     pdl    0.25
Lpd     pdl    in     1n
Cpad    in     0      1p
Iamb    0      pd     dc {iamb}

* --- begin load
* Put the next stage's input on its own rail, so that power leaves it out;
* its collectors sit 0.2 V above the outputs' common mode.
Bnext   vnext  0      V = 0.5*(v(outp)+v(outn)) + 0.2
XQLp    vnext  outp   ltail  0      npn13G2 Nx=2
XQLn    vnext  outn   ltail  0      npn13G2 Nx=2
Iltail  ltail  0      200u
* --- end load
Cwp     outp   0      100f
Cwn     outn   0      100f

* device under test
Xdut    vcc    0      in     outp   outn   en     iref   gerca
