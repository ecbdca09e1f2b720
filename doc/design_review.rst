.. =========================================================================
.. design_review.rst: GERCA review findings and their cover
.. =========================================================================

GERCA design review
===================

This document keeps each case that the reviews of the plan and of the drawn
core worked through: the failing case, its severity, the fix or the reason
for none, and the test or run that covers it, with that run's figure. The
channel's rows run in CI at tt, ss_cold and ff_hot on the extracted core;
``make crossings`` and ``make mismatch`` are the long runs outside CI
(doc/crossings.md, doc/mismatch.md). Severity is high where the case misses a
row of the specification, medium where it leaves a row without margin or
unmeasured, and low where it is an overload or a bench fault.

1. Review of the plan
---------------------

The first review found these ten cases in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A and Rin left out the HBT emitter resistance, so the front end fell
       to 19-35 MHz at ss_cold
     - high
     - A = r2 / (1/gm2 + RE2) and Rin = (1/gm1 + RE1) / (1 + A) budgeted
       at ss_cold and 85 C, 3.0 V; Q1 at Nx = 10, Q2 as two Nx = 10 halves
       near 1 mA
     - row bandwidth at every corner, 56.5-61.7 MHz; row
       bandwidth_ss_85c_3v0, 41.3 MHz; bench rin, 0.68-0.74 ohm and 1.04
       ohm at ss, 85 C, 3.0 V
   * - R2
     - a second post-amplifier as the load sits at 1.7-2.0 V of VCE and
       counts in power
     - high
     - the bench fixture loads the outputs with a next-stage input replica
       on its own rail, which power leaves out
     - bench vce prints the replica's VCE apart, 0.90-1.04 V; row power
       21.7 mW from vcc alone
   * - R3
     - the ALC high-pass peaks about 2 dB near twice its unity frequency
     - high
     - ALC margin of 80 degrees or more; the ac sweep starts at 1 kHz, under
       a tenth of the ALC unity
     - row peaking, 0.02-0.16 dB; row alc_phase_margin, 88.9-90.2 degrees
   * - R4
     - an OOK burst over a settled ambient re-centres for 8-27 us
     - medium
     - the ambient is held at the burst's mean from enable and the burst
       starts 20 us later, over five ALC time constants
     - rows function_typ and function on 1,600 bits of PRBS15, eye 64.1 %
       at tt, 0 bits wrong at every corner
   * - R5
     - an R-C integrator fed from the outputs drives vctl to a rail at
       enable
     - high
     - a Miller OTA integrating on its own cap_cmim, vctl preset to the
       pedestal level until about 3 us after EN
     - row settling at 0 and 200 uA, 0.001-0.053 mV
   * - R6
     - the cascode bases lead vcca, and ``in`` sits at 0 V while disabled
     - high
     - vb3 and vb4 hung on vcca; a holder keeps ``in`` at a Vbe while EN is
       low, then a floor clamp until vcca is up
     - row vce_max through EN rising, 1.27-1.33 V
   * - R7
     - with no disable order Q3 sees about 2 V
     - high
     - the header pulls vcca down within a few ns of EN falling, the lines
       and cascode bases drop 0.5-1 us later
     - row vce_max through EN falling; row vce_max_ff_m40c_3v6, 1.34 V
   * - R8
     - Q3 reaches 1.55 V while acquiring, and an emitter follower 1.5-1.7 V
       with the pair switched
     - high
     - r1 = 630 ohm (Ic1 r1 about 0.5 V); follower collector resistors
       and caps
     - row vce_max at 200 uA through the ambient steps; block bench
       postamp_vce with the pair fully switched, 1.34-1.35 V
   * - R9
     - a model fed the intrinsic gm, without the post-amplifier's poles,
       misses the transistors' bandwidth by 18-70 %
     - high
     - model/extract.py reads VBIC's gm, gpi, c-pi, c-mu and RE from the
       core's operating point; model/mrgc.py takes the terminal
       gm / (1 + (gm + gpi) RE), the header's resistance on vcca and the
       post-amplifier's gain and pole measured in the same ac run
     - row model_agreement, 0.09-2.05 % (bench model); without RE the
       equations are 8-11 % off, without the vcca resistance 7.6-14.3 %
       (``make model-check``)
   * - R10
     - an ALC unity as low as 30 kHz settles too slowly for 20 us
     - high
     - degenerated ALC sink and OTA pair, unity 45-135 kHz over ambient and
       corners
     - bench loop_alc, unity 52-119 kHz; row settling at 200 uA

