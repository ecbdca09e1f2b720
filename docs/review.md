# GERCA review table

Each finding of the plan's design review (R1-R10), each case of its second
review, and each finding of the drawn-core work (F1-F7), with the bench, row
or run that shows it and what that run gave. Figures are from ngspice 45, from
the run named, and say whether the core was its schematic or its extracted
layout; the post-amplifier, the ALC and the bias cell are always schematics.
A row of signoff/gerca.toml is run by `signoff run` in CI at tt, ss_cold and
ff_hot, with the core extracted from build/core.gds.

## Design review of the plan (R1-R10)

| id | finding | bench, row or run | result |
|---|---|---|---|
| R1 | A and Rin without RE: front end under 30 MHz at ss_cold | row bandwidth (bench ac) at every corner; the 3.0 V / 85 C crossing run once: `signoff sim signoff/gerca.toml ac --corner ff_hot --at vdd=3.0` | bandwidth 56.7-61.8 MHz at the three corners (worst ss_cold), `signoff run signoff/gerca.toml` (make test) of 2026-12-23; at ff_hot and 3.0 V, 48.4 MHz and 67.7 dBohm; at ss_cold and 3.6 V, 68.9 MHz, 69.5 dBohm, 0.54 dB of peaking (`signoff sim ... ac --corner ss_cold --at vdd=3.6`). Met with margin; not yet on an extracted core |
| R2 | a second post-amplifier as the load sits at 1.7-2.0 V of VCE | bench fixture: next-stage replica (npn pair, own 200 uA tail, collectors 0.2 V above the outputs' common mode, 100 fF each) on a rail that power leaves out; vce prints vce_load_v apart; power reads only Vcc | the replica's VCE 0.90-1.04 V over the settled window (ff_hot to ss_cold; `signoff sim signoff/gerca.toml vce` of 2026-12-23); power 21.66 mW at tt, from Vcc alone (`signoff run signoff/gerca.toml` (make test) of 2026-12-23) |
| R3 | ALC high-pass peaking near 2 fu | row peaking (bench ac sweeps from 1 kHz, under fu/10); row alc_phase_margin (bench loop_alc) | peaking 0.017-0.137 dB (worst ss_cold), no ALC high-pass peak in the sweep from 1 kHz (docs/img/zt.png); ALC phase margin 88.9-90.2 deg, unity 48-113 kHz (`signoff run signoff/gerca.toml` (make test) of 2026-12-23) |
| R4 | OOK burst over a settled ambient re-centres for 8-27 us | bench ook: ambient held at the burst's mean from enable, burst 20 us after enable (over 5 ALC time constants at 45 kHz), every bit of a 1,600-bit PRBS15 burst scored (F3) | schematic core: eye 64.1 % (tt), 65.0 % (ss_cold), 63.3 % (ff_hot), 0 bits wrong (`signoff sim signoff/gerca.toml ook --corner tt,ss_cold,ff_hot`, 2026-12-23); extracted core: see F3; eye at tt in docs/img/eye.png, the eye-centre samples over the burst in docs/img/wander.png |
| R5 | R-C integrator drives vctl to a rail at enable | alc is a Miller OTA integrating on its own cap_cmim, inputs straight from outp/outn, vctl preset to vped until about 3 us after EN; row settling at 0 and 200 uA, every corner; vctl through enable in docs/img/enable.png | settling error 0.002-0.086 mV 20 us after enable at 0 and 200 uA, every corner (worst ss_cold at 200 uA, `signoff run signoff/gerca.toml` (make test) of 2026-12-23); vctl rises without reaching a rail (docs/img/enable.png, tt at 200 uA); ALC block bench alc_enable at ff_hot and 3.0 V: 9.6 mV kick at the preset's release |
| R6 | cascode bases lead vcca; `in` at 0 V while disabled | vb3/vb4 hung on vcca (bias); `in` holder in bias; row vce_max (bench vce) through EN rising at 0 and 200 uA, every corner | schematic core, after the fixes of F1 and F4: `in` held at 0.69 V (tt), 0.78 V (ss_cold) and 0.61 V (ff_hot) without light before EN rises (0.77, 0.85 and 0.69 V at 200 uA; the QCL ceiling of F4 holds it lower than before), vce_max 1.26-1.33 V at 0 and 200 uA (`signoff sim signoff/gerca.toml vce`, 2026-12-23); the first holder failed (docs/failures.md, 14-16); on the extracted core the row vce_max is in README's results |
| R7 | no disable order: Q3 sees about 2 V | bias pulls vcca down within a few ns of EN falling (header MHU 16 um, pull-down MVPD 60 um since F1), lines drop 0.5-1 us later; row vce_max through EN falling; rows vce_max_ff_m40c_3v6 and vce_max_ss_85c_3v6 | schematic core, after F1: largest VCE through EN falling 1.26 V (tt, post-amp follower XQEN), 1.31 V (ss_cold, XQEN), 1.32 V (ff_hot, XQ1m); Q3m at EN falling at most 1.29 V over every crossing (it was 1.445 V at ff, -40 C, 3.6 V); extracted core: the edge no longer sets vce_max at any crossing (make crossings, 2026-12-23) |
| R8 | Q3 at 1.55 V while acquiring; EF at 1.5-1.7 V with the pair switched | r1 = 630 ohm (Ic1 r1 about 0.5 V), Q3 at about 0.9-1.0 V in DC; EF collector resistors and caps; row vce_max at 200 uA through enable and the ambient steps; block bench postamp_vce with the pair fully switched | channel: Q3 at most 1.05-1.18 V while acquiring 200 uA (worst ff_hot, through enable), largest VCE at 200 uA 1.25-1.29 V (vce, every corner); block bench postamp_vce (tools/runblock, 2026-12-23) with the pair switched fully by 0.4 V of input: 1.34 V (ss_cold), 1.37 V (tt), 1.37 V (ff_hot), the followers at most 1.34 V |
| R9 | model fed intrinsic gm; omitted post-amp poles | the model is not built yet (signoff/pending: model, gerca:spec:model_agreement) | not built |
| R10 | ALC unity as low as 30 kHz settles too slowly | degenerated ALC sink (845 ohm) and degenerated OTA pair; bench loop_alc prints fu_khz at 0 and 200 uA; row settling at 200 uA | ALC unity 48 kHz (ss_cold, 0 uA) to 113 kHz (ff_hot, 200 uA), inside the 45-135 kHz target, 88.9-90.2 deg; settling met at 200 uA at every corner (`signoff run signoff/gerca.toml` (make test) of 2026-12-23) |

## Second review of the plan

| case | bench, row or run | result |
|---|---|---|
| 1. Switching 200 uA of ambient off after the loop settled on it puts a post-amp HBT over 1.5 V | bench vce steps the ambient to 200 uA - iamb and back with 10 ns edges after settling (at iamb = 200 uA: off and on again; at 0: on and off); row vce_max | held for the plan: the vce bench moved only EN. Now applied: with the light switched off after the loop settled on 200 uA, the post-amp's largest VCE is 1.18 V (tt), 1.27 V (ss_cold, QA), 1.08 V (ff_hot), every HBT at most 1.29 V (`signoff sim signoff/gerca.toml vce`, 2026-12-23). The first version of the step was zero at 200 uA (docs/failures.md, 17). The plan's 1.67 V does not arise because r1 is 630 ohm (Ic1 r1 about 0.5 V, not 0.95 V) and the loads' supply feed drops 0.08-0.14 V; the rule Ic1 r1 + Vbe + degeneration drop <= 1.45 V for the off transistor is in docs/interfaces.md |
| 2. No cell holds `in` at a Vbe while disabled, and enable discharges it | bias has an `in` port and a holder: a weak current while EN is low (Q2's base-emitter clamps `in` at a Vbe), a floor clamp from EN rising that sources only while `in` is below a Vbe-tracking floor and lets go once vcca is up; row vce_max through EN rising; `in` traced through enable | held for the plan. Fixed in bias (port `in`): 15-27 uA while EN is low holds `in` at a Vbe; from EN rising the floor clamp sources into `in` only below a floor 9-38 mV under Q2's Vbe and can give 2.4-2.9 mA (block bench bias_clamp at tt and both crossings), so it supplies Q1's 0.62-0.96 mA sink until vcca is up, then it is released (less than 2 nA into `in` once off, block bench bias_en); `in` falls less than 0.4 mV below its disabled level through EN rising at tt and at both crossings (bias_en: in_dis_v - in_min_v). Row vce_max met at every corner (R6) |

## Crossings run once outside CI

The shortest block bench of each block, at the crossings that the
specification's ranges allow (tools/runblock; PASSIVES overrides the
resistor and capacitor models alone):

| block bench | crossing | result |
|---|---|---|
| postamp_ac | ss_cold with bcs passives | gain 3.95, VCE 0.78-0.84 V |
| postamp_ac | ff_hot with wcs passives | gain 4.66, VCE 0.56-0.68 V |
| postamp_ac | ff_hot at 3.0 V | gain 4.23, VCE 0.60-0.71 V, output common mode 1.59 V |
| alc_loop | ss_cold with bcs passives | integrator gain 4.77e5 /s, 89.2 deg locally |
| alc_loop | ff_hot with wcs passives | integrator gain 3.37e5 /s, 90.3 deg locally |
| alc_loop | ff_hot at 3.0 V | integrator gain 4.72e5 /s, 89.3 deg locally |
| alc_enable | ff_hot at 3.0 V | kick -9.6 mV at the preset's release |
| bias_en | ff_hot at 3.0 V | lines within 1.3 %, vcca at 90 % 1.27 us after EN, `in` 0.58-0.64 V through enable |
| bias_en | ss_cold at 3.6 V | lines within 0.4 %, vcca at 90 % 2.42 us after EN, `in` 0.76-0.79 V through enable |

And the channel at the two supply crossings (`signoff sim signoff/gerca.toml BENCH --corner C --at vdd=V`):

| bench | crossing | result |
|---|---|---|
| ac | ff_hot at 3.0 V | 67.73 dBohm, 48.4 MHz, 0.009 dB |
| ac | ss_cold at 3.6 V | 69.46 dBohm, 68.9 MHz, 0.54 dB |
| vce | ff_hot at 3.0 V | 1.24 V (0 uA), 1.19 V (200 uA) |
| vce | ss_cold at 3.6 V | 1.41 V on Q3 at EN falling (0 and 200 uA) |

All of these ran on 2026-12-23 from the committed schematics, before the
core was drawn.

The channel as a whole at the temperature, supply and passives crossings is
`make crossings` (tools/crossings.py, table in docs/crossings.md): ac,
loop_rgc, vce (0, 200 and 500 uA) and settle (0 and 200 uA) at ss at 85 C
(3.0 and 3.6 V), ff at -40 C (3.0 and 3.6 V), and tt with resistors and
capacitors at wcs and at bcs. Its run on the extracted core (2026-12-23,
from commit 25317db, 42 runs in 11.8 minutes, the core extracted in all 42)
met every row:

| row | worst over the crossings (extracted core) | where |
|---|---|---|
| transimpedance | 67.96 dBohm (limit 66) | tt, passives bcs |
| bandwidth | 41.33 MHz (limit 30; stretch 45 missed here) | ss, 85 C, 3.0 V |
| peaking | 0.48 dB (limit 1.5) | ff, -40 C, 3.6 V |
| rgc_phase_margin | 72.1 deg (limit 50) | ff, -40 C, 3.6 V |
| settling | 0.39 mV (limit 20) | ss, 85 C, 3.0 V, no ambient |
| vce_max, 0 and 200 uA | 1.337 V (limit 1.5) | ff, -40 C, 3.6 V, 200 uA |
| vce_max, 500 uA (overload, gates nothing) | 1.503 V, missed | ss, 85 C, 3.6 V, post-amp XQA1 when the light is switched off (F4); 1.501 V at 3.0 V |

The first run, on the schematic core (2026-12-23, 42 runs in 7.6 minutes),
also met every row: bandwidth 41.17 MHz at ss, 85 C, 3.0 V, vce_max 1.355 V
at ss, 85 C, 3.6 V. CI holds the worst of them as rows of
signoff/gerca.toml: bandwidth_ss_85c_3v0, vce_max_ss_85c_3v6 and
vce_max_ff_m40c_3v6 (the crossing of F1).

## Findings of the drawn-core work (F1-F7)

Runs of the landed channel outside its benches found these.

| id | finding | fix, bench, row or run | result |
|---|---|---|---|
| F1 | Q3m at EN falling reached 1.445 V at ff, -40 C, 3.6 V (1.436 V at tt, -40 C, 3.6 V): the header cut off with vcca near 3.5 V while the 4 nF held `in`, and c1m was left low | bias: header MHU 16 um and pull-down MVPD 60 um bring vcca down within a few ns; RV3U (39 kohm) across RVA while EN is low lifts vb3 from 0.6 to 0.65 of vcca - vb4; rows vce_max_ff_m40c_3v6 and vce_max_ss_85c_3v6 hold the crossings in CI; `make crossings` | schematic core: Q3m on the edge 1.445 -> 1.29 V at ff, -40 C, 3.6 V, at most 1.29 V at every crossing, and under 0.02 V more with 300 fF added on outm, c1m, outd and c1d; extracted core: vce_max 1.335 V at ff, -40 C, 3.6 V (Q3m at an ambient step, the EN edge lower) (make crossings of 2026-12-23) |
| F2 | the ALC's range under mismatch was thin at ss_cold (about 3 sigma estimated from 37 samples at tt) | Q1 sinks and MNIN as 20u x 2u units, r1 as 4u x 9.44u, post-amp pair sides as four Nx = 1 instances; offset prints isink_ua; `make mismatch` (30 fixed-seed samples at ss_cold, ff_hot and tt, docs/mismatch.md) | before (c910d3c, schematic): room 1.20 sigma at ss_cold. Schematic after: least sink current 23.6 uA, room 5.65 sigma (ss_cold), 5.68 (ff_hot), 5.87 (tt). Extracted core (make mismatch, 2026-12-23): least 21.4 / 31.5 / 27.0 uA, room 4.67 (ss_cold), 4.34 (ff_hot), 4.55 (tt) sigma: at least 4 at every corner; offset 3 sigma band -3.95 to +4.22 mV at worst (ss_cold) |
| F3 | the PRBS7 burst held nothing below about 390 kHz, so baseline wander of the ALC high-pass was not seen | bench ook: 1,600 bits of PRBS15 (x^15 + x^14 + 1) holding its runs of 15 ones and 14 zeros and the zero-heavy stretch after them; rows function_typ and function judge it | schematic core: eye 64.1 % (tt), 65.0 % (ss_cold), 63.3 % (ff_hot), 0 errors (62.5 % at tt with 200 uA of ambient); the first 500 bits alone 87.6 %; extracted core: @OOK@ |
| F4 | 500 uA of ambient put XQ4d at 1.609 V during enable at ss_cold | bias: QCL (npn13G2 Nx = 10, diode-connected), switched onto `in` by MCW while EN is low, takes the light so that `in` is not charged above its enabled level; vce with `--at iamb=5e-4` | schematic core: XQ4d 1.609 -> 1.383 V (ss_cold), 1.476 -> 1.393 V (ff_hot), 1.438 -> 1.406 V (tt). On the extracted core the dummy's excursion came back (XQ4d 1.554 V at ss_cold, failures 25); with MCW at 80 um held until vcca is up, the largest VCE at 500 uA is 1.349 / 1.363 / 1.377 V at ss_cold / ff_hot / tt (XQA1 when the light is switched off), 1.257 V at ff, -40 C, 3.0 V, Q4d 0.85 V through enable (`signoff sim signoff/gerca.toml vce --at iamb=5e-4`, 2026-12-23, extracted core). Met at every corner. Open at a crossing: ss, 85 C, 3.0 and 3.6 V at 500 uA give about 1.50 V on the post-amp's XQA1 when the light is switched off (docs/crossings.md), which is 2.5 times the ambient range and outside bias; 1 mA at tt leaves the output unnulled (beyond the cancellation range) |
| F5 | the pad-damping resistor XRd (rppd w = 4 um, l = 0.25 um) could not be drawn: the kit cell's least l is 0.5 um | XRd drawn at w = 8 um, l = 0.5 um (the same squares); bench loop_rgc | 25.0 ohm in simulation instead of 33.7 ohm (the end resistance shared over twice the width); regulating-loop margin 81.4-83.2 deg on the schematic core at the three corners after the change (`signoff sim signoff/gerca.toml loop_rgc`, 2026-12-23); on the extracted core in README's results |
| F6 | no bench measured the input resistance, which with the 4 nF sets the bandwidth (Rs + Rin near 1.3 ohm gives 30.6 MHz) | bench rin (benches/rin.sp): the core alone, bias lines from bench replicas (nb_in into a 20u x 2u x 4 replica, the vb3/vb4 divider, vped), the photodiode bench model, a 1 MHz test current; signoff/core.toml rows rin (every corner) and rin_hot_low_supply (ss at 85 C and 3.0 V), both at most 1.05 ohm | extracted core (`signoff run signoff/core.toml`, 2026-12-23): 0.715 ohm (tt), 0.740 (ss_cold), 0.682 (ff_hot), 1.043 ohm at ss, 85 C, 3.0 V (the schematic gives the same: the extraction is capacitance only); the lowest channel bandwidth, 41.3 MHz at that crossing, is consistent with it |
| F7 | the ac bench printed op_vdiff_mv in volts | ac.sp prints 1000 (v(outp) - v(outn)) | op_vdiff_mv 0.072 mV at tt (`signoff sim signoff/gerca.toml ac --corner tt`, 2026-12-23, extracted core) |

## The drawn core

layout/core.py places the kit's SG13_dev cells for the core (main and dummy
MRGC with their sinks), 182.1 x 223.4 um. The npn13G2 column (ten Nx = 10
devices) runs Q1m Q3m Q4m Q2ma Q2da Q2db Q2mb Q4d Q3d Q1d from top to
bottom, mirrored about its middle so that each main device shares its
centroid with its dummy; r1 and r2 are six equal units each in the order
D A B B A D (A main, B dummy, D end dummies tied to vcca); the Q1 sinks are
80 units of 20u/2u in four rows of ABBA; Malc and Mped interdigitate ABABAB.
`signoff run signoff/core.toml` (2026-12-23): drc zero errors, lvs matched,
pex run, rin met at every corner (F6). The planted layout fault
r1d_unit_on_outm (one r1d unit wired to outm) is caught by lvs.

