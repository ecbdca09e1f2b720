# GERCA datasheet

Transimpedance front end for visible-light-communication receivers, IHP
SG13G2.

## 1. Description

GERCA takes the photocurrent of a large-area photodiode (4 nF) and gives a
differential voltage with over 30 MHz of bandwidth. Its input stage is a
modified regulated cascode (MRGC). The photocurrent enters the emitter of a
common-base npn13G2 (Q1), whose base is driven by a common-emitter
regulating amplifier (Q2, cascoded by Q4), so that the input resistance is
under 1 ohm. A second common-base npn13G2 (Q3) sits between Q1's collector
and the load r1, so Q1's base-collector capacitance sees a low impedance and
is not Miller-multiplied onto the input, as in "A High Bandwidth Modified
Regulated Cascode TIA for High Capacitance Photodiodes in VLC" (Kassem and
Darwazeh, ISCAS 2019), section II.B. A matched dummy MRGC gives the
reference output. A degenerated npn13G2 pair with emitter followers makes
the differential output. An integrating OTA (the ambient-light
cancellation, ALC) holds the differential output at zero below about
100 kHz by sinking the average photocurrent at the input. A bias cell
mirrors a PTAT reference, switches the analog rail and sequences enable.

```
 photodiode                                          vcc 3.0-3.6 V
 Iph || 4 nF -- 0.25 ohm -- 1 nH --+-- in           |
                          1 pF pad |                bias <- iref, en
                                   |                 |  vcca, vb3m, vb3d, vb4, sink lines
            +---------------- core ------------------+
            | MRGC main:  Q1 (CB, emitter = in) -> Q3 (CB) -> r1 -> outm --> postamp --> outp, outn
            |             Q2 (CE) -> Q4 -> r2 -> B1 = Q1's base
            | MRGC dummy: the same, no light    -> outd --> postamp
            | sinks: Q1 bias, ALC (main), pedestal (dummy)
            +--------------------^-------------------+
                                 +--- vctl <-- alc <-- outp, outn
```

## 2. Pins

The channel has seven pins.

| pin | direction | range | description |
|---|---|---|---|
| vcc | supply | 3.0 to 3.6 V | supply of every block |
| gnd | supply | 0 V | ground |
| in | input | held near one Vbe | photodiode anode, photocurrent into the pin |
| outp, outn | output | common mode 1.6 to 2.2 V | differential output from emitter followers; outp - outn rises with light |
| en | input | 0 or vcc | enable, active high |
| iref | input | 10 uA x T / 300.15 K | PTAT reference current, sourced into the pin |

## 3. Operating conditions

The figures of section 4 hold under these conditions.

| parameter | value |
|---|---|
| supply vcc | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| photodiode | 4 nF, 0.25 ohm series, 1 nH lead, 1 pF pad |
| ambient photocurrent | 0 to 200 uA, cancelled by the ALC |
| load on each output | a next-stage npn13G2 pair input and 100 fF of wire |

## 4. Electrical characteristics

The table gives the least and greatest figure over three corners: tt (tt,
3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors, capacitors and HBTs at
wcs) and ff_hot (ff, 3.6 V, 85 C, bcs), with the typical figure at tt. The
channel is simulated in ngspice 45 with the core extracted from its drawn
layout (capacitance only) and the post-amplifier, ALC and bias cell as
schematics. Unless the source column says otherwise, a figure is from
`signoff run signoff/gerca.toml` (and signoff/core.toml for the input
resistance) on the design of commit 638fac6 on 2026-12-23, the design that
`.ci/run` then checks.