2. Second review of the plan
----------------------------

The second review worked two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - switching 200 uA of ambient off after the loop settled on it puts a
       post-amplifier HBT over 1.5 V
     - high
     - r1 = 630 ohm keeps Ic1 r1 + Vbe + the degeneration drop under
       1.45 V; the vce bench steps the ambient both ways
     - row vce_max at 200 uA, largest 1.33 V
   * - S2
     - no cell holds ``in`` at a Vbe while disabled, and enable discharges
       it
     - high
     - bias holds ``in`` while EN is low and clamps its floor from EN
       rising until vcca is up
     - row vce_max through EN rising; block benches bias_clamp and bias_en

3. Review of the drawn core
---------------------------

Runs of the landed channel outside its benches found seven more cases, and
a run on the drawn core's N+ active one more (F8).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - Q3m reaches 1.445 V at EN falling at ff, -40 C, 3.6 V
     - medium
     - a faster header turn-off and vb3 lifted toward vcca while EN is low
     - row vce_max_ff_m40c_3v6, 1.34 V on the extracted core; Q3m at most
       1.29 V on the edge at every crossing
   * - F2
     - the ALC sink has about 1.2 sigma of room under mismatch at ss_cold
     - high
     - Q1 sinks and their reference as 20u x 2u units, r1 at four times
       the area, the post-amplifier pair as four instances a side
     - ``make mismatch``, least room 4.34 sigma (ff_hot) on the extracted
       core
   * - F3
     - the PRBS7 burst cannot show the ALC high-pass's baseline wander
     - medium
     - 1,600 bits of PRBS15 with its runs of 15 ones and 14 zeros
     - rows function_typ and function, eye 63.3-64.9 %, 0 bits wrong
   * - F4
     - 500 uA of ambient puts the dummy's Q4d at 1.61 V during enable
     - low
     - a diode-connected HBT takes the light while EN is low, through an
       80 um switch held until vcca is up
     - vce at 500 uA, 1.35-1.38 V at the corners; 1.50 V at ss, 85 C when
       the light is switched off (post-amplifier, open, 2.5 times the range)
   * - F5
     - the pad-damping resistor at l = 0.25 um cannot be drawn
     - medium
     - the same squares at w = 8 um, l = 0.5 um
     - row rgc_phase_margin, 75.9-79.4 degrees
   * - F6
     - no bench measures the input resistance that sets the bandwidth
     - medium
     - bench rin on the core alone, at most 1.05 ohm
     - signoff/core.toml rows rin and rin_hot_low_supply, 0.68-0.74 ohm
       and 1.046 ohm
   * - F7
     - the ac bench prints the output offset in volts
     - low
     - printed in millivolts
     - bench ac, op_vdiff_mv 0.07 mV at tt
   * - F8
     - the top of the first row of Q1 sinks is more than 20 um from any
       substrate tie (LU.b)
     - medium
     - a row of ties above the first row, on Metal1 to the gnd riser
     - ``signoff run signoff/core.toml``, DRC clean and LVS matched; its
       DRC does not measure the distance for each part of the N+ active.
       One region subtraction outside the project's runs left nothing;
       no make target or test repeats it

4. Input-path metal
-------------------

The extraction is capacitance only, so the resistance of the input path's
metal is estimated from the drawn widths and lengths of layout/core.py,
with Metal2 to Metal5 at 0.088 ohm per square typical and 0.103 ohm per
square at most. Layers strapped by via arrays count in parallel only over
lengths above about 5 um.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10 16

   * - segment
     - layer
     - width (um)
     - length (um)
     - squares
     - mohm (typ / max)
   * - ``in``, bus edge to Q1m's emitter strip
     - Metal2
     - 6.18
     - 0.925
     - 0.15
     - 13.2 / 15.4
   * - ground, Q2m's emitter strips to the bus (two halves)
     - Metal2
     - 7.11
     - 0.575
     - 0.04
     - 3.6 / 4.2
   * - ground, bus to the gnd label (two halves)
     - Metal2-Metal5
     - 7.1
     - 16.8
     - 1.18
     - 26.0 / 30.4
   * - drawn metal of the input path
     -
     -
     -
     -
     - 42.7 / 50.0

The drawn metal stays at or under the 50 mohm budget. The emitter strips
inside the kit's npn13G2 cells (about 0.16 ohm on Q1m, 0.08 ohm on Q2m) are
fixed by the cell and lie inside the regulating loop, where Q1m's is divided
by 1 + A (A = 50-60) and Q2m's lowers A by about 0.4 %; together they add
about 7 mohm to Rin. The path from ``in`` to the far sink drains carries only
the sinks' DC current.

