# Design failures

Each failure met while designing GERCA, with its cause and fix. Figures are
from the schematic (ngspice 45, IHP SG13G2 models), at the corner named;
"block bench" means a deck in benches/blocks/ run with tools/runblock,
"channel" a bench of signoff/gerca.toml run with `signoff sim`.

## core

1. **Regulating loop with 36 deg of margin at 10.7 GHz** (channel, loop_rgc,
   tt; a prototype with ideal surroundings had shown 60 deg). Cause: above the
   lead's series resonance (80 MHz) the photodiode branch is inductive, the
   loop gain stays above 0 dB up to the lead/pad tank (4-10 GHz), and with
   only 150 fF + 330 ohm at B1 and 100 ohm of pad damping the last falling
   crossing came with the B1 pole and the tank's capacitive side. Fix: B1
   compensation 1.0 pF + 95 ohm (A at GHz falls to about 95 ohm x gm2), pad
   damping 34 ohm (about sqrt(1 nH / 1 pF)) + 1.35 pF: 81-89 deg at all three
   corners, bandwidth unchanged (57-62 MHz).
2. **Base stoppers made it worse**: 165 ohm and 400 ohm in series with Q1's
   base (channel, loop_rgc, tt) gave 23 and 14 deg. Cause: the stopper adds
   phase lag inside the loop at the tank frequency instead of damping it.
   Not used.
3. **Decoupling vb3/vb4 made it worse**: 1.35 pF on each (channel, loop_rgc,
   tt) gave 26 deg. Cause: a resistive cascode base impedance damps Q3/Q4 at
   GHz; a capacitive one removes that damping. vb3/vb4 stay undecoupled.

## benches

4. **loop_rgc gave no operating point at ff_hot** ("Transient op failed").
   Cause: the two 0 V injection sources in the loop upset ngspice's gmin and
   source stepping; the intact channel converges. Fix: the loop benches first
   solve the intact channel and start the broken one from its node voltages
   (.nodeset), benches/gerca_bench.py `op_nodesets`.

## postamp

5. **Pair's off side at 1.48 V** (block bench postamp_vce, tt and ff_hot,
   inputs driven 0.4 V apart). Cause: at 1.2 mA and Nx = 2 the pair's Vbe is
   0.87 V at tt, not the 0.72 V of the plan, and the degeneration drop adds
   to it. Fix: a common 90 ohm resistor in the loads' supply feed (lowers the
   collectors 0.1 V) and follower collector resistors raised to 1.43 kohm:
   1.34-1.37 V.
6. **Follower at 1.50-1.53 V during a 1 ns full switch** (block bench
   postamp_vce, ss_cold). Cause: the pair's collector falls faster than the
   follower's load can slew on 0.4 mA; the follower cuts off, its collector
   resistor stops carrying current and the collector rises to vcca. Fix: a
   1.35 pF cap_cmim from vcca to each follower collector holds it: 1.34 V.

## alc

7. **Integrator gain 3.2e5 /s instead of 4e5 /s** (block bench alc_loop, tt).
   Cause: the pair's 1/gm added to the 103 kohm degeneration. Fix: 81 kohm.
8. **vctl fell to 0 at the preset's release** (block bench alc_enable, kick
   -530 mV). Cause: the Miller cap's other end was tied only to the PMOS
   mirror's diode node, which can only source current; vctl rising with vped
   pushed it above vcc through Cm. Fix: a full-size replica of the second
   stage holds that node at its balance level during the preset.
9. **Kick -68 mV, then -29 mV at ff_hot 3.0 V, then a 23 mV release glitch**
   (block bench alc_enable). Causes: replica and second stage unmatched (l = 1
   um sinks at different Vds); the preset not settled at the short 3.0 V
   delay; channel charge of large switches with fast edges. Fixes: l = 4 um
   sinks and a 1:1 replica; a slower release (about 5 V/us) with the Miller
   node freed first; switches back to 4/1 um: kick under 10 mV at every corner.
