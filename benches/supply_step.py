# ---------------------------------------------------------------------------
# supply_step.py: bits wrong with 100 mV supply steps inside the ook burst
# ---------------------------------------------------------------------------
# The ook bench's PRBS15 light (benches/make_ook_stimulus.py: same bits from
# the same start, 0 / 20 uA over 100 uA of ambient), cut to its first
# N_BITS, with vcc stepping 100 mV down and back up four times inside it
# (1 ns edges, each at its own phase of the bit, so that a disturbance
# shorter than a bit cannot fall between the samples by luck). EN is tied to
# vcc through the fixture's 1 kohm, as on a chip, so the channel starts
# enabled at its operating point with the ALC settled at the burst's mean,
# and the supply steps reach the bias's enable too.
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402
import make_ook_stimulus as stim  # noqa: E402

# 1,200 bits hold the burst's run of 15 ones (bits 500-514) and of 14 zeros
# (bits 515-528) and the zero-heavy stretch after them. 24 us of burst keeps
# the run near 3 minutes.
N_BITS = 1200
T_BURST = 2e-6        # burst start; the operating point is enabled and settled
# vcc's edges, (bit, phase in the bit), alternately down and up, 130 bits
# (2.6 us) apart from bit 120: every 1 us window either side of an edge
# lies inside the burst and holds no other edge. The down edges start 0,
# 1/4, 1/2 and 3/4 of a bit after the light's edge, the up edges 1/8, 3/8,
# 5/8 and 7/8; the up edge at bit 510 falls inside the run of 15 ones,
# just before the run of 14 zeros.
EDGES = [(120, 0.0), (250, 0.125), (380, 0.25), (510, 0.375),
         (640, 0.5), (770, 0.625), (900, 0.75), (1030, 0.875)]
STEP_V = 0.1          # V
T_EDGE = 1e-9         # 0-100 % edge of the supply step
WINDOW = 1e-6         # excursion window before and after each step
T_STOP = T_BURST + (N_BITS + 3) * stim.T_BIT

DECK = """* supply_step: ook burst with vcc stepped 100 mV down and back up inside it
.include {header}
{cells}
{channel}
{fixture}
* light: the ook burst's first {nbits} bits from {tburst:.2f} us
Iamb_ook 0 pd dc {iamb:g}
Isig 0 pd PWL(
{pwl}
+ )
* EN tied to vcc (the fixture's Ren is its 1 kohm)
Ven enx vcc dc 0
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(vcc)
tran 0.2n {tstop:.6g} 0 0.5n
let vdiff = v(outp)-v(outn)
wrdata supply_step.txt vdiff v(vcc)
.endc
.end
"""


def bits():
    """The burst's first N_BITS bits; they must hold its longest runs."""
    b = gb.prbs15(N_BITS, stim.START)
    if gb.longest_runs(b) != (15, 14):
        raise gb.MeasureError("the first %d bits do not hold the runs of 15 ones and 14 zeros" % N_BITS)
    return b


def step_times(edges=None, t_burst=T_BURST, t_bit=stim.T_BIT):
    """Start of each of vcc's edges, first down, then alternately up and
    down."""
    if edges is None:
        edges = EDGES
    return [t_burst + (k + phase) * t_bit for k, phase in edges]


def vcc_source(times, dv=STEP_V, t_edge=T_EDGE):
    """The stepped supply: {vdd}, stepping dv down at times[0], up at
    times[1], and so on, each edge t_edge long. It must end at {vdd}."""
    times = list(times)
    if len(times) < 2 or len(times) % 2 or t_edge <= 0 or dv <= 0 or times[0] <= 0:
        raise gb.MeasureError("the supply needs pairs of edges, a positive step and edge")
    if any(b - a <= t_edge for a, b in zip(times[:-1], times[1:])):
        raise gb.MeasureError("the supply's edges are out of order or overlap: %s" % times)
    pts = [(0.0, "{vdd}")]
    for n, t in enumerate(times):
        old, new = ("{vdd}", "{vdd-%g}" % dv) if n % 2 == 0 else ("{vdd-%g}" % dv, "{vdd}")
        pts += [(t, old), (t + t_edge, new)]
    return "Vcc     vcc    0      PWL(%s)" % " ".join("%.8g %s" % p for p in pts)


def undisturbed(n_bits, edges, span=WINDOW, t_bit=stim.T_BIT, max_delay_bits=2):
    """Mask of the bits whose samples (up to max_delay_bits late) lie before
    each edge or more than `span` after it: these set the eye's centre, so
    that a spike on a few bits cannot move the sampling instant."""
    mask = np.ones(n_bits, bool)
    reach = int(np.ceil(span / t_bit)) + max_delay_bits
    for k, _ in edges:
        if not 0 <= k < n_bits:
            raise gb.MeasureError("edge at bit %d is outside the %d bits" % (k, n_bits))
        mask[k:k + reach + 1] = False
    return mask