5. Crossings
------------

Each block's shortest bench ran once at the crossings that the
specification's ranges allow (``tools/runblock``, schematics, before the core
was drawn). The post-amplifier's gain stays at 3.95-4.66 with its VCE at
0.56-0.84 V, the ALC integrator's gain at 3.4-4.8e5 per second with 89-90
degrees locally, and the bias cell's lines within 1.3 %, with vcca at 90 %
1.27-2.42 us after EN.

The channel as a whole ran at ss at 85 C (3.0 and 3.6 V), ff at -40 C (3.0
and 3.6 V) and tt with the passives at wcs and at bcs (``make crossings``,
doc/crossings.md, extracted core, 42 runs). Every row is met there. The
worst figures follow.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - row
     - worst over the crossings
     - where
   * - transimpedance
     - 67.96 dBohm (limit 66)
     - tt, passives bcs
   * - bandwidth
     - 41.3 MHz (limit 30)
     - ss, 85 C, 3.0 V; kept as row bandwidth_ss_85c_3v0
   * - peaking
     - 0.48 dB (limit 1.5)
     - ff, -40 C, 3.6 V
   * - rgc_phase_margin
     - 72.1 degrees (limit 50)
     - ff, -40 C, 3.6 V
   * - settling
     - 0.39 mV (limit 20)
     - ss, 85 C, 3.0 V
   * - vce_max at 0 and 200 uA
     - 1.337 V (limit 1.5)
     - ff, -40 C, 3.6 V; kept as row vce_max_ff_m40c_3v6, with
       vce_max_ss_85c_3v6
   * - vce_max at 500 uA, an overload that gates nothing
     - 1.503 V, over
     - ss, 85 C, 3.6 V, the post-amplifier's XQA1 when the light is
       switched off (F4)

6. Review of the drawn channel: supply and overload
---------------------------------------------------

