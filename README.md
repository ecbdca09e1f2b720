# GERCA: modified regulated-cascode TIA for visible-light receivers (IHP SG13G2)

GERCA is the transimpedance front end of a visible-light-communication
receiver on IHP SG13G2. It holds over 30 MHz of bandwidth with a 4 nF
large-area photodiode on its input: a modified regulated cascode (MRGC), whose
common-base input transistor carries a second common-base npn13G2 cascode so
that its base-collector capacitance is not Miller-multiplied to the input, as
in "A High Bandwidth Modified Regulated Cascode TIA for High Capacitance
Photodiodes in VLC" (Kassem and Darwazeh, ISCAS 2019), section II.B. A matched
dummy MRGC sets the reference side, a differential HBT post-amplifier with
emitter-follower outputs drives the next stage, an ambient-light cancellation
(ALC) loop sinks the average photocurrent, a bias cell mirrors a PTAT
reference and sequences enable behind a supply-good, and a guard sinks light
beyond the operating range.

```
 bench photodiode                                   vcc 3.0-3.6 V
 Iph || 4 nF -- 0.25 ohm -- 1 nH --+-- in          |
                          1 pF pad |               bias <- iref (PTAT), en
                                   |                |  header -> vcca; vb3m vb3d vb4; nb_*; in holder
            +----------------- core ----------------------------+
            | MRGC main: Q2 (CE) -> Q4 -> r2 -> B1 = Q1 base     |
            |   Q1 (CB, emitter = in) -> Q3 (CB) -> r1 -> outm   |--outm--> postamp --outp/outn--> next stage
            | MRGC dummy (same DC, own compensation) -> outd     |--outd-->  (pair + EFs)    |
            | sinks: Q1 bias (main, dummy), ALC (main),          |                           |
            |        pedestal (dummy)                            |                           |
            +------------------------^---------------------------+                           |
                                     +------ vctl <-- alc: hv Miller OTA integrator <--------+
```

## Results

The tables below are the ones that `signoff run` wrote to
build/signoff/gerca/spec/table.md and build/signoff/core/spec/table.md for
commit 638fac6 on 2026-12-23 (ngspice 45, IHP SG13G2 0.3.0 models,
Verilator 5.046), copied unchanged; the commits after it change
signoff/pending, the planted faults, documents and the bias schematic's
comments only (its netlist is unchanged), and `.ci/run` on a
clean clone of the final commit runs the same checks. signoff/core.toml
ends SIGNOFF PASS. signoff/gerca.toml does not pass: the rows psrr,
supply_step and supply_slew_vce_ff_m40c_3v6 are missed, each in
signoff/pending with its reason and best figure, so CI ends SIGNOFF OPEN.
In that run the planted fault supply_good_unwired was judged by
powerup_vce, which no longer catches it (with vb3 per side the power-up
with EN tied to vcc stays under 1.38 V even without the supply-good); it is
now judged by supply_slew_vce, which it fails (1.641 V at ff_hot), and the
fault guard_inputs_swapped was added after that run. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives and HBT
wcs), ff_hot (ff, 3.6 V, 85 C, bcs); rows named with a crossing hold the
worst crossings in CI.

**Which figures are from the extracted core.** Every row of the channel is
simulated with the core (main and dummy MRGC and their sinks) extracted from
its drawn layout (build/core.gds from layout/core.py, extracted by Magic,
capacitance only), and with the post-amplifier, the ALC, the bias cell and
the guard as schematics; signoff's notes say so ("simulated from the SPICE
netlist, with no layout extracted"), and each run's netlists/core.spice
opens with "core, extracted by Magic". signoff's status column says "on the
schematic" for every row of the channel, because four of its five cells are
schematics. The model row compares the real-number model, filled from the
extracted core's operating point, with the channel's ac at the same corner.
The core's own rows (input resistance) are on its extraction; its check
also holds DRC (zero errors), LVS (matched) and the planted layout fault.