10. **The ALC block bench's loop break gave nonsense above 2 kHz at ss_cold.**
    Cause: a break made of 1e9 H and 1 F left the matrix ill-conditioned. Fix:
    1 Gohm and 1 F.

## bias

11. **Line currents 7.6 % high, then 2.4 % low** (block bench bias_en, tt).
    Causes: the hv NMOS at l = 1 um reads 9 % more current at 2.3 V of drain
    than at 0.8 V; then a w = 5 um reference diode is about 3 % stronger per
    um than the w = 10 um unit. Fixes: the reference copy cascoded at equal
    density; the reference built from the unit itself. Now within 1.5 %.
12. **vcca reached 90 % in 0.38 us** (block bench bias_en): a 5 uA discharge
    of the header gate; cut to 2 uA, about 0.7-1.0 us.
13. **The `in` holder let go in 28 ns, then 1.4 us late, then was off for the
    first 0.4 us at ss_cold** (block bench bias_en). Causes: a switched 20 uA
    pull-up on the holder gate; its gate ramping from 0 V; slow l = 1 um
    diodes. Fixes: a 1 uA PTAT charge into 0.5 pF, the gate held at 2 Vgs,
    w = 10 um l = 0.45 um diodes.

## channel

14. **Q1 at 1.70 V just after enable** (channel, vce, tt; 1.62 V and more
    at the other corners). Cause: the first `in` holder pushed a fixed
    1.2-2 mA into `in` from EN rising until vcca was up, more than Q1's sink
    takes; the surplus drove Q2 and Q4 into saturation and held B1 low, and
    when the holder let go Q1 was driven hard to recover, with its collector
    near vcca. Fix: the holder became a floor clamp that sources into `in`
    only while `in` is below a Vbe-tracking floor set by a replica HBT (QR),
    about 10-30 mV under `in`'s enabled level (block bench bias_clamp), and
    is limited to about 3 mA by RXS: 1.26-1.29 V over the three corners.
15. **A post-amp follower at 1.56 V during enable** (channel, vce, tt, with
    the floor clamp of 14). Cause: the post-amp lines came on with the other
    lines while the core was still held off, so the pair slammed to one side
    with vcca still rising. Fix: nb_pa is held at ground from EN rising until
    vcca is up (MOPV1, MOPV2 in bias).
16. **`in` at 0.05 V with EN low at ss_cold** (channel, vce, ss_cold, the
    operating point at t = 0). Cause: with every device off at -40 C,
    ngspice's gmin and source stepping failed and it fell back to a
    transient ramp of the supplies, which leaves the 4 nF photodiode
    uncharged; the bench then started from a state that the circuit never
    holds in DC. Fix: rshunt = 1e12 (1 Tohm, 1 pA per volt, to ground from
    every node) in the [spice] options of signoff/gerca.toml: the operating
    point converges by gmin stepping, `in` at 0.89 V (holder at about 23 uA).
17. **The vce bench never switched the light off** (channel, vce, every
    corner at 200 uA). Cause: the step source was given the amplitude
    200 uA - iamb, which is the ambient's new level, not the change, so at
    iamb = 200 uA the step was zero and the second review's case (200 uA
    switched off after the loop settled on it) was not applied. Fix:
    `ambient_step` in benches/vce.py returns (200 uA - iamb) - iamb, with a
    test for both directions; with the light switched off the post-amp's
    worst VCE is 1.27 V (ss_cold, QA), the IP's 1.29 V.

## drawn core, mismatch and the landed channel's findings

18. **The pad-damping resistor could not be drawn** (core, layout). XRd was
    rppd w = 4 um, l = 0.25 um; the kit's rppd cell has a least l of 0.5 um.
    Fix: the same squares at w = 8 um, l = 0.5 um (in the simulation the
    resistor reads 25.0 ohm, not 33.7 ohm, since the end resistance is
    shared over twice the width); loop_rgc 81.4-83.2 deg at the three
    corners (`signoff sim signoff/gerca.toml loop_rgc`, 2026-12-23).
