* ---------------------------------------------------------------------------
* fixture_ramp.spice: the chip's sources that follow vcc, for supply ramps
* ---------------------------------------------------------------------------
* Benches powerup and supply_slew put these two sections in place of
* fixture.spice's sections of the same names (gerca_bench.fixture_text,
* kind 'ramp'); the supply, enable, photodiode, wiring and the device under
* test stay fixture.spice's. The settled benches keep fixture.spice's ideal
* sources: with this tail (off below 0.3 V across it) the disabled operating
* point at tt with 200 uA found no solution in bench settle.

* --- begin reference
* Sources of the chip around the IP follow vcc as a chip's would: each
* has full value from vcc = 2 V up (every settled bench is at 3.0-3.6 V),
* none below 1 V, a smooth start between (ramp and supply benches).
* smooth step, min and max (no corner in the slope: a corner in a source
* stalled the power-up transients); exact at 0 and 1, within 0.1 mV settled
.func sstep(x) {x <= 0 ? 0 : (x >= 1 ? 1 : x*x*(3 - 2*x))}
.func smin(a, b) {0.5*(a + b - sqrt((a - b)*(a - b) + 4e-4))}
.func smax(a, b) {0.5*(a + b + sqrt((a - b)*(a - b) + 4e-4))}
.func fsup(v) {sstep(v - 1)}

* reference: 10 uA x T/300.15 K into iref
Biref   vcc    iref   I = 10u*(temper+273.15)/300.15*fsup(v(vcc))
* --- end reference

* --- begin load
* Put the next stage's input on its own rail, so that power leaves it out;
* its collectors sit 0.2 V above the outputs' common mode.
* The rail and the tail follow vcc; the tail, as a transistor's, needs
* 0.3 V across it (ltail sits at 0.7 V or more when settled), so it cannot
* pull outp and outn below ground while vcc is low.
Bnext   vnext  0      V = smin(0.5*(v(outp)+v(outn)) + 0.2, smax(v(vcc), 0.2))
* The next stage's pair runs without self-heating (selft=0): it is the
* bench's load, not the IP, and its thermal node stalled the supply_slew
* transient at zero current after the dip to 2.0 V (timestep too small on
* XQLp at tt).
XQLp    vnext  outp   ltail  0      npn13G2 Nx=2 selft=0
XQLn    vnext  outn   ltail  0      npn13G2 Nx=2 selft=0
Bltail  ltail  0      I = 200u*fsup(v(vcc))*sstep(v(ltail)/0.3)
* the tail's own output resistance: ltail keeps a DC path while the tail
* is off (0.7 uA settled)
Rltail  ltail  0      1meg
* --- end load
