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
(ALC) loop sinks the average photocurrent, and a bias cell mirrors a PTAT
reference and sequences enable.

```
 bench photodiode                                   vcc 3.0-3.6 V
 Iph || 4 nF -- 0.25 ohm -- 1 nH --+-- in          |
                          1 pF pad |               bias <- iref (PTAT), en
                                   |                |  header -> vcca; vb3 vb4; nb_*; in holder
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

RESULTS_TABLE

## Use

Two commands, from the project's root:

- `make run` netlists the leaf cells and runs the channel at typical: the ac
  bench (transimpedance, bandwidth, peaking) and the ook bench (50 Mb/s eye),
  printing their figures.
- `make test` runs the project's own tests (pytest on the benches'
  measurements) and then `signoff run` on every configuration in signoff/.
  CI (`.ci/run`) calls this.

The project needs these tools on the machine: ngspice 45, xschem, the IHP
SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Python 3 with the packages in
requirements.txt, and `signoff`, the sign-off command that judges the
benches against the specification's locked limits. Its last line is the
verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the list of what is not met or not built yet,
signoff/pending, which CI prints.

## Files

| path | what |
|---|---|
| blocks/ | the four leaf cells as xschem schematics and symbols: core (main and dummy MRGC), postamp, alc, bias |
| channel/gerca.spice | the channel, hand-written SPICE: ports vcc gnd in outp outn en iref |
| benches/ | one ngspice deck or command per bench (ac, loop_rgc, loop_alc, settle, vce, offset, noise, power, ook), the bench fixture, and their measurements (gerca_bench.py) |
| benches/blocks/ | block benches, run by hand with tools/runblock at a corner or crossing |
| signoff/ | gerca.limits.toml (the locked limits, unchanged), gerca.toml (cells, benches, faults), pending |
| tests/ | pytest of the measurements; cases/ (inputs written here), faults/ (planted bugs, as patches) |
| docs/ | datasheet.md, interfaces.md (block contract), review.md (design-review findings and the runs that show them), failures.md |