19. **The ALC sink had about 1.2 sigma of room under mismatch** (channel,
    offset, 30 samples at each corner, before the fix): least 9.78 uA,
    sigma 8.18 uA at ss_cold; 12.91 uA and 10.3 uA at tt. Cause: the sink
    corrects every main-to-dummy difference and the post-amp's Vbe offset;
    the Q1 sinks and MNIN were 10u x 1u units, r1 was 2u x 4.6u, and each
    side of the post-amp pair one Nx = 2 instance, which the kit draws as
    one mismatch sample whatever its Nx. Fix: Q1 sinks and MNIN as 20u x 2u
    units, r1 as 4u x 9.44u (two 2u x 9.44u units), each pair side four
    Nx = 1 instances: least room 5.65 sigma at ss_cold (`make mismatch`,
    schematic, 2026-12-23), 4.32 over 100 samples.
20. **The ook bench could not see baseline wander** (channel, ook). Its
    PRBS7 burst held nothing below about 390 kHz and runs of at most 7 bits.
    Fix: 1,600 bits of PRBS15 holding its runs of 15 ones and 14 zeros and
    the zero-heavy stretch after them. The eye fell from 83.6 % to 64.1 % at
    tt (62.5 % with 200 uA of ambient), schematic, 2026-12-23.
21. **The first planted circuit fault stopped being caught** (r1_rsil,
    `signoff run signoff/gerca.toml --only faults`). Causes: its patch no
    longer applied once r1 was redrawn as two units; and once the channel
    simulated the extracted core, a slip in the schematic alone changed
    nothing that was simulated. Fix: the patch makes the slip in both views
    (blocks/core.sch and layout/core.py), so LVS still matches and the
    extraction carries the rsil. With the 20u x 2u Q1 sinks the faulted
    channel then had no operating point at ff_hot (ngspice: "The
    temperature limiting function received NaN", then gmin, source stepping
    and the transient op failed; also with itl1 = 500, 100 gmin and source
    steps, and with node sets from the faulted tt solution), and signoff
    counts a corner without a value as no catch. With the bias changes that
    followed (23-25) the faulted channel converges at every corner and the
    fault is caught: transimpedance -8.7 to 22.9 dBohm over the three
    corners (`signoff run signoff/gerca.toml` in .ci/run, 2026-12-23); which
    of those changes made the difference was not isolated.
22. **The offset bench found no ALC sink in the extracted core** (channel,
    offset, on the extraction). Cause: it probed the instance named Malc;
    the extractor renames instances (X2, X41, X87), keeping only nets and
    terminals. Fix: the probe takes every MOS of the core whose gate is
    vctl.
23. **Q3m at 1.445 V at EN falling, ff, -40 C, 3.6 V** (channel, vce, a
    crossing, schematic core). Cause: the header cut off with vcca near
    3.5 V and B1 following it through r2 while the 4 nF held `in`; with Q1
    off, VCE1 + VCE3 = vcca - in, and c1m was left low. Pulling vb3 down at
    EN falling made it worse (1.609 V: the bound is vcca - c1m), and a larger
    vb3 lift alone (17-25 kohm) put Q1m at 1.40-1.45 V at ff_hot. Fix (bias):
    header MHU 16 um and pull-down MVPD 60 um bring vcca down within a few
    ns, and RV3U (39 kohm) across RVA while EN is low lifts vb3 from 0.6 to
    0.65 of vcca - vb4: Q3m at most 1.29 V on the edge at every crossing.