| parameter | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
| differential transimpedance at 1 MHz | 68.53 | 69.41 | 70.24 | >= 66 | dBohm | bench ac |
| -3 dB bandwidth with the photodiode | 58.6 | 61.4 | 64.0 | >= 30 (stretch 45) | MHz | bench ac |
| peaking | 0.002 | 0.043 | 0.216 | <= 1.5 | dB | bench ac |
| input resistance at 1 MHz | 0.683 | 0.717 | 0.741 | <= 1.05 | ohm | bench rin, core alone |
| regulating-loop phase margin | 75.1 | 77.5 | 79.3 | >= 50 | deg | bench loop_rgc |
| ALC phase margin, 0 and 200 uA | 85.5 | 86.1 to 87.8 | 87.8 | >= 60 | deg | bench loop_alc |
| ALC unity frequency, 0 and 200 uA | 55 | 63 to 111 | 122 | 45 to 135 (target) | kHz | bench loop_alc |
| settling error 20 us after enable, 0 and 200 uA | 0.0003 | 0.13 | 0.84 | <= 20 | mV | bench settle |
| largest HBT collector-emitter voltage, 0 and 200 uA | 1.21 | 1.21 | 1.42 | <= 1.5 | V | bench vce |
| OOK eye at 50 Mb/s, 1,600 bits of PRBS15 | | 63.2 | | >= 60 at tt | % | bench ook |
| bits wrong in the OOK burst | 0 | 0 | 0 | 0 | bits | bench ook |
| output offset, mean +/- 3 sigma, 30 samples | | -12.3 to +14.5 | | +/-30 at tt | mV | bench offset at tt (`make mismatch` at ss_cold and ff_hot not run on this design) |
| input-referred noise, 100 kHz to 30 MHz | | 1.43 | | <= 6 (stretch 4) | uA rms | bench noise |
| supply power, enabled, no light | | 24.2 | | <= 60 | mW | bench power |
| model against transistors, bandwidth | 1.37 | 2.89 | 3.61 | <= 10 | % | bench model |

The ranges allow crossings that no corner covers. `make crossings`
(doc/crossings.md, 2026-12-23, commit 78aa319, extracted core) ran ac, loop_rgc, vce and settle at ss at 85 C, ff at
-40 C, each at 3.0 and 3.6 V, and at tt with the passives at wcs and at
bcs; every row was met there. These are the figures that are worse there
than at any corner.

| parameter | worst | where |
|---|---|---|
| -3 dB bandwidth | 45.9 MHz | ss, 85 C, 3.0 V, where the input resistance is 1.046 ohm |
| transimpedance | 68.26 dBohm | tt, passives bcs |
| peaking | 0.70 dB | ff, -40 C, 3.6 V |
| regulating-loop phase margin | 71.2 deg | ff, -40 C, 3.6 V |
| largest HBT collector-emitter voltage | 1.40 V | tt with the passives at wcs, 85 C, 3.6 V, 0 and 200 uA (1.496 V at ss, 85 C, 3.0 V with 500 uA, an overload case with no row) |

## 5. Typical curves

The differential transimpedance at the three corners shows the ALC's
high-pass below about 100 kHz and the input pole pair above 50 MHz.

![Transimpedance at the three corners](img/zt.png)

Bench ac, extracted core (`make ds-figures`, doc/measurements.md, commit 4f0084c,
2026-12-23).

The eye of the 1,600-bit burst closes by the ALC high-pass's baseline
wander after the runs of 15 ones and 14 zeros. The real-number model's
eye, from 4,000 bits of the same sequence with the equations filled at tt
and its ALC high-pass set to the ALC loop's unity frequency at the same
corner and 100 uA (bench model), is scored the same way.

![Eye at tt, transistors](img/eye.png)

Bench ook at tt, extracted core (`make ds-figures`, 2026-12-23, commit 4f0084c): 63.2 %,
0 bits wrong.

![Eye at tt, model](img/model_eye.png)

The picture is the model (model/gerca.sv in Verilator) run by bench model
at tt on commit 31687db (`signoff sim signoff/gerca.toml model --corner tt`,
2026-12-23), its equations filled from the extracted core's operating point
and its ALC high-pass from bench loop_alc at the same corner and 100 uA:
fn 56.5 MHz, Q 0.746, 2.88 kohm, post-amplifier pole 3.08 GHz, high-pass
97.4 kHz; 64.4 %, 0 bits wrong, bandwidth 59.6 MHz against the
transistors' 61.4 MHz (2.89 %).

Each bit's sample at the eye centre over the burst shows the wander.

![Eye-centre samples over the burst](img/wander.png)

The input-referred noise density rises with frequency, since the
amplifier's input voltage noise appears across the 4 nF.

![Input-referred noise density](img/noise.png)

