# GERCA datasheet

Transimpedance front end for visible-light-communication receivers, IHP
SG13G2 (npn13G2 HBTs, sg13_hv MOS, rppd resistors, cap_cmim capacitors).
Preliminary. The channel's figures are from ngspice 45 with the kit's models,
with the core (main and dummy MRGC and their sinks) **extracted from its
drawn layout** (capacitance only) and the post-amplifier, ALC and bias cell
as **schematics** (MOS junction areas and estimated wire loads); the
real-number model is not built. Unless a line names another run, a figure
comes from `signoff run signoff/gerca.toml` in `.ci/run` on a clean clone of
commit cc18ab6, 2026-12-23; "block bench" figures come from `tools/runblock`
runs of benches/blocks/ on the schematics, the same day.

## Description

A modified regulated cascode (MRGC) takes the photocurrent of a large-area
photodiode (4 nF) at the emitter of a common-base npn (Q1), whose base is
driven by a common-emitter regulating amplifier (Q2, cascoded by Q4) so that
the input resistance is low (0.68-0.74 ohm at the three corners, 1.04 ohm at
ss, 85 C, 3.0 V: bench rin on the extracted core). Q1's collector feeds a second
common-base npn (Q3) before the load r1, so Q1's base-collector capacitance
sees a low impedance and is not Miller-multiplied onto B1 or the input
("A High Bandwidth Modified Regulated Cascode TIA for High Capacitance
Photodiodes in VLC", Kassem and Darwazeh, ISCAS 2019, section II.B). A
matched dummy MRGC gives the reference output; a degenerated npn pair with
emitter followers makes the differential output; an integrating OTA (ALC)
servos the differential output to zero below about 100 kHz by sinking the
ambient photocurrent at the input; a bias cell mirrors the PTAT reference,
switches the analog rail and sequences enable.

## Pins

| pin | dir | description |
|---|---|---|
| vcc | supply | 3.0-3.6 V |
| gnd | supply | ground |
| in | in | photodiode anode (photocurrent into the pin); held near a Vbe while disabled |
| outp, outn | out | differential output, emitter followers; outp - outn rises with light |
| en | in | enable, active high, 0 / vcc |
| iref | in | reference current, 10 uA x T/300.15 K, sourced into the pin |

## Operating conditions

| parameter | value |
|---|---|
| supply vcc | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| photodiode (bench model) | current source across 4 nF, 0.25 ohm, 1 nH lead, 1 pF pad |
| ambient photocurrent | 0 to 200 uA (cancelled by the ALC) |
| load on each output | the next stage's npn13G2 pair input and 100 fF of wire |

## Electrical characteristics (extracted core)

Corners: tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, res/cap/hbt wcs),
ff_hot (ff, 3.6 V, 85 C, bcs).

| parameter | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| differential transimpedance, midband | >= 66 | 69.16 | 69.96 | 68.26 | dBohm |
| -3 dB bandwidth with the photodiode | >= 30 (stretch 45) | 59.0 | 56.5 | 61.7 | MHz |
| peaking | <= 1.5 | 0.084 | 0.158 | 0.020 | dB |
| regulating-loop phase margin (worst of main and dummy) | >= 50 | 78.0 | 79.4 | 75.9 | deg |
| ALC phase margin, 0 / 200 uA ambient | >= 60 | 89.8 / 89.6 | 90.1 / 90.2 | 89.3 / 88.9 | deg |
| ALC unity frequency, 0 / 200 uA ambient | (target 45-135) | 60 / 107 | 52 / 95 | 69 / 119 | kHz |
| settling error 20 us after enable, 0 / 200 uA | <= 20 | 0.013 / 0.009 | 0.046 / 0.053 | 0.003 / 0.001 | mV |
| largest HBT VCE, DC and transient, 0 / 200 uA | <= 1.5 | 1.27 / 1.27 | 1.32 / 1.32 | 1.33 / 1.33 | V |
| 50 Mb/s OOK eye opening (1,600 bits of PRBS15, 20 uA over 100 uA) | >= 60 at tt | 64.1 | 64.9 | 63.3 | % |
| bits wrong in the OOK burst | 0 | 0 | 0 | 0 | bits |
| output offset, mean +/- 3 sigma, 30 mismatch samples | within +/-30 | -3.69 to +4.07 | -3.95 to +4.22 | -3.45 to +3.93 | mV |
| ALC sink current over 30 mismatch samples, least (room in sigma) | (>= 4 sigma) | 27.0 (4.55) | 21.4 (4.67) | 31.5 (4.34) | uA |
| input resistance at 1 MHz (core alone, bench rin) | <= 1.05 | 0.715 | 0.740 | 0.682 | ohm |
| input-referred noise, 100 kHz-30 MHz | <= 6 (stretch 4) | 1.43 | - | - | uA rms |
| supply power, enabled, no light | <= 60 | 21.67 | - | - | mW |
| model against transistors, bandwidth | <= 10 | not built | not built | not built | % |