24. **500 uA of ambient put XQ4d at 1.609 V during enable** (channel, vce,
    ss_cold, `--at iamb=5e-4`, schematic core). Cause: with EN low the light
    charged the 4 nF until Q2m's base-emitter clamped `in` 130 mV above its
    enabled level; as vcca ramped Q2m started hard on, saturated Q4m, and
    Q4m's base current dragged the shared vb4 under the dummy's Q4d, whose
    B1 followed vcca through its r2. Fix (bias): QCL, a diode-connected
    npn13G2 Nx = 10, switched onto `in` by MCW while EN is low: 1.383 V.
25. **The same, again on the extracted core: XQ4d at 1.554 V** (vce,
    ss_cold, 500 uA; 1.520 V at ff, -40 C, 3.0 V). Cause: MCW (w = 20 um)
    dropped 45 mV at 500 uA, so `in` sat about 50 mV above its enabled
    level, ten times Q2's current at -40 C; the extraction's capacitance
    on the core's nodes was enough to tip it. Widening MCW alone held 500 uA
    but failed at 600 uA (1.60 V), because the ceiling let go at EN rising
    and the Q1 sink (620 uA PTAT at -40 C) barely discharges `in` during
    the ramp. Fix: MCW at 80 um (12 mV at 500 uA), switched by vlow, so the
    ceiling holds until vcca is up: 1.35-1.38 V at the three corners, 1.26 V
    at ff, -40 C, 3.0 V (`signoff sim signoff/gerca.toml vce --at
    iamb=5e-4`, 2026-12-23, extracted core). It fails again from about
    700 uA, where the light exceeds the Q1 sink until the ALC takes it.

## model

26. **The model was 7.6-14.3 % fast** (`make model-check`, extracted core;
    12.7-14.3 % at the 85 C, 3.0 V crossings). Cause: r1 and r2 return to
    vcca, whose header has 3.9-6.8 ohm of small-signal resistance; Q1's
    signal current moves vcca and r2 carries that to B1, lowering A by
    about 10 %. Fix: the extraction measures that resistance on a second
    bias cell in its deck, and the B1 equation carries it: 0.1-2.0 % at
    every corner and crossing.
27. **The closed form was 12 % off the paper's own case.** Cause: Q1's
    collector was taken as an AC ground; it swings with Q1's current, in
    antiphase with B1, so Q1's c-mu counts twice at B1. Fix: that term in
    the B1 equation (model/mrgc.py).
28. **A PRBS dump emptied the model's record** (model bench). Cause:
    Verilator's $finish ends the run only when the process next waits, so
    the code after it opened, and emptied, the record file. Fix: $finish
    last in an if/else, and the model reset before the record is opened.

## measurements

29. **Supply ripple reaches the output amplified** (bench psrr, extracted
    core): +2.8 to +4.4 dB at 1 MHz and +29.5 to +31.9 dB at 30 MHz, output
    per volt of vcc. Causes: the ALC's control line, from a two-stage Miller
    OTA whose output device hangs from vcc, moves 0.78-0.92 V per volt of
    vcc and drives the sink on the main input only, so the ripple comes out
    differential; and `in` moves about 17 mV per volt of vcc because Q2's
    current is set by r2 from vcca, which the 4 nF turns into a current
    that grows with frequency. Not fixed: the specification sets no limit
    on supply rejection. Untried fixes: filter vctl before the sink near
    1 MHz, or turn the OTA's output stage to hang from ground; bias Q2 from
    a current source rather than r2 from vcca.

## supply rejection, overload and the guard

Figures in this part are on the channel with the core extracted from its
drawing and the other cells as schematics, by `signoff sim` at the corner
named, unless a line says otherwise.

30. **The ALC's PMOS-input tail fell into triode** (bench psrr, tt; first
    cut of the ground-referred OTA): 0.28 V of Vsd, so the tail node followed
    vcc. Cause: the pair's body on the tail (0.2 V of reverse body bias) and
    a PMOS line at 5 uA a unit. Fix: pair 80u/5u with each body on its own
    source, line at 2.5 uA a unit (8 units), tail of 2 units: 0.35 V of Vsd
    at ss_cold.