Input-path metal. The extraction is capacitance only, so the metal's
resistance is estimated from the drawn widths and lengths, with Metal2-Metal5
at 0.088 ohm/sq typical and 0.103 ohm/sq maximum (the kit's interconnect
technology file and its technology LEF); layers strapped by via arrays are
counted in parallel only over lengths above about 5 um.

| segment | layer | width (um) | length (um) | squares | mohm, typical / maximum |
|---|---|---|---|---|---|
| `in`: bus edge to Q1m's emitter strip | Metal2 | 6.18 | 0.925 | 0.15 | 13.2 / 15.4 |
| ground: Q2m's emitter strips to the bus, two halves | Metal2 | 7.11 | 0.575 | 0.04 | 3.6 / 4.2 |
| ground: bus to the gnd label, two halves | Metal2-Metal5 | about 7.1 | 16.8 | 1.18 | 26.0 / 30.4 |
| drawn metal of the input path | | | | | 42.7 / 50.0 (limit 50) |

Not counted: the emitter strips inside the kit's npn13G2 cells (Q1m's about
0.16 ohm, Q2m's about 0.08 ohm), which the cell fixes and the model's
emitter resistance belongs with; they lie inside the regulating loop, so
Q1m's is divided by 1 + A (A = 50-60) at the pad, and Q2m's lowers A by
about 0.4 %: together about 7 mohm of Rin. The path from `in` to the far
sink drains (about 0.9 ohm) carries only the sinks' DC current, in series
with their output resistance.