The review of the drawn channel (extracted core) found G1-G7, and the review
of the plan beyond the specification H4 and H5. Figures are from
``signoff sim`` on the channel with the core extracted from its drawing
(bias, post-amplifier, ALC and guard as schematics) unless a line names the
schematic; the rows are in signoff/gerca.toml and run in CI at tt, ss_cold
and ff_hot, and where they read a VCE also at ff, -40 C, 3.6 V. Failures met
on the way are doc/failures.md 30-55.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - G1
     - vcc ramping 0 to 3.6 V in 1 us with EN tied to vcc: XQ3d 2.24 V;
       the ALC preset was charged from EN alone
     - high
     - a supply-good in the bias cell (2 Vbe plus a PTAT drop, threshold
       2.41-2.45 V over the corners) qualifies EN into ``enq``; header,
       line enables, ``in`` holder, light path and the ALC preset follow
       ``enq``
     - rows powerup_vce (1 us and 100 us ramps with EN tied to vcc, EN
       rising 1 us before vcc settles, 0 and 200 uA): see the README's
       table for every corner (at tt 1.361 V with no light, 1.188 V with
       200 uA; 1.317 V at tt, -40 C, 3.6 V); powerup_settle under 1 mV;
       fault supply_good_unwired (the supply-good left out of the enable):
       caught by powerup_vce before vb3 was split (1.936 V at tt), not
       after (1.373 V at most); now judged by supply_slew_vce, which it
       fails through the dips (1.641 V at ff_hot, failure 58)
   * - G2
     - +29.5 to +31.9 dB of output per volt of vcc at 30 MHz; a -100 mV
       step mid-burst costs 24 bits
     - medium
     - ALC referred to ground (PMOS input pair, NMOS mirror and output
       stage): its path falls from about -0.4 dB to -37.7 dB at 1 MHz and
       from -3.1 to -26.7 dB at 30 MHz (tt, scratch runs with r2's rail
       held quiet). The B1 path is not fixed: three attempts with B1 fed
       from a cascoded PMOS source (failures 41-43) reached -9.5 dB at tt
       but lost other rows and were not landed
     - rows psrr and supply_step, unmet, in signoff/pending
   * - G3
     - 400 uA peak to peak over 100 uA: XQ3m 1.439 V at ff, -40 C, 3.6 V;
       1 mA of ambient not nulled, XQ1m 1.643 V at enable
     - medium
     - a guard cell sinks the excess light at ``in`` once outm rises
       0.15-0.18 V past outd (three corners), up to 5 mA; the
       ground-referred ALC nulls 1 mA to within 15-122 mV
     - row overload_vce (enable with 1 mA, 10 ns steps and 4 us pulses to
       4 mA): 1.35-1.48 V at the corners (Q1m 1.477 V at ff_hot); row
       overload_vce_ff_m40c_3v6 1.480 V (Q3m), met once the vb3 divider's
       ratio went from 0.6 to 0.645 (failures 40 and 55; 1.564 V before;
       1.486 V with vb3 per side), 14-18 mV from the limit at both ends;
       fault guard_inputs_swapped (the guard's inputs swapped in the
       channel) caught by overload_vce (1.753 V at tt)
   * - G4
     - vce_min_enabled_v named an off clamp diode; loop_rgc injected both
       loops at once; the fixture's ideal tail pulled the outputs below
       ground with vcc near 0
     - low
     - least VCE over conducting HBTs (Vbe at least 0.5 V); one loop
       injected at a time; the fixture's tail, reference and next-stage
       rail follow vcc in the ramp benches; the ramp decks run with
       trtol=1 and are made again at a finer step limit after a collapsed
       timestep (failure 52); every operating point starts with gmin
       stepping (noopiter, failure 50), which gave offset and the model
       bench their values back at tt
     - bench vce names XQR 0.666 V (tt), XQEN 0.581 V (ff_hot); loop_rgc
       main 83.1 degrees at 5.98 GHz and dummy 75.0 degrees at 1.36 GHz at
       ff_hot; powerup and supply_slew run with the following sources
   * - G5
     - the datasheet called every main device common-centroid with its
       dummy; the measurements and the README's tables were not made from
       the committed design of their day
     - low
     - datasheet section 8 and the README say what is drawn (Q2
       common-centroid, Q1, Q3, Q4 mirror pairs 36-64 um apart); the
       README's tables are from a signoff run of the final design
     - the documents; doc/measurements.md made again by ``make
       ds-figures`` at commit 4f0084c and doc/crossings.md by ``make
       crossings`` at commit 78aa319 (the same design), each from a clean
       tree; every crossing met; the
       enable and model-eye pictures drawn again from the extracted core's
       runs at commit 31687db (the same design); the README's tables from
       the signoff runs of the final design. The redrawing of Q1, Q3, Q4 as ABBA halves goes
       with the drawing of the remaining blocks
   * - G6
     - the model's ALC high-pass was fixed at 60 kHz
     - low
     - bench model measures the ALC loop at the same corner (100 uA, the
       burst's ambient) and fills the high-pass corner with its unity
       frequency; it scores the model's eye beside the bandwidth
     - bench model at tt (ground-referred ALC): high-pass 97.4 kHz, model
       eye 64.4 % against the transistors' 63.3 % in CI; bw_error_pct
       2.91 %
   * - G7
     - the guard's threshold was stated without conditions
     - low
     - datasheet section 6 and the interfaces' overload guard say where
       0.15-0.18 V holds and which way it moves off the three corners
     - the documents; no bench measures the threshold
   * - H4
     - a quiet rail for r2 that costs 0.1 V breaks rin_hot_low_supply
     - medium
     - the plan's way (B1 from a cascoded PMOS source, r2 to a replica of
       B1) tried three times (failures 41-43): Rin 0.707 ohm at ss, 85 C,
       3.0 V, but psrr -5.2 to -13.1 dB and overload_vce lost at tt
     - not landed; row psrr in signoff/pending; rin_hot_low_supply 1.046
       ohm (1.043 before vb3 was split, failure 56)
   * - H5
     - EN tied to vcc: a 10 ns step from 3.0 to 3.6 V puts 2.10 V on Q3d;
       the shared vb3 is dragged down
     - high
     - supply-good thresholds from Vbe and the PTAT reference (a -100 mV
       step at 3.0 V does not trip it, a 100 us ramp releases it at
       2.41-2.45 V); vb3 per side (vb3m, vb3d: two 80 uA dividers, the
       core's port split, drawn and LVS-matched), after a ten times stiffer
       divider and a buffered vb3 failed (failures 48, 53, 54, 56)
     - row supply_slew_vce: Q3d now at most 1.19 V; the row's worst is
       the post-amplifier's XQA1 (see the README's table; 1.429 V at tt,
       1.479 V at ff_hot); supply_slew_vce_ff_m40c_3v6 1.583 V (Q1m on the
       recovery from the 2.8 V dips), unmet after three recorded attempts,
       in signoff/pending