Bench noise_density at tt, extracted core (`make ds-figures`,
2026-12-23, commit 4f0084c): 28.8 pA/sqrt(Hz) at 1 MHz, 154 at 10 MHz and
453 at 30 MHz.

The input resistance rises with temperature and is highest at ss and 85 C.

![Input resistance over temperature](img/rin_temp.png)

Bench rin on the extracted core (`make ds-figures`, 2026-12-23, commit
4f0084c; the 85 C figure at ss_cold is 1.0459 ohm in signoff/core.toml's
row).

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.590 | 0.717 | 0.825 |
| ss_cold | 0.741 | 0.905 | 1.046 |
| ff_hot | 0.489 | 0.595 | 0.683 |

## 6. Supply rejection, supply steps and overload

Supply ripple still reaches the differential output amplified. The row
psrr (differential output per volt of vcc, worst from 100 kHz to 30 MHz,
at most -10 dB) is not met; its figures at each corner are in the README's
table and in signoff/pending. The ALC's control line no longer carries vcc:
its OTA is referred to ground, and its share fell from about -0.4 dB to
-37.7 dB at 1 MHz and from -3.1 dB to -26.7 dB at 30 MHz (tt, runs with
r2's rail held quiet outside the benches). What remains is the input: Q2's
current is set by r2 from vcca, so B1 and with it `in` follow vcc, and the
4 nF turns that into a current that grows with frequency. Feeding B1 from a
cascoded PMOS source with r2 returned to a replica of B1 reached -9.5 dB at
tt, -5.2 dB at ss_cold and -13.1 dB at ff_hot on the extracted core, but it
lost the overload row at tt and is not in this design (doc/failures.md
41-43).

A 100 mV step of vcc with 1 ns edges inside a 50 Mb/s burst (bench
supply_step, EN tied to vcc, eight edges at eight phases of the bit) puts
a differential spike of 0.75 to 0.95 V on the output for about 25 ns and
costs one or two bits at most edges: the row supply_step is not met.

Light beyond the operating range is taken by the guard, which sinks up to
5 mA of the excess at `in` once outm rises 0.15 to 0.18 V past outd at the
three corners (less at fast process, -40 C and high supply; more at slow
process, 85 C and low supply). With 1 mA of ambient through enable, 10 ns
steps and 4 us pulses to 4 mA, no HBT passes 1.482 V at the three corners
(bench overload; Q1m at ff_hot) nor 1.486 V at ff, -40 C, 3.6 V (Q3m at the
10 ns edge to 4 mA, before the guard acts): the vb3 line sits at 0.645 of
vcca over vb4 so that c1m is high enough there (signoff run of 2026-12-23 on
the final design). 1 mA of ambient is nulled to within 15 to 122 mV.

After 4 us of 400 uA peak-to-peak overload over 100 uA of ambient (0 and
400 uA at 25 MHz), the output returns within 20 mV of its settled value in
the time below, set by the ALC winding down from the overload's mean. Bench
recover, extracted core (`make ds-figures`, 2026-12-23, commit 4f0084c).

| corner | recovery | largest excursion |
|---|---|---|
| tt | 4.84 us | 903 mV |
| ss_cold | 5.44 us | 799 mV |
| ff_hot | 4.25 us | 867 mV |

## 7. Enable and power-up

EN is a CMOS input at vcc. It may be tied to vcc, may rise before vcc has
settled, and may stay high through a brown-out: the bias cell qualifies it
with a supply-good (vcc above 2 Vbe plus a PTAT drop, 2.41 to 2.45 V over
the corners, one threshold with no hysteresis), and the header, the line
enables, the `in` holder, the light path and the ALC's preset all follow
the qualified enable. Runs of bench powerup: vcc ramped from 0 to its value
in 1 us and in 100 us with EN tied to vcc, and in 10 us with EN rising 1 us
before vcc settles, with 0 and 200 uA of ambient; the largest HBT VCE is
1.19 to 1.37 V at the three corners and 1.25 V at ff, -40 C, 3.6 V, and the
output is within 0.9 mV of its settled value 20 us after vcc passes 90 %
(signoff run of 2026-12-23 on the final design). With EN tied to vcc and
200 uA of ambient, supply steps across 3.0 to 3.6 V with 10 ns edges,
+/-100 mV steps with 1 ns edges, dips to 2.8 V and 2.0 V and a ramp down
to 0 keep every HBT at or under 1.48 V at the three corners (bench
supply_slew; the post-amplifier's XQA1), since Q3m and Q3d have their own
base lines (vb3m, vb3d). At ff, -40 C, 3.6 V Q1m reaches 1.58 V for about
10 ns on the recovery from a dip to 2.8 V: the row
supply_slew_vce_ff_m40c_3v6 is not met (doc/failures.md 56).

Once enabled, the mirror lines come on in about 70 ns and vcca reaches
90 % 1.3 to 2.4 us later (block bench bias_en, schematics). While disabled
a holder keeps `in` at one Vbe, and with ambient light a diode-connected
HBT takes the light through a switch that opens once vcca is up. A floor
clamp then holds `in` until Q1 conducts. The post-amplifier's lines stay at
ground until vcca is up, and the ALC holds its control line at the
pedestal level for about 3.3 us, then integrates.

![Enable at tt with 200 uA of ambient](img/enable.png)

Bench settle at tt with 200 uA of ambient, extracted core, commit 31687db
(`signoff sim signoff/gerca.toml settle --corner tt`, then
`python3 tools/plots.py enable`, 2026-12-23).

When EN falls, the header turns off and vcca is below 1 V 10 ns later, vb3m
and vb3d are lifted toward vcca, and the lines follow 0.8 us later (block bench
bias_en at tt, `tools/runblock`, 2026-12-23, after the disable-edge change).
No HBT sees more than 1.33 V at the three corners.

## 8. Layout of the core

The core (main and dummy MRGC with their sinks) is drawn by layout/core.py
from the kit's SG13_dev cells, 182.1 x 223.4 um (40,676 um2). The ten
npn13G2 (Nx = 10) stand in one column, Q1m Q3m Q4m Q2ma Q2da Q2db Q2mb Q4d
Q3d Q1d from top to bottom, mirrored about its middle. Only Q2 is
common-centroid: its main halves Q2ma and Q2mb and its dummy halves Q2da and
Q2db share the column's middle. Q1, Q3 and Q4 are mirror pairs, the main
device and its dummy 64.0, 49.8 and 35.6 um apart (9, 7 and 5 rows of
7.11 um), so a gradient along the column reaches them with opposite signs;
splitting each into two halves drawn ABBA is left to the drawing of the
remaining blocks. r1 and r2 are six equal units
each in the order D A B B A D, with end dummies. The Q1 sinks are 80 units
of 20u/2u in rows of ABBA, and Malc and Mped interdigitate. Substrate ties
(ptap1, 1 x 1 um) stand above and below every row of sinks, one every fourth
unit, joined on Metal1 to the gnd riser, so that each part of the sinks' N+
active is within 20 um of a tie (the kit's LU.b). It is clean in DRC and
matched in LVS (`signoff run signoff/core.toml`, 2026-12-25). That DRC
flags only N+ active that touches no tie's 20 um reach, not each part of
it. The distance for each part was checked once, on build/core.gds of
2026-12-25, by a KLayout region subtraction (the ties grown by 20 um, taken
from the N+ active in the p-well) that left nothing; that subtraction is
not part of the project, and no make target or test repeats it. The
drawn metal of the input path is 43 mohm typical and 50 mohm at most
(doc/design_review.rst, section 4). Q3m's and Q3d's bases are on separate
lines, vb3m and vb3d, each with its own pin at the top edge.

![The drawn core](img/core_layout.png)

The drawing of build/core.gds (`make layout-png`, 2026-12-25), not its
extraction.

## 9. What is not measured

Linearity and the output's compression are not measured on transistors.
The noise figure is from .noise on the extracted core, since ngspice's
devices are silent in transient. With 500 uA of ambient, 2.5 times the
range, the largest HBT collector-emitter voltage is 1.50 V (1.4961 V) at ss,
85 C, 3.0 V (make crossings at commit 78aa319; no row, it is beyond the
operating range).
GERCA holds no logic, so no logic bench applies.