The channel (signoff/gerca.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 50 Mb/s OOK through the whole channel: vertical eye opening at the eye centre, share of the settled 1-0 swing | at least 60 | 63.243 | % | tt | 63.243 | 63.243 | met on the schematic |
| 50 Mb/s OOK through the whole channel: bits wrong at the eye centre, threshold zero differential | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| differential midband transimpedance, with the photodiode, on the channel with the extracted core | at least 66 | 68.534 | dBohm | ff_hot | 68.534 | 70.235 | met on the schematic |
| -3 dB bandwidth of the differential transimpedance with the 4 nF photodiode, on the channel with the extracted core | at least 30 | 58.596 | MHz | ss_cold | 58.596 | 64.022 | met on the schematic |
| stretch: -3 dB bandwidth after extraction | at least 45 | 58.596 | MHz | ss_cold | 58.596 | 64.022 | met on the schematic (stretch) |
| largest rise of the transimpedance above its midband value, on transistors | at most 1.5 | 0.21571 | dB | ss_cold | 0.0022571 | 0.21571 | met on the schematic |
| regulating-loop phase margin, worst over every 0 dB crossing of the main (with the photodiode) and the dummy MRGC | at least 50 | 75.131 | deg | ff_hot | 75.131 | 79.276 | met on the schematic |
| cancellation-loop phase margin, with 0 and 200 uA of ambient photocurrent | at least 60 | 85.471 | deg | ff_hot iamb=0.0002 | 85.471 | 87.768 | met on the schematic |
| distance of the differential output from its settled value 20 us after enable, with 0 and 200 uA of ambient photocurrent | at most 20 | 0.84359 | mV | ss_cold iamb=0 | 0.00027284 | 0.84359 | met on the schematic |
| largest collector-emitter voltage of any HBT, in DC and in transient, through enable and signal | at most 1.5 | 1.4168 | V | ff_hot iamb=0.0002 | 1.2076 | 1.4168 | met on the schematic |
| untrimmed differential output offset, mean +/- 3 sigma, loop settled, no ambient light, fixed-seed mismatch at typical | at least -30, at most 30 | 14.535 | mV | tt, 3sigma of 30 samples | -12.286 | 14.535 | met on the schematic |
| input-referred noise current, 100 kHz to 30 MHz, from .noise | at most 6 | 1.4279 | uA | tt | 1.4279 | 1.4279 | met on the schematic |
| stretch: input-referred noise current, 100 kHz to 30 MHz | at most 4 | 1.4279 | uA | tt | 1.4279 | 1.4279 | met on the schematic (stretch) |
| supply power, enabled, no light, averaged over a transient | at most 60 | 24.181 | mW | tt | 24.181 | 24.181 | met on the schematic |
| bandwidth of the real-number model against the transistors, \|model - transistors\| / transistors | at most 10 | 3.614 | % | ss_cold | 1.3744 | 3.614 | met on the schematic |
| -3 dB bandwidth of the differential transimpedance at ss, 85 C, 3.0 V | at least 30 | 45.896 | MHz | ss_cold temp=85 vdd=3.0 | 45.896 | 45.896 | met on the schematic |
| largest collector-emitter voltage of any HBT at ss, 85 C, 3.6 V, with 0 and 200 uA of ambient | at most 1.5 | 1.3726 | V | ss_cold iamb=0 temp=85 vdd=3.6 | 1.3726 | 1.3726 | met on the schematic |
| largest collector-emitter voltage of any HBT at ff, -40 C, 3.6 V, with 0 and 200 uA of ambient | at most 1.5 | 1.2611 | V | ff_hot iamb=0.0002 temp=-40 vdd=3.6 | 1.2611 | 1.2611 | met on the schematic |
| largest collector-emitter voltage of any HBT while vcc ramps from 0 (1 us and 100 us, EN tied to vcc; EN rising 1 us before vcc settles), 0 and 200 uA of ambient | at most 1.5 | 1.3728 | V | ff_hot iamb=0.0002 | 1.1886 | 1.3728 | met on the schematic |
| distance of the differential output from its settled value 20 us after vcc passes 90 %, in the power-up cases, 0 and 200 uA of ambient | at most 20 | 0.88691 | mV | ss_cold iamb=0 | 0.0015288 | 0.88691 | met on the schematic |
| largest collector-emitter voltage of any HBT, EN tied to vcc, 200 uA of ambient, through supply steps, dips and power-down | at most 1.5 | 1.4793 | V | ff_hot iamb=0.0002 | 1.4084 | 1.4793 | met on the schematic |
| largest collector-emitter voltage of any HBT through power-up at ff, -40 C, 3.6 V, with 0 and 200 uA of ambient | at most 1.5 | 1.2491 | V | ff_hot iamb=0.0002 temp=-40 vdd=3.6 | 1.2476 | 1.2491 | met on the schematic |
| largest collector-emitter voltage of any HBT through supply steps, dips and power-down at ff, -40 C, 3.6 V, 200 uA of ambient | at most 1.5 | 1.5831 | V | ff_hot iamb=0.0002 temp=-40 vdd=3.6 | 1.5831 | 1.5831 | missed on the schematic |
| largest collector-emitter voltage of any HBT with 1 mA of ambient through enable and 10 ns light steps and 4 us pulses to 4 mA | at most 1.5 | 1.4819 | V | ff_hot | 1.3498 | 1.4819 | met on the schematic |
| largest collector-emitter voltage of any HBT under overload at ff, -40 C, 3.6 V | at most 1.5 | 1.4862 | V | ff_hot temp=-40 vdd=3.6 | 1.4862 | 1.4862 | met on the schematic |
| 50 Mb/s OOK, 1,200 bits of PRBS15: bits wrong with vcc stepped 100 mV down and back up four times (1 ns edges) inside the burst, EN tied to vcc | at most 0 | 7 | bits | tt | 6 | 7 | missed on the schematic |
| differential output per volt of vcc, worst from 100 kHz to 30 MHz | at most -10 | 32.554 | dB | ss_cold | 29.942 | 32.554 | missed on the schematic |

The core alone (signoff/core.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input resistance of the core at 1 MHz, with the photodiode bench model, bias lines from bench replicas | at most 1.05 | 0.7412 | ohm | ss_cold | 0.68296 | 0.7412 | met |
| input resistance of the core at 1 MHz, ss at 85 C and 3.0 V | at most 1.05 | 1.0459 | ohm | ss_cold temp=85 vdd=3.0 | 1.0459 | 1.0459 | met |

The crossings, the mismatch at the extremes and the datasheet's
measurements, run outside CI on the extracted core, are in
doc/crossings.md, doc/mismatch.md and doc/measurements.md; the datasheet is
doc/datasheet.md.

## Use

GERCA holds no logic: its enable sequence is analog, in the bias cell, so
no logic bench, reset test or OpenROAD flow applies.

Three commands, from the project's root:

- `make run` netlists the leaf cells and runs the channel at typical: the ac
  bench (transimpedance, bandwidth, peaking) and the ook bench (50 Mb/s eye),
  printing their figures.
- `make test` runs the project's own tests (pytest on the benches'
  measurements) and then `signoff run` on every configuration in signoff/:
  signoff/core.toml (the drawn core: DRC, LVS, extraction, input
  resistance) and signoff/gerca.toml (the channel, with the core simulated
  from its extraction). CI (`.ci/run`) calls this.
- `make model` builds the real-number model of the channel (model/, in
  SystemVerilog) with Verilator into build/model/ and runs its record of
  4,000 bits of 50 Mb/s on-off keying, printing its own tone-sweep bandwidth
  and the record's eye; `make model-png` draws doc/img/model_eye.png.

Longer runs, outside CI, whose results are committed with the run that made
them:

- `make crossings`: the channel's ac, loop_rgc, vce and settle benches at the
  temperature, supply and passives crossings that the corners leave out;
  writes doc/crossings.md.
- `make mismatch`: the offset bench with 30 fixed-seed mismatch samples at
  ss_cold, ff_hot and tt, with the ALC sink's range; writes doc/mismatch.md.
- `make ds-figures` and `make ds-plots`: the datasheet's measurements with
  no limit (input resistance over temperature, supply rejection, overload
  recovery, noise density) and their pictures; writes doc/measurements.md.
- `make model-check`: the MRGC equations against the channel's ac at each
  corner and its 85 C, 3.0 V crossing; writes doc/img/model_zt.png.
- `make layout-png`: the picture of the drawn core, doc/img/core_layout.png.

The project needs these tools on the machine: ngspice 45, xschem, KLayout
(which runs layout/core.py), Magic and Netgen (which signoff runs for
extraction and LVS), Verilator (which builds the model), the IHP SG13G2 kit under `$PDK_ROOT` (default
/opt/pdk), Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command that judges the
benches against the specification's locked limits. Its last line is the
verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the list of what is not met or not built yet,
signoff/pending, which CI prints.

## Files

| path | what |
|---|---|
| blocks/ | the five leaf cells as xschem schematics and symbols: core (main and dummy MRGC), postamp, alc, bias (with the supply-good that qualifies EN), guard (overload protection on outm) |
| model/ | the real-number model: mrgc.py (the MRGC's equations, derived again with the photodiode's parasitics), extract.py (gm, r-pi, c-pi, c-mu and RE from the core's operating point), check.py (make model-check), gerca.sv (the channel's equations, bilinear transform with prewarping), gerca_params.sv (its plusargs and defaults), tb_gerca.sv (Verilator bench: 4,000-bit PRBS15 record, tone-sweep bandwidth), record_eye.py (the record's eye, as the ook bench scores it) |
| layout/core.py | the drawn core: one KLayout script placing the kit's SG13_dev cells (Q2 common-centroid; Q1, Q3, Q4 mirror pairs about the column's middle; r1, r2 and the sinks interdigitated); `make` writes build/core.gds (never committed) |
| channel/gerca.spice | the channel, hand-written SPICE: ports vcc gnd in outp outn en iref |
| benches/ | one ngspice deck or command per bench (ac, loop_rgc, loop_alc, settle, vce, offset, noise, power, ook and model_agreement for the locked rows; psrr, supply_step, powerup, supply_slew and overload for the project's own rows; recover and noise_density for the datasheet; rin for the core alone), the bench fixture, and their measurements (gerca_bench.py) |
| benches/blocks/ | block benches, run by hand with tools/runblock at a corner or crossing |
| signoff/ | gerca.limits.toml (the locked limits, unchanged), gerca.toml (cells, benches, rows at the worst crossings, faults), core.toml (the drawn core and its input resistance), pending |
| tests/ | pytest of the measurements; cases/ (inputs written here), faults/ (planted bugs, as patches) |
| tools/ | crossings.py, mismatch.py and dsfigures.py (the long runs' tables), mismatch_split.py (which devices set the ALC sink's spread), plots.py and layout_png.py (the pictures), runblock (one block bench by hand) |
| doc/ | datasheet.md, design_review.rst (each review finding, its fix and the test or run that covers it), interfaces.md (block contract), failures.md, and the generated crossings.md, mismatch.md and measurements.md; img/ holds the datasheet's pictures |
