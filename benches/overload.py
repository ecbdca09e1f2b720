# ---------------------------------------------------------------------------
# overload.py: largest HBT VCE under light beyond the operating range
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402

# EN rises at 1 us with 1 mA of ambient (past Q1's cut-off at about 0.8 mA);
# a 4 us pulse to 4 mA at 20 us; the ambient goes off at 30 us (the ALC's
# sink still at its overload level); a 4 us pulse from dark to 4 mA at 40 us.
# Every edge is 10 ns.
DECK = """* overload: every HBT through enable with 1 mA of ambient and steps to 4 mA
.include {header}
{cells}
{channel}
{fixture}
Ven enx 0 PWL(0 0 1u 0 1.01u {{vdd}})
Ipulse 0 pd PWL(0 0 20u 0 20.01u {pulse} 24u {pulse} 24.01u 0 40u 0 40.01u {peak} 44u {peak} 44.01u 0)
Ioff 0 pd PWL(0 0 30u 0 30.01u {off})
.option method=gear reltol=1e-4
.control
set num_threads=1
save {saves}
tran 5n 52u 0 5n
wrdata overload.txt {vectors}
.endc
.end
"""

I_AMBIENT = 1e-3     # ambient through enable, A
I_PEAK = 4e-3        # light at the pulses' top, A
# edges of the stimulus, for the ringing check: (time, name)
STEPS = [(20e-6, "step_up_1m_4m"), (40e-6, "step_up_0_4m")]
RING_WINDOW = 1.5e-6  # after an edge, s
RING_SMOOTH = 2e-9    # moving average before the ringing check, s


def ring_ratio(t, v, t_edge, window=RING_WINDOW, smooth=RING_SMOOTH):
    """Ringing of v after an upward step at t_edge: the largest excursion
    of v below its level at the end of the window, after its first peak,
    as a share of the step (final level - level before the edge). A
    response that rises and stays gives 0; one that rings gives the depth of
    its first undershoot back toward the old level. v is first averaged over
    `smooth` (on a 0.1 ns grid), so a sub-nanosecond glitch at the corner
    of the stimulus's edge (the photodiode's lead and pad) is not taken for
    the loop's ringing. Raises MeasureError when the record does not cover
    the window or the step did not raise v."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 3 or t.size != v.size or np.any(np.diff(t) < 0):
        raise gb.MeasureError("record has %d times and %d values, or times going back" % (t.size, v.size))
    if not (t[0] < t_edge - 0.2e-6 and t_edge + window <= t[-1]):
        raise gb.MeasureError("the record %g-%g s does not cover the step at %g s" % (t[0], t[-1], t_edge))
    before = gb.window_mean(t, v, t_edge - 0.2e-6, t_edge - 0.01e-6)
    final = gb.window_mean(t, v, t_edge + 0.8 * window, t_edge + window)
    step = final - before
    if step <= 0:
        raise gb.MeasureError("the step at %g s did not raise the record" % t_edge)
    grid = np.arange(t_edge, t_edge + window, 0.1e-9)
    n = max(1, int(round(smooth / 0.1e-9)))
    va = np.convolve(np.interp(grid, t, v), np.ones(n) / n, mode="valid")
    ipk = int(np.argmax(va))
    below = final - va[ipk:].min()
    return max(0.0, float(below) / step)


def main():
    work, header, cells_text = gb.signoff_inputs()
    channel = gb.channel_text()
    fixture = gb.fixture_text(I_AMBIENT)
    hbts = gb.dut_hbts(cells_text, channel, fixture)
    probes = ["xdut.outm", "xdut.outd", "in", "xdut.vctl"]
    nodes = gb.saved_nodes(hbts, probes)
    saves = gb.save_list(nodes)

    deck = DECK.format(header=header, cells=cells_text, channel=channel, fixture=fixture,
                       pulse="%g" % (I_PEAK - I_AMBIENT), peak="%g" % I_PEAK, off="%g" % -I_AMBIENT,
                       saves=saves, vectors=saves)
    gb.run_ngspice(deck, work, "overload")
    t, col = gb.read_waves(os.path.join(work, "overload.txt"), nodes)
    if t[-1] < 51e-6:
        raise gb.MeasureError("the transient stopped at %g s" % t[-1])

    vmax, dmax, tmax = gb.peak_vce(*gb.terminal_records(hbts, col), t)
    print("vce_max at %s, t = %.3f us" % (dmax, tmax * 1e6))
    gb.report("vce_max_v", vmax)

    # outm over outd, settled with 1 mA of ambient, and the ringing of outm
    # after each step to 4 mA
    dv = col["xdut.outm"] - col["xdut.outd"]
    gb.report("outm_over_outd_1ma_mv", 1e3 * gb.window_mean(t, dv, 17e-6, 19.5e-6))
    worst = 0.0
    for t_edge, name in STEPS:
        r = ring_ratio(t, col["xdut.outm"], t_edge)
        print("ring %s = %.4g" % (name, r))
        worst = max(worst, r)
    gb.report("ring", worst)


if __name__ == "__main__":
    gb.main_guard(main)
