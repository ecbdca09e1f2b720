# ---------------------------------------------------------------------------
# powerup.py: every HBT's VCE and the output's settling while vcc ramps up
# ---------------------------------------------------------------------------
# Three cases, each one transient from vcc = 0: vcc ramping 0 to vdd in 1 us
# and in 100 us with EN tied to vcc (through the pad's 1 kohm), and vcc
# ramping in 10 us with EN rising 1 us before vcc settles. Figures: the
# largest VCE of any HBT of the IP over the three, and the largest distance
# of the differential output from its settled value 20 us after vcc passes
# 90 % of vdd (settled value: mean of the last 5 us of a run 40 us past 90 %).
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402

T0 = 0.5e-6          # vcc starts rising
T_CHECK = 20e-6      # after vcc passes 90 %
T_FINAL = (35e-6, 40e-6)
EN_LEAD = 1e-6       # EN rises this long before vcc settles
EDGE = 10e-9         # EN's edge
STEPS = ("5n", "2n", "1n")   # step limits, the next one after a stall

# name: (ramp time, EN tied to vcc)
CASES = {
    "ramp_1us_en_tied": (1e-6, True),
    "ramp_100us_en_tied": (100e-6, True),
    "ramp_10us_en_early": (10e-6, False),
}

DECK = """* powerup {case}: vcc from 0, EN {enwhat}
.include {header}
{cells}
{channel}
{fixture}
{ven}
* trtol=1 (ngspice's default 7): smaller steps where the truncation error
* grows; without it an HBT with self-heating stalled at zero current as the
* supply-good released the channel (bias XQR at 1.29 us, 1 us ramp, tt)
.option method=gear trtol=1 reltol=1e-4
.control
set num_threads=1
save {saves}
* step at most 5 ns (at 20 ns an HBT's timestep collapsed as the lines
* turned on, 1 us ramp, ss_cold and ff at -40 C); after such a stall the
* run is made again at 2 ns, then 1 ns
tran {{step}} {tstop} 0 {{step}}
let vdiff = v(outp)-v(outn)
wrdata {case}.txt vdiff {vectors}
.endc
.end
"""


def stimulus(case, vdd):
    """(vcc source line, EN source line, time vcc passes 90 %, stop time)."""
    if case not in CASES:
        raise gb.MeasureError("unknown power-up case %r" % case)
    if not 1.0 <= vdd <= 4.0:
        raise gb.MeasureError("vdd %g V is outside 1-4 V" % vdd)
    ramp, tied = CASES[case]
    t_set = T0 + ramp
    vcc = "Vcc     vcc    0      PWL(0 0 %g 0 %g %g)" % (T0, t_set, vdd)
    if tied:
        ven = "Ven     enx    vcc    0"
    else:
        t_en = t_set - EN_LEAD
        ven = "Ven     enx    0      PWL(0 0 %g 0 %g %g)" % (t_en, t_en + EDGE, vdd)
    t90 = T0 + 0.9 * ramp
    return vcc, ven, t90, t90 + T_FINAL[1] + 0.2e-6


def settle_error(t, vdiff, t90):
    """|vdiff(t90 + 20 us) - mean over t90 + 35..40 us|, in volts."""
    return gb.settling_error(t, vdiff, t90 + T_CHECK, t90 + T_FINAL[0], t90 + T_FINAL[1])


def worst(results):
    """results: {case: (vce_max, device, error)}. Returns (vce_max, its case
    and device, error_max, its case); fails on an empty or partial set."""
    if not results:
        raise gb.MeasureError("no power-up case ran")
    for case, r in results.items():
        if len(r) != 3 or not all(np.isfinite(x) for x in (r[0], r[2])):
            raise gb.MeasureError("case %s has no finite figures" % case)
    cv = max(results, key=lambda c: results[c][0])
    ce = max(results, key=lambda c: results[c][2])
    return results[cv][0], "%s %s" % (cv, results[cv][1]), results[ce][2], ce


def run_case(case, vdd, header, cells_text, channel, fixture, hbts, work):
    vcc, ven, t90, tstop = stimulus(case, vdd)
    fix = gb.supply_fixture(fixture, vcc)
    nodes = gb.saved_nodes(hbts)
    saves = gb.save_list(nodes)
    deck = DECK.format(case=case, enwhat="tied to vcc" if CASES[case][1] else "rising 1 us before vcc settles",
                       header=header, cells=cells_text, channel=channel, fixture=fix, ven=ven,
                       saves="v(outp) v(outn) " + saves, tstop="%g" % tstop, vectors=saves)
    gb.run_tran(deck, work, case, STEPS)
    t, waves = gb.read_waves(os.path.join(work, case + ".txt"), ["vdiff"] + nodes)
    if t[-1] < tstop * 0.999:
        raise gb.MeasureError("case %s stopped at %g s of %g s" % (case, t[-1], tstop))
    vmax, dmax, tmax = gb.peak_vce(*gb.terminal_records(hbts, waves), t)
    err = settle_error(t, waves["vdiff"], t90)
    print("%s: vce_max %.4f V at %s, t = %.3f us; error %.4f mV" % (case, vmax, dmax, tmax * 1e6, err * 1e3))
    return vmax, dmax, err


def load_channel(iamb):
    """(header, cells text, channel text, ramp fixture text, every HBT of
    the IP as (path, collector, emitter)), from signoff's environment."""
    _, header, cells_text = gb.signoff_inputs()
    channel = gb.channel_text()
    fixture = gb.fixture_text(iamb, "ramp")
    return header, cells_text, channel, fixture, gb.dut_hbts(cells_text, channel, fixture)


def main():
    work = gb.env("SIGNOFF_DIR")
    iamb = float(gb.env("SIGNOFF_IAMB"))
    vdd = float(gb.env("SIGNOFF_VDD"))
    header, cells_text, channel, fixture, hbts = load_channel(iamb)
    only = os.environ.get("POWERUP_CASES")
    cases = only.split(",") if only else list(CASES)
    results = {c: run_case(c, vdd, header, cells_text, channel, fixture, hbts, work) for c in cases}
    vmax, where, err, ce = worst(results)
    print("vce_max at %s; error_max in %s" % (where, ce))
    gb.report("vce_max_v", vmax)
    gb.report("error_mv", 1e3 * err)


if __name__ == "__main__":
    gb.main_guard(main)
