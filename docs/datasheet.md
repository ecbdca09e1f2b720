# GERCA datasheet

Transimpedance front end for visible-light-communication receivers, IHP
SG13G2 (npn13G2 HBTs, sg13_hv MOS, rppd resistors, cap_cmim capacitors).
Preliminary: every figure here is from the **schematic** (ngspice 45 with the
kit's models, MOS junction areas and estimated wire loads); no layout is drawn
or extracted yet, and the real-number model is not built. Unless a line names
another run, a figure comes from `signoff run signoff/gerca.toml` (run by
`make test`) of 2026-12-23; "block bench" figures come from
`tools/runblock` runs of benches/blocks/ on the same day.

## Description

A modified regulated cascode (MRGC) takes the photocurrent of a large-area
photodiode (4 nF) at the emitter of a common-base npn (Q1), whose base is
driven by a common-emitter regulating amplifier (Q2, cascoded by Q4) so that
the input resistance is low (the design target is 0.5-0.85 ohm; no bench
measures it yet). Q1's collector feeds a second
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

## Electrical characteristics (schematic)

Corners: tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, res/cap/hbt wcs),
ff_hot (ff, 3.6 V, 85 C, bcs).

| parameter | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| differential transimpedance, midband | >= 66 | 68.64 | 69.35 | 67.84 | dBohm |
| -3 dB bandwidth with the photodiode | >= 30 (stretch 45) | 59.1 | 56.7 | 61.8 | MHz |
| peaking | <= 1.5 | 0.071 | 0.137 | 0.017 | dB |
| regulating-loop phase margin (worst of main and dummy) | >= 50 | 82.5 | 83.2 | 81.4 | deg |
| ALC phase margin, 0 / 200 uA ambient | >= 60 | 89.8 / 89.6 | 90.1 / 90.2 | 89.4 / 88.9 | deg |
| ALC unity frequency, 0 / 200 uA ambient | (target 45-135) | 57 / 101 | 48 / 89 | 65 / 113 | kHz |
| settling error 20 us after enable, 0 / 200 uA | <= 20 | 0.017 / 0.015 | 0.059 / 0.086 | 0.004 / 0.002 | mV |
| largest HBT VCE, DC and transient, 0 / 200 uA | <= 1.5 | 1.26 / 1.25 | 1.28 / 1.28 | 1.29 / 1.29 | V |
| 50 Mb/s OOK eye opening (PRBS7, 20 uA over 100 uA) | >= 60 at tt | 83.6 | 84.0 | 83.1 | % |
| bits wrong in the OOK burst | 0 | 0 | 0 | 0 | bits |
| output offset, mean +/- 3 sigma, 30 mismatch samples | within +/-30 | -3.08 to +3.55 | - | - | mV |
| input-referred noise, 100 kHz-30 MHz | <= 6 (stretch 4) | 1.44 | - | - | uA rms |
| supply power, enabled, no light | <= 60 | 21.66 | - | - | mW |
| model against transistors, bandwidth | <= 10 | not built | not built | not built | % |

At the supply crossings (`signoff sim signoff/gerca.toml BENCH --corner C --at
vdd=V`, 2026-12-23): ff_hot at 3.0 V, 67.73 dBohm and 48.4 MHz, VCE at most
1.24 V; ss_cold at 3.6 V, 69.46 dBohm, 68.9 MHz and 0.54 dB of peaking, VCE at
most 1.41 V (Q3, at EN falling).

![Transimpedance at the three corners](img/zt.png)

Differential transimpedance with the 4 nF photodiode (bench ac, schematic,
`signoff sim signoff/gerca.toml ac` of 2026-12-23). The low-frequency
roll-off is the ALC loop.

![Eye at tt](img/eye.png)

50 Mb/s PRBS7 eye at tt (bench ook, schematic, `signoff sim
signoff/gerca.toml ook --corner tt` of 2026-12-23).

## Enable

EN rising: the mirror lines come on in about 70 ns; vcca ramps from about
0.5 us and reaches 90 % 1.7 us after EN (block bench bias_en, tt; 1.27 us at
ff_hot and 3.0 V, 2.42 us at ss_cold and 3.6 V); `in`, held at a Vbe while
disabled, is kept there by a floor clamp until vcca is up, which then turns
off (less than 2 nA into `in`); the post-amp's lines stay at ground until
then; the ALC holds vctl at the pedestal level and releases it about 3.3 us
after EN (block bench alc_enable, tt), then integrates. The differential
output is within 0.1 mV of its settled value 20 us after EN at every corner.

![Enable at tt with 200 uA of ambient](img/enable.png)

Enable with 200 uA of ambient at tt (bench settle, schematic, `signoff sim
signoff/gerca.toml settle --corner tt` of 2026-12-23).

EN falling: vcca falls below 1 V in about 27 ns, and the lines and cascode
bases follow 0.5-1.2 us later (block bench bias_en), so no HBT sees more
than 1.29 V at the three corners.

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