31. **vctl still carried vcc at -33 dB (1 MHz) to -21 dB (10 MHz)** after
    the OTA was referred to ground (bench psrr, scratch copy with r2's rail
    held quiet, tt). Cause: the PMOS load line's Vsg moved with vcc, through
    its NMOS master's output conductance (10u/1u with its drain at vcc - Vsg)
    and Cgd. Fix: master 40u/4u, the load gates through 100 kohm and 7.8 pF
    to vcc (0.2 MHz): -37.7 dB at 1 MHz, -26.7 dB at 30 MHz.
32. **An input low-pass on the ALC's inputs made no measurable difference**
    (same runs). It was aimed at the outputs' common-mode ripple; the cause
    was 31. Kept: no DC current, small.
33. **ALC unity at 139.6 kHz, over the 135 kHz target** (loop_alc, ff_hot,
    200 uA). Cause: the PMOS pair's Gm about 15 % above the NMOS pair's.
    Fix: Cm 20 to 23 pF: 122 kHz.
34. **ALC offset 3 sigma grew from +/-4 mV to -11.3/+10.4 mV** (offset, 30
    samples, tt; met against 30 mV). Cause: the ground-referred NMOS mirror
    at 2u x 8u. A 4u x 32u mirror left 2 of 30 samples without an operating
    point; 4u x 16u gave -6.0/+5.3 mV but the settle bench's disabled
    operating point had no solution at tt with no light. Not fixed: 2u x 8u
    kept.
35. **No disabled operating point once the guard's offset sink went from 16
    to 15 units** (settle, vce, power, tt, 0 uA). Cause: current sources of
    the ALC left floating while nb_ota is 0 make the all-off solution
    ill-conditioned. Fix: Mpoff holds the ALC's PMOS line at vcc while EN is
    low; all three decks converge.
36. **The guard's first cut oscillated at 70-100 MHz** after a 10 ns step to
    4 mA (overload, ff at -40 C, 3.6 V; it rang at tt). Cause: its loop
    closes through the MRGC's input and the photodiode's 1 nH and 4 nF with a
    loop gain of about 29 and no dominant pole. Fix: 2 pF at the PMOS
    mirror.
37. **A faster guard saturated at 0.37 V of outm over outd** (400 uA tail,
    50:1 sink). Cause: the 20u/0.5u PMOS mirror pushed the input device into
    triode with outm near vcca. Fix: 60u/0.5u.
38. **With a 0.2 V threshold Q3m sat at 1.45-1.48 V under 4 mA** (overload,
    ff at -40 C, 3.6 V). Fix: offset sink of 15 units, threshold 0.15-0.18 V:
    1.43-1.45 V held.
39. **The overload bench read the lead's sub-nanosecond glitch as ringing**
    (ring up to 2.0). Fix: ringing judged on a 2 ns average, with a test.
40. **Q3m passes 1.5 V for about 20 ns on a 10 ns step to 4 mA at -40 C,
    3.6 V** (overload, 1.564 V at ff, 1.550 V at tt, 1.533 V at ss there;
    1.35-1.38 V at the three corners). Cause: the guard must have a dominant
    pole (36), so it acts about 10 ns after the edge; meanwhile Q1 cuts off
    and Q3m's VCE is vcca - c1m with c1m held by its capacitance, from a DC
    VCE of 1.22 V there. Attempts, each run on that crossing: no pole
    (oscillates), poles of 1 to 40 pF, other mirror ratios and currents, a
    lower threshold: 1.54-1.68 V. Not fixed; row overload_vce_ff_m40c_3v6 in
    signoff/pending. What would close it lies outside the guard: a fast sink
    at c1m inside the core, or less DC VCE on Q3 at the cold, high-supply
    corner.