The offset and ALC sink columns at ss_cold and ff_hot, and the sink at tt,
are from `make mismatch` (docs/mismatch.md, 2026-12-23, extracted core); the
input resistance from `signoff run signoff/core.toml` in the same CI run.
At the crossings (`make crossings`, docs/crossings.md, 2026-12-23, extracted
core) the worst figures are: bandwidth 41.3 MHz (ss, 85 C, 3.0 V; Rin there
1.043 ohm), transimpedance 67.96 dBohm (tt with bcs passives), peaking
0.48 dB and regulating-loop margin 72.1 deg (ff, -40 C, 3.6 V), largest VCE
1.337 V (ff, -40 C, 3.6 V). With 500 uA of ambient, 2.5 times the range, the
largest VCE is 1.35-1.38 V at the three corners and 1.50 V at ss, 85 C (the
post-amp's XQA1 when the light is switched off).

![Transimpedance at the three corners](img/zt.png)

Differential transimpedance with the 4 nF photodiode (bench ac, schematic
core, before the core was drawn and resized, `signoff sim signoff/gerca.toml
ac` of 2026-12-23; the extracted core's figures are in the table above).
The low-frequency roll-off is the ALC loop.

![Eye at tt](img/eye.png)

50 Mb/s eye of the 1,600-bit PRBS15 burst at tt (bench ook, schematic core,
`signoff sim signoff/gerca.toml ook --corner tt` of 2026-12-23); the eye
closes by the ALC high-pass's baseline wander after the runs of 15 ones and
14 zeros, which docs/img/wander.png shows bit by bit from the same run.

## Enable

EN rising: the mirror lines come on in about 70 ns; vcca ramps from about
0.5 us and reaches 90 % 1.7 us after EN (block bench bias_en, tt; 1.27 us at
ff_hot and 3.0 V, 2.42 us at ss_cold and 3.6 V); `in`, held at a Vbe while
disabled (with ambient light, by a diode-connected HBT through a switch that
opens only once vcca is up), is kept there by a floor clamp until vcca is up, which then turns
off (less than 2 nA into `in`); the post-amp's lines stay at ground until
then; the ALC holds vctl at the pedestal level and releases it about 3.3 us
after EN (block bench alc_enable, tt), then integrates. The differential
output is within 0.1 mV of its settled value 20 us after EN at every corner.

![Enable at tt with 200 uA of ambient](img/enable.png)

Enable with 200 uA of ambient at tt (bench settle, schematic, `signoff sim
signoff/gerca.toml settle --corner tt` of 2026-12-23).

EN falling: the header turns off and vcca is pulled down within a few ns,
vb3 is lifted toward vcca, and the lines and cascode bases follow 0.5-1.2 us
later, so no HBT sees more than 1.33 V at the three corners (row vce_max,
extracted core) and Q3m no more than 1.29 V at any crossing (schematic core,
`make crossings`).

## Layout of the core

The core (main and dummy MRGC with their sinks) is drawn by layout/core.py
from the kit's SG13_dev cells: 182.1 x 223.4 um (40,676 um2). The ten
npn13G2 (Nx = 10) stand in one column, Q1m Q3m Q4m Q2ma Q2da Q2db Q2mb Q4d
Q3d Q1d from top to bottom, mirrored about its middle so that each main
device shares its centroid with its dummy; r1 and r2 are six equal units
each, D A B B A D (D: end dummies); the Q1 sinks are 80 units of 20u/2u in
rows of ABBA; Malc and Mped interdigitate. DRC clean, LVS matched
(`signoff run signoff/core.toml`, 2026-12-23).

![The drawn core](img/core_layout.png)

The drawn core (`make layout-png` from build/core.gds, 2026-12-23; the
drawing, not the extraction).

## Not measured, not built

- The real-number model, its Verilator run and its agreement row: not built.
- The second planted circuit fault: not written. GERCA has no logic, so no
  logic fault applies.
- Not measured by any bench: power-supply rejection, overload recovery,
  linearity, noise density.
