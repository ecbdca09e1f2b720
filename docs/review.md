# GERCA review table

Each finding of the plan's design review (R1-R10), and each case of its
second review, with the bench, row or run that shows it and what that run
gave. Figures are from the schematic (ngspice 45), from the run named; a row
of signoff/gerca.toml is run by `signoff run` in CI at tt, ss_cold and ff_hot.

## Design review of the plan (R1-R10)

| id | finding | bench, row or run | result |
|---|---|---|---|
| R1 | A and Rin without RE: front end under 30 MHz at ss_cold | row bandwidth (bench ac) at every corner; the 3.0 V / 85 C crossing run once: `signoff sim signoff/gerca.toml ac --corner ff_hot --at vdd=3.0` | bandwidth 56.7-61.8 MHz at the three corners (worst ss_cold), `signoff run signoff/gerca.toml` (make test) of 2026-12-23; at ff_hot and 3.0 V, 48.4 MHz and 67.7 dBohm; at ss_cold and 3.6 V, 68.9 MHz, 69.5 dBohm, 0.54 dB of peaking (`signoff sim ... ac --corner ss_cold --at vdd=3.6`). Met with margin; not yet on an extracted core |
| R2 | a second post-amplifier as the load sits at 1.7-2.0 V of VCE | bench fixture: next-stage replica (npn pair, own 200 uA tail, collectors 0.2 V above the outputs' common mode, 100 fF each) on a rail that power leaves out; vce prints vce_load_v apart; power reads only Vcc | the replica's VCE 0.90-1.04 V over the settled window (ff_hot to ss_cold; `signoff sim signoff/gerca.toml vce` of 2026-12-23); power 21.66 mW at tt, from Vcc alone (`signoff run signoff/gerca.toml` (make test) of 2026-12-23) |
| R3 | ALC high-pass peaking near 2 fu | row peaking (bench ac sweeps from 1 kHz, under fu/10); row alc_phase_margin (bench loop_alc) | peaking 0.017-0.137 dB (worst ss_cold), no ALC high-pass peak in the sweep from 1 kHz (docs/img/zt.png); ALC phase margin 88.9-90.2 deg, unity 48-113 kHz (`signoff run signoff/gerca.toml` (make test) of 2026-12-23) |
| R4 | OOK burst over a settled ambient re-centres for 8-27 us | bench ook: ambient held at the burst's mean from enable, burst 20 us after enable (over 5 ALC time constants at 45 kHz), all 254 bits scored | eye 83.1 % (ff_hot), 83.6 % (tt), 84.0 % (ss_cold), 0 bits wrong at each corner (`signoff run signoff/gerca.toml` (make test) of 2026-12-23); eye at tt in docs/img/eye.png |
| R5 | R-C integrator drives vctl to a rail at enable | alc is a Miller OTA integrating on its own cap_cmim, inputs straight from outp/outn, vctl preset to vped until about 3 us after EN; row settling at 0 and 200 uA, every corner; vctl through enable in docs/img/enable.png | settling error 0.002-0.086 mV 20 us after enable at 0 and 200 uA, every corner (worst ss_cold at 200 uA, `signoff run signoff/gerca.toml` (make test) of 2026-12-23); vctl rises without reaching a rail (docs/img/enable.png, tt at 200 uA); ALC block bench alc_enable at ff_hot and 3.0 V: 9.6 mV kick at the preset's release |
| R6 | cascode bases lead vcca; `in` at 0 V while disabled | vb3/vb4 hung on vcca (bias); `in` holder in bias; row vce_max (bench vce) through EN rising at 0 and 200 uA, every corner | vce_max 1.25-1.29 V at 0 and 200 uA, every corner, with `in` held at 0.83 V (tt), 0.89 V (ss_cold) and 0.77 V (ff_hot) without light before EN rises (0.84-0.95 V at 200 uA) (`signoff sim signoff/gerca.toml vce` of 2026-12-23); the first holder failed (docs/failures.md, 14-16) |
| R7 | no disable order: Q3 sees about 2 V | bias pulls vcca below 1 V in about 25 ns, lines drop 0.5-1 us later; row vce_max through EN falling | largest VCE through EN falling 1.25 V (tt), 1.28 V (ss_cold, post-amp follower QEN), 1.28 V (ff_hot, Q1); 1.41 V on Q3 at ss_cold and 3.6 V (a crossing, `--at vdd=3.6`): under the 1.45 V transient target |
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

All of these ran on 2026-12-23 from the committed schematics. Temperature
crossings (ss at 85 C, ff at -40 C) and the passives crossed against the
channel as a whole were not run.