41. **B1 fed from a cascoded PMOS source left psrr at +9.4 dB** (first
    attempt at finding G2: Mf1 32u/1u x 25 at 1 mA PTAT, cascode 16u/0.45u
    x 2, r2 returned to a two-Vbe replica of B1; schematic core, tt; worst
    near 11 MHz, -4.5 dB at 30 MHz, +30.7 dB before). Cause: the feed's own
    capacitance into B1 (30-53 fF with the cascode near triode at ss_cold)
    and its gate lines, which must follow vcc to 0.1 % (8 mS a source), and
    the ripple of nb_in, vb3 and vb4. Not landed.
42. **Second attempt: the feed in a cell of its own, the drawn core with
    ports b1m, b1d and vr2** (LVS matched, signoff/core.toml passed; Rin
    0.707 ohm at ss, 85 C, 3.0 V, was 1.043): an RC filter on nb_in, line
    capacitors to vcc, a cascoded replica source and 10 pF on vb3 gave
    -9.5 dB at tt, -5.2 dB at ss_cold, -13.1 dB at ff_hot, worst at 30 MHz
    (extracted core). Its enable needed switches on the feed lines (else
    the feed stayed on by leakage: Q1m 1.71 V at disable) and a start-up
    bypass of the nb_in filter (else Q1d 1.97 V at enable). It broke
    overload_vce at tt (Q3d 1.556 V at enable with 1 mA of ambient) and the
    model bench (its B1 equation takes r2 to vcca). Not landed.
43. **Third attempt: a wider feed cascode (48u) reached -10.4 dB at tt**
    but left bench vce (ff_hot, 85 C, 200 uA) and bench rin without an
    operating point; source degeneration of the feed (100 and 200 ohm) and
    five to ten times stiffer lines made psrr worse. Not landed: row psrr
    stays in signoff/pending.
44. **With the supply-good in the enable path the enabled operating point
    did not converge** (every bench that starts from op, tt: gmin stepping,
    source stepping and the transient op all failed). Cause: the detector
    compared its current with a PMOS pull-up whose gate fell while ngspice
    stepped gmin, so the supply read bad between about 3e-7 and 1e-5 S and
    the channel had to jump from disabled to enabled late in the stepping.
    Fix: the detector's polarity turned over (mirrored up by PMOS against a
    40 uA PTAT sink) and its currents four times larger: ac at the three
    corners gives its old figures.
45. **The supply-good's hysteresis stalled the power-up transients** (bench
    powerup, an HBT timestep collapsed near 1.3 us on the 1 us ramp). Cause:
    its regenerative edge. Fix: a single threshold, 2.41-2.45 V over the
    corners (the targets ask falling under 2.9 V and rising at or under
    2.85 V, so no hysteresis is needed for them); the fixture's
    supply-following sources made smooth, and powerup's step held at 5 ns.
46. **sg glitched high below vcc = 1 V** (block bench bias_sg). Cause:
    nothing held the detector's node before the reference started. Fix:
    0.15 pF on it.
47. **The fault "ALC preset on the raw EN pin" was no longer caught**
    (powerup_vce 1.378 V at tt): the supply-good holds vcca at 0 and the
    lines off until the supply is good, so a raw-EN preset does no harm
    there. The planted fault became the supply-good left unwired (enable
    from the raw pin), which brings G1 back (2.007 V at tt).
48. **supply_slew_vce 2.01 V at tt** (XQ3d at the 10 ns step from 3.0 to
    3.6 V; 2.08 V at tt, -40 C, 3.6 V). Cause: B1m follows vcca through r2
    while the 4 nF holds `in`, Q1m's current surges, Q3m saturates and its
    base current drags the shared vb3 down about 0.7 V within 20 ns. A ten
    times stiffer vb3 divider gave 2.000 V. Not fixed: it needs B1 off vcca
    (41-43) and then a buffered vb3, or vb3 per side; rows supply_slew_vce
    and supply_slew_vce_ff_m40c_3v6 in signoff/pending.
