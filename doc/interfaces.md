# GERCA block interfaces

The contract between the four leaf cells and the channel (channel/gerca.spice).
Figures are design targets at typical (tt, 3.3 V, 27 C) unless a corner is
named; the limits are the specification's (signoff/gerca.limits.toml).

Corners: tt (tt, 3.3 V, 27 C, typ), ss_cold (ss, 3.0 V, -40 C, res/cap/hbt
wcs), ff_hot (ff, 3.6 V, 85 C, bcs). Every HBT is npn13G2 and must keep
0.45 V <= VCE <= 1.35 V in DC and <= 1.45 V in any transient, at every corner.
npn13G2 Vbe at 80 uA/Nx: about 0.85 V cold, 0.78 V typical, 0.72 V hot.

## Supplies and enable

- vcc: 3.0-3.6 V, the pad supply. The ALC and the bias cell run from vcc.
- vcca: the analog rail of core and postamp, from the bias cell's header:
  vcc - <= 60 mV at about 7 mA, pulled to ground while EN is low.
- en: static pin, 0 / vcc, driven by the bench through 1 kohm with 10 ns
  edges.
- iref: 10 uA x T/300.15 K, sourced by the bench from vcc into the pin.

enq: the enable that every block follows, EN qualified in the bias cell by
a supply-good (vcc above 2 Vbe plus a PTAT drop, 2.41-2.45 V over the
corners); EN rising, falling, or held high through a vcc ramp or brown-out,
all act through enq. The ALC's `en` pin takes enq.

EN rising (enq rising): mirror lines start; vcca ramps up in about 1 us; vb3m,
vb3d and vb4 follow vcca (they never lead it); the `in` holder in bias (port `in`), which
sources 15-27 uA into `in` while EN is low, becomes a floor clamp that sources
only while `in` is below a Vbe-tracking floor until vcca is high enough for
Q1 to conduct, then lets go; nb_pa is held at ground until then, so the
post-amp comes on after the core; the ALC holds vctl at
vped until the outputs' common mode has settled (about 3 us), then integrates.
EN falling: vcca is pulled below 1 V before the mirror lines and cascode
bases drop.

## Bias lines (gate-voltage lines of hv NMOS mirrors)

A line is the gate of a diode-connected sg13_hv_nmos array in bias; the sinks
in the other cells are arrays of the same unit.

| line | unit device | unit current | users |
|---|---|---|---|
| nb_in | sg13_hv_nmos w=20u l=2u ng=1 | 20 uA x T/300.15 K | core: Q1 sinks, 40 units each (0.8 mA) for main and dummy; 20u x 2u for main-dummy matching |
| nb_pa | sg13_hv_nmos w=10u l=1u ng=1 | 20 uA x T/300.15 K | postamp: tail and follower sinks |
| nb_ota | sg13_hv_nmos w=10u l=1u ng=1 | 20 uA x T/300.15 K | alc: OTA tails (smaller W at l=1u for smaller currents) |
| vped | replica of the pedestal sink: sg13_hv_nmos w=20u l=1u m=3, source to gnd through rppd of about 3 squares (about 845 ohm, as the ALC sink's) | 40 uA x T/300.15 K | core: pedestal sink (dummy), ALC sink preset; alc: vctl preset |

All lines are pulled to ground while EN is low.

- vb4 = 2 Vbe (two diode-connected npn13G2 in series), vb3m = vb3d = vb4 +
  0.645 x (vcca - vb4), from two equal dividers hung on vcca (about 80 uA
  each), one per side: vb3m feeds Q3m's base, vb3d Q3d's, each loaded by one
  Q3 base current (at most about 8 uA). When a supply step drives Q3m into
  saturation its base current pulls vb3m alone; the dummy's cascode base,
  and so c1d under outd, stays put. All three fall with vcca. The ratio (0.6 before)
  puts c1m = vb3m - Vbe about 0.09 V higher at -40 C and 3.6 V, where Q3m's
  VCE is vcca - c1m for the nanoseconds that Q1 is cut off by a step of
  overload light. At 85 C and 3.0 V it lowers Q3's DC VCE by about 0.07 V;
  at 85 C and 3.6 V it raises Q1's by about 0.1 V, and Q1m's peak under
  overload there bounds the ratio from above.

## Cells and ports (port order is the symbol's)

| cell | ports |
|---|---|
| core | vcca gnd in outm outd vb3m vb3d vb4 nb_in vctl vped |
| postamp | vcca gnd inp inn outp outn nb_pa |
| alc | vcc gnd senp senn vctl en nb_ota vped (en is wired to bias's enq) |
| bias | vcc gnd iref en in vcca vb3m vb3d vb4 nb_in nb_pa nb_ota vped enq |
| guard | vcca gnd in outm outd nb_in |

## Signal levels and polarities

- core: `in` (Q1 emitter, Q2 base) sits at one Vbe; outm = vcca - Ic1 r1 with
  r1 = 630 ohm rppd (two 2u x 9.44u units) and Ic1 = 0.8 mA (about vcca - 0.5 V; outm 2.74 V at tt); outd is the dummy's
  equal DC level. More light into `in` raises outm (about r1 = 630 ohm of
  transimpedance).
- postamp: inp = outm, inn = outd. Differential gain (outp - outn)/(inp - inn)
  about +4.6 (each side of the pair four Nx = 1 instances); outp rises when inp rises. Output common mode is one Vbe below
  the pair's collectors: 1.89 V at tt, 1.63 V at ss_cold, 2.18 V at ff_hot
  (channel, bench vce, settled with EN high, in `signoff run` of
  2026-12-23). Each output drives the next-stage input replica (an npn13G2
  pair input plus 100 fF of wire) and one ALC input.
- Headroom of the post-amp pair: when the pair is switched by a full
  ambient step (the ALC sink still drawing 200 uA after the light goes off,
  so outm falls by 200 uA x r1 while outd stays), the off transistor's VCE is
  about Ic1 r1 + Vbe + its degeneration drop, less the drop of the loads'
  common feed. The rule is Ic1 r1 + Vbe + degeneration drop <= 1.45 V at
  every corner; with r1 = 630 ohm it is at most 1.27 V in the channel (bench
  vce, ss_cold).
- alc: senp = outp, senn = outn. vctl rises while senp > senn (more light
  raises outp - outn, and the sink must then sink more). vctl drives the gate
  of the ALC sink in core (sg13_hv_nmos w=20u l=1u m=3 over rppd 845 ohm;
  about 0.5 mS of transconductance from 40 to 260 uA). The loop gain is
  Zt x (gm_ota/Cm) x gm_sink / s with Zt about 2.5 kohm: gm_ota/Cm about
  4e5 1/s puts the unity frequency near 80 kHz (45-135 kHz over corners and
  ambient), phase margin >= 80 deg, the OTA's own poles >= 10x that.

## Overload guard

guard (blocks/guard.sch) compares outm with outd through a degenerated
NMOS pair on nb_in and, once outm is 0.15-0.18 V above outd at the three
corners (less at fast process, -40 C and high supply; more at slow process,
85 C and low supply), sinks the excess light at `in` through a 50:1 npn13G2
mirror, up to 5 mA. Below its threshold it sinks under 5 nA. Its gate loads
on outm and outd are equal.
