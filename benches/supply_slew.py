# ---------------------------------------------------------------------------
# supply_slew.py: every HBT's VCE through supply steps, dips and power-down
# ---------------------------------------------------------------------------
# EN tied to vcc (through the pad's 1 kohm), the row's ambient on. vcc rises
# from 0 to vdd in 1 us and the channel settles; then, from 30 us: steps
# across 3.0-3.6 V with 10 ns edges (to 3.6, 3.0, 3.6 and back to vdd, 5 us
# apart), +/-100 mV steps with 1 ns edges (3 us each), dips to 2.8 V for
# 0.2 us and 3 us and to 2.0 V for 0.2 us and 3 us (10 ns edges, each
# followed by a recovery, 25 us after the dips that trip the supply-good),
# and a ramp down to 0 in 1 us. Figure: the largest VCE of any HBT of the IP.
# Steps of at most 20 ns, with trtol=1; after a collapsed timestep the run is
# made again at 5 ns (gb.run_tran).
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402
import powerup  # noqa: E402

T_START = 30e-6
STEP_EDGE = 10e-9
FINE_EDGE = 1e-9
STEPS = ("20n", "5n")   # step limits, the next one after a stall

DECK = """* supply_slew: steps, dips and power-down with EN tied to vcc
.include {header}
{cells}
{channel}
{fixture}
Ven     enx    vcc    0
* trtol=1 (ngspice's default 7): smaller steps where the truncation error
* grows; without it HBTs with self-heating stalled at zero current (bias XQR
* at power-up, the guard's sinks at the dip to 2.0 V and in the power-down,
* the fixture's load pair), at tt and at tt, -40 C, 3.6 V
.option method=gear trtol=1 reltol=1e-4
.control
set num_threads=1
save {saves}
tran {{step}} {tstop} 0 {{step}}
wrdata supply_slew.txt {vectors}
.endc
.end
"""


def vcc_points(vdd):
    """(time, vcc) corners of the supply waveform, times increasing."""
    if not 2.9 <= vdd <= 3.7:
        raise gb.MeasureError("vdd %g V is outside the supply range" % vdd)
    pts = [(0.0, 0.0), (0.5e-6, 0.0), (1.5e-6, vdd)]
    t = T_START

    def hold_then(level, edge, hold):
        nonlocal t
        pts.append((t, pts[-1][1]))
        pts.append((t + edge, level))
        t += edge + hold

    # across the range, 10 ns edges
    for level in (3.6, 3.0, 3.6, vdd):
        hold_then(level, STEP_EDGE, 5e-6)
    # +/-100 mV, 1 ns edges
    for level in (vdd + 0.1, vdd, vdd - 0.1, vdd):
        hold_then(level, FINE_EDGE, 3e-6)
    # dips: (level, length, recovery)
    for level, length, rec in ((2.8, 0.2e-6, 5e-6), (2.8, 3e-6, 5e-6), (2.0, 0.2e-6, 25e-6), (2.0, 3e-6, 25e-6)):
        hold_then(level, STEP_EDGE, length)
        hold_then(vdd, STEP_EDGE, rec)
    # power-down
    pts.append((t, vdd))
    pts.append((t + 1e-6, 0.0))
    pts.append((t + 3e-6, 0.0))
    times = [p[0] for p in pts]
    if any(b < a for a, b in zip(times, times[1:])):
        raise gb.MeasureError("supply waveform times go back")
    return pts


def pwl(points):
    return "Vcc     vcc    0      PWL(%s)" % " ".join("%.6g %.6g" % p for p in points)


def main():
    work = gb.env("SIGNOFF_DIR")
    iamb = float(gb.env("SIGNOFF_IAMB"))
    vdd = float(gb.env("SIGNOFF_VDD"))
    header, cells_text, channel, fixture, hbts = powerup.load_channel(iamb)
    pts = vcc_points(vdd)
    fix = gb.supply_fixture(fixture, pwl(pts))
    nodes = gb.saved_nodes(hbts)
    saves = gb.save_list(nodes)
    tstop = pts[-1][0]
    gb.run_tran(DECK.format(header=header, cells=cells_text, channel=channel, fixture=fix,
                            saves=saves, tstop="%g" % tstop, vectors=saves), work, "supply_slew", STEPS)
    t, waves = gb.read_waves(os.path.join(work, "supply_slew.txt"), nodes)
    if t[-1] < tstop * 0.999:
        raise gb.MeasureError("the run stopped at %g s of %g s" % (t[-1], tstop))
    names, vc, ve = gb.terminal_records(hbts, waves)
    vmax, dmax, tmax = gb.peak_vce(names, vc, ve, t)
    print("vce_max at %s, t = %.3f us" % (dmax, tmax * 1e6))
    # the largest VCE in each event's window, to name what sets the figure
    edges = [T_START] + [p[0] for p in pts if p[0] > T_START][::2] + [t[-1]]
    vce = (vc - ve).max(axis=0)
    for a, b in zip(edges, edges[1:]):
        w = (t >= a) & (t <= b)
        if w.any() and b - a > 1e-7:
            print("  %.2f-%.2f us: vce_max %.4f V" % (a * 1e6, b * 1e6, vce[w].max()))
    gb.report("vce_max_v", vmax)


if __name__ == "__main__":
    gb.main_guard(main)