49. **Bench settle found no disabled operating point at tt with 200 uA**
    once the supply-good, the guard and the ground-referred ALC were
    together (ngspice: trouble with the fixture's load XQLp). Cause: the
    fixture's supply-following tail, off below 0.3 V across it, left the
    next-stage load's HBTs at zero current while the channel was disabled.
    Fix: the settled benches keep the fixture with the ideal tail
    (benches/fixture.spice); the benches that ramp or step vcc (powerup,
    supply_slew) take benches/fixture_ramp.spice, whose sources follow vcc.
    Settle at tt: 0.13 mV at 0 uA, 0.0003 mV at 200 uA.
50. **Two locked rows lost their values at tt: offset (sample 16 of 30)
    and model (the extraction deck)**, each with no operating point; the
    power-up bench's 1 us ramp at tt with 200 uA stalled at 1.29 us. Cause:
    ngspice's first plain Newton step from all-zero node voltages drives the
    HBTs' self-heating to NaN ("temperature limiting function received NaN",
    printed by every deck of the channel, ac included); gmin stepping and
    source stepping then began from that state, and in these decks failed.
    Fix: the simulator option noopiter in signoff/gerca.toml (straight to
    gmin stepping). At tt: offset -9.49/+10.09 mV over 30 samples (3 sigma
    10.09 mV), model 2.91 %, power-up 1 us ramp at 200 uA 1.160 V and
    0.001 mV.
51. **supply_slew stalled at the dip to 2.0 V on the fixture's load XQLp**
    (timestep too small at tt, 75.5 us, with zero current in the
    next-stage pair). Fix: the ramp fixture's next-stage pair runs without
    self-heating (selft=0); it is the bench's load, not the IP. The run then
    went on to the power-down ramp (128.8 us), where it stalled again
    (item 52).
52. **The ramp transients stalled on HBTs with self-heating at zero
    current** ("timestep too small"): bias XQR as the supply-good released
    the channel on the 1 us power-up ramp (tt, 200 uA, 1.29 us), the
    guard's sinks at the dip to 2.0 V and in the power-down ramp (tt, -40 C,
    3.6 V), the fixture's load pair in the power-down (tt). Which step
    limit stalled changed with any small change of the deck (20, 10 and
    5 ns each stalled in one case and passed in another); with the HBTs'
    self-heating off (a scratch run, not a design) nothing stalled; ngspice's
    gmin, a looser reltol, more Newton iterations and trapezoidal
    integration did not help. Fix: the power-up and supply_slew decks run
    with trtol=1 (smaller steps where the truncation error grows; about 3 %
    more time points), and a run that still stalls is made again at a finer
    step limit (gb.run_tran: 5, 2, 1 ns for power-up; 20, 5 ns for
    supply_slew); a stall at the last limit fails the bench.
53. **A buffered vb3 overshot by 0.25 V as Q3m left saturation**
    (scratch supply-step deck, ff, -40 C, 2.8/3.0 -> 3.6 V in 10 ns; a PMOS
    flipped voltage follower on the divider's tap, 4 x 20u/0.45u at
    800 uA): XQ3d fell from 2.05 to 1.25 V, but Q1d reached 1.54 V and Q1m
    1.49 V, because c1d and c1m follow vb3 while in and ind are held. A
    Miller capacitor on the follower slowed it (XQ3d 1.89 V); 100 ohm and
    20 pF from vb3 to ground gave Q1d 1.47 V, XQ3d 1.23 V. The first sizes
    (8 x 20u at 200 uA) left its replica in triode at 3.6 V.
54. **With the buffered vb3 the enabled operating point did not converge**
    (ac at ss, 85 C, 3.0 V and loop_rgc at tt: gmin stepping, source
    stepping and the transient op all failed; supply_slew up to the
    power-down stall had shown 1.441 V at tt and 1.455 V at ff, -40 C,
    3.6 V). 300 ohm of source degeneration made one deck converge, another
    size failed again, and the degeneration's current limit brought XQ3d
    back to 1.75 V. Not landed (second attempt at finding H5; the ten times
    stiffer divider of item 48 is the first).