def excursion(t, v, t_step, window=WINDOW):
    """Largest excursion of v beyond the band it spanned in the `window`
    before t_step, within `window` after t_step (0 when it stays inside).
    On an ook record the band is the eye's full swing, so the figure is
    what the step adds to the data. Returns (excursion, band_low, band_high).
    Raises MeasureError when the record does not cover both windows with
    at least 20 samples each or v is flat before the step."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 3 or t.size != v.size or np.any(np.diff(t) < 0):
        raise gb.MeasureError("record has %d times and %d values, or times going back" % (t.size, v.size))
    if not (window > 0 and t[0] <= t_step - window and t_step + window <= t[-1]):
        raise gb.MeasureError("the record %g-%g s does not cover %g s either side of the step at %g s"
                              % (t[0], t[-1], window, t_step))
    before = v[(t >= t_step - window) & (t < t_step)]
    after = v[(t >= t_step) & (t <= t_step + window)]
    if before.size < 20 or after.size < 20:
        raise gb.MeasureError("only %d and %d samples around the step at %g s" % (before.size, after.size, t_step))
    low, high = float(before.min()), float(before.max())
    if not high > low:
        raise gb.MeasureError("the output is flat before the step at %g s: no data to compare with" % t_step)
    return max(0.0, float(after.max()) - high, low - float(after.min())), low, high


def wrong_bits(t, v, bits_sent, t_first, t_bit, delay_bits):
    """Indices of the bits on the wrong side of zero, sampled at
    t_first + (k + delay_bits) t_bit (the eye centre of gerca_bench.eye)."""
    b = np.asarray(bits_sent, int)
    if b.size < 1:
        raise gb.MeasureError("no bits to check")
    when = t_first + (np.arange(b.size) + delay_bits) * t_bit
    if t[0] > when[0] or t[-1] < when[-1]:
        raise gb.MeasureError("record %g-%g s does not cover the samples to %g s" % (t[0], t[-1], when[-1]))
    s = np.interp(when, t, v)
    return [int(k) for k in np.nonzero(np.where(b == 1, s <= 0, s >= 0))[0]]


def check_supply(t, vcc, times, dv=STEP_V):
    """vcc must step dv down at the even edges and dv up at the odd ones
    (within 10 %, over 0.5 us either side): the deck really carries the
    steps. Returns vcc before the first edge and after it."""
    levels = []
    for n, te in enumerate(times):
        before = gb.window_mean(t, vcc, te - 0.5e-6, te - 0.01e-6)
        after = gb.window_mean(t, vcc, te + 0.05e-6, te + 0.5e-6)
        want = -dv if n % 2 == 0 else dv
        if abs((after - before) - want) > 0.1 * dv:
            raise gb.MeasureError("vcc reads %.4f V then %.4f V at the edge at %g s, not a %+g V step"
                                  % (before, after, te, want))
        levels.append((before, after))
    return levels[0]


def main():
    work, header, cells_text = gb.signoff_inputs()
    channel = gb.channel_text()
    times = step_times()
    # the fixture's supply, `Vcc vcc 0 {vdd}`, replaced by the stepped source
    fixture = gb.supply_fixture(gb.fixture_text("0"), vcc_source(times))
    b = bits()
    pwl = "\n".join("+ %.5e %.4e" % p for p in stim.pwl_points(b, T_BURST))
    deck = DECK.format(header=header, cells=cells_text, channel=channel, fixture=fixture,
                       nbits=N_BITS, tburst=T_BURST * 1e6, iamb=stim.I_AMB, pwl=pwl, tstop=T_STOP)
    gb.run_ngspice(deck, work, "supply_step")
    score(os.path.join(work, "supply_step.txt"))


def score(path):
    """Print the figures of a run's record (t, vdiff, t, vcc)."""
    data = gb.read_wrdata(path, ncols=4)
    t, vdiff, vcc = data[:, 0], data[:, 1], data[:, 3]
    times = step_times()
    b = bits()
    if t[-1] < T_STOP * 0.999:
        raise gb.MeasureError("the transient stopped at %g s" % t[-1])
    v_hi, v_lo = check_supply(t, vcc, times)
    print("vcc %.4f V, %.4f V when stepped down" % (v_hi, v_lo))

    # eye centre and opening from the bits away from the edges; the errors
    # count every bit at that centre
    pct, errors, delay = gb.eye(t, vdiff, b, T_BURST, stim.T_BIT, centre=undisturbed(len(b), EDGES))
    wrong = wrong_bits(t, vdiff, b, T_BURST, stim.T_BIT, delay)
    if len(wrong) != errors:
        raise gb.MeasureError("%d wrong bits listed for %d errors" % (len(wrong), errors))
    gb.report("eye_pct", pct)
    print("errors = %d" % errors)
    gb.report("sample_delay_bits", delay)
    worst = {"down": 0.0, "up": 0.0}
    for n, ((k, phase), te) in enumerate(zip(EDGES, times)):
        way = "down" if n % 2 == 0 else "up"
        exc, low, high = excursion(t, vdiff, te)
        near = [w for w in wrong if k <= w < k + 52]
        print("edge %s at bit %d + %.3f (%.4f us): output %.1f to %.1f mV before, excursion %.1f mV, wrong bits %s"
              % (way, k, phase, te * 1e6, 1e3 * low, 1e3 * high, 1e3 * exc, near or "none"))
        worst[way] = max(worst[way], exc)
    far = [w for w in wrong if not any(k <= w < k + 52 for k, _ in EDGES)]
    if far:
        print("wrong bits over 1 us from an edge: %s" % far)
    gb.report("step_down_excursion_mv", 1e3 * worst["down"])
    gb.report("step_up_excursion_mv", 1e3 * worst["up"])


if __name__ == "__main__":
    gb.main_guard(main)
