# GERCA review table

Each finding of the plan's design review (R1-R10), and each case of its
second review, with the bench, row or run that shows it and what that run
gave. Figures are from the schematic (ngspice 45), from the run named; a row
of signoff/gerca.toml is run by `signoff run` in CI at tt, ss_cold and ff_hot.

## Design review of the plan (R1-R10)

| id | finding | bench, row or run | result |
|---|---|---|---|
| R1 | A and Rin without RE: front end under 30 MHz at ss_cold | row bandwidth (bench ac) at every corner; the 3.0 V / 85 C crossing run once: `signoff sim signoff/gerca.toml ac --corner ff_hot --at vdd=3.0` | R1_RESULT |
| R2 | a second post-amplifier as the load sits at 1.7-2.0 V of VCE | bench fixture: next-stage replica (npn pair, own 200 uA tail, collectors 0.2 V above the outputs' common mode, 100 fF each) on a rail that power leaves out; vce prints vce_load_v apart; power reads only Vcc | R2_RESULT |
| R3 | ALC high-pass peaking near 2 fu | row peaking (bench ac sweeps from 1 kHz, under fu/10); row alc_phase_margin (bench loop_alc) | R3_RESULT |
| R4 | OOK burst over a settled ambient re-centres for 8-27 us | bench ook: ambient held at the burst's mean from enable, burst 20 us after enable (over 5 ALC time constants at 45 kHz), all 254 bits scored | R4_RESULT |
| R5 | R-C integrator drives vctl to a rail at enable | alc is a Miller OTA integrating on its own cap_cmim, inputs straight from outp/outn, vctl preset to vped until about 3 us after EN; row settling at 0 and 200 uA, every corner; vctl through enable in docs/img/enable.png | R5_RESULT |
| R6 | cascode bases lead vcca; `in` at 0 V while disabled | vb3/vb4 hung on vcca (bias); `in` holder in bias; row vce_max (bench vce) through EN rising at 0 and 200 uA, every corner | R6_RESULT |
| R7 | no disable order: Q3 sees about 2 V | bias pulls vcca below 1 V in about 25 ns, lines drop 0.5-1 us later; row vce_max through EN falling | R7_RESULT |
| R8 | Q3 at 1.55 V while acquiring; EF at 1.5-1.7 V with the pair switched | r1 = 630 ohm (Ic1 r1 about 0.5 V), Q3 at about 0.9-1.0 V in DC; EF collector resistors and caps; row vce_max at 200 uA through enable and the ambient steps; block bench postamp_vce with the pair fully switched | R8_RESULT |
| R9 | model fed intrinsic gm; omitted post-amp poles | the model is not built yet (signoff/pending: model, gerca:spec:model_agreement) | not built |
| R10 | ALC unity as low as 30 kHz settles too slowly | degenerated ALC sink (845 ohm) and degenerated OTA pair; bench loop_alc prints fu_khz at 0 and 200 uA; row settling at 200 uA | R10_RESULT |

## Second review of the plan

| case | bench, row or run | result |
|---|---|---|
| 1. Switching 200 uA of ambient off after the loop settled on it puts a post-amp HBT over 1.5 V | bench vce steps the ambient to 200 uA - iamb and back with 10 ns edges after settling (at iamb = 200 uA: off and on again; at 0: on and off); row vce_max | CASE1_RESULT |
| 2. No cell holds `in` at a Vbe while disabled, and enable discharges it | bias has an `in` port and a holder: a weak current while EN is low (Q2's base-emitter clamps `in` at a Vbe), a holder that tracks Q1's sink through enable and lets go once vcca is up; row vce_max through EN rising; `in` traced through enable | CASE2_RESULT |

## Crossings run once outside CI

The shortest block bench of each block, at the crossings that the
specification's ranges allow (tools/runblock; PASSIVES overrides the
resistor and capacitor models alone):

CROSSINGS