55. **Q3m's VCE under overload at ff, -40 C, 3.6 V** (item 40): the vb3
    divider's ratio raised from 0.6 to 0.645 of vcca over vb4 (same 80 uA,
    same squares), so that c1m sits about 0.09 V higher: 1.480 V (was
    1.564 V). A ratio of 0.653 gave 1.466 V there but Q1m 1.494 V at ff_hot
    (85 C, 3.6 V) under the same step, since a ratio lifts c1m most when
    hot at high supply; 0.645 balances the two (1.480 V cold, 1.477 V hot),
    about 20 mV from the limit each. More room would need c1m raised when
    cold only. Bench vce at ff_hot rose from 1.328 V to 1.405 V (Q1m).
56. **vb3 per side moved supply_slew's worst from Q3d to Q1m at ff,
    -40 C, 3.6 V** (third attempt at finding H5; bench supply_slew). Two
    equal 80 uA dividers, vb3m for Q3m and vb3d for Q3d, keep Q3d at
    0.96-1.19 V (2.01-2.13 V on the shared line), and supply_slew_vce is met
    at tt (1.429 V, the post-amplifier's XQA1) and ff_hot (1.479 V); but at
    ff, -40 C, 3.6 V Q1m reaches 1.583 V for about 10 ns on the recovery
    edges from the 2.8 V dips: outm falls to 0.92 V in the dip with Q3m
    saturated and c1m at 0.88 V; on the edge c1m overshoots to 2.42 V
    (2.06 V settled) while the 4 nF holds `in` at 0.84 V. Landed for Q3d;
    row supply_slew_vce_ff_m40c_3v6 in signoff/pending: c1m must be held on
    the recovery edge, which a split line does not do. Side effects: Rin at
    ss, 85 C, 3.0 V 1.0432 to 1.0459 ohm (limit 1.05), overload at ff,
    -40 C, 3.6 V 1.480 to 1.486 V, 80 uA more from vcca.
57. **The ac deck found no operating point at ss, 85 C, 3.6 V** (make
    crossings, before vb3 was split; gmin stepping, source stepping and the
    transient op failed, with and without noopiter, with gmin 1e-10 or
    1e-11 and with trtol=1); bench vce at the same crossing converged
    (1.373 V), and after the split the ac deck converged there too. The
    channel's operating point stays sensitive to small changes (items 35,
    44, 50); not fixed at its cause.
58. **The planted fault supply_good_unwired was no longer caught** (signoff
    run of 638fac6: powerup_vce at most 1.373 V with the fault). Cause: the
    fault's harm at power-up came through the shared vb3 (the saturated main
    column dragging Q3d's base); with vb3 per side that path is gone, so the
    power-up with EN tied to vcc stays safe even without the supply-good.
    Its harm in brown-outs remains: with the fault the channel stays on
    through the dips to 2.0 V, and supply_slew_vce reaches 1.641 V at
    ff_hot (1.479 V without). Fix: the fault is judged by supply_slew_vce.
    A second fault, the guard's inputs swapped in the channel, is caught by
    overload_vce (1.753 V at tt).

## layout

59. **Sink N+ active more than 20 um from a substrate tie (LU.b)** (20 parts
    of build/core.gds left when the ties, grown by 20 um, are taken from the
    N+ active in the p-well; all in the first row of Q1 sinks: the top
    1.3 um of each 20 um wide unit, and the top 3.7 um of the row's last
    unit). Cause: the ties sat only below each row, every fourth unit, and
    the first row had no row of ties above it. `signoff run
    signoff/core.toml` passed with them: the kit's KLayout deck (table 7.2,
    Latch-up) flags only N+ active that touches no grown tie, not each part
    of it. Fix: a row of ties above the first row too, joined on Metal1 to
    the gnd riser; the same subtraction then leaves nothing, and DRC, LVS
    and Rin pass as before (`signoff run signoff/core.toml`, 2026-12-25).
