# ---------------------------------------------------------------------------
# supply_step.py: bits wrong with 100 mV supply steps inside the ook burst
# ---------------------------------------------------------------------------
# The ook bench's PRBS15 light (benches/make_ook_stimulus.py: same bits from
# the same start, 0 / 20 uA over 100 uA of ambient), cut to its first
# N_BITS, with vcc stepping down 100 mV at one third of the burst and back
# up at two thirds (1 ns edges). EN is tied to vcc through the fixture's
# 1 kohm, as on a chip, so the channel starts enabled at its operating point
# with the ALC settled at the burst's mean, and the supply steps reach the
# bias's enable too.
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402
import make_ook_stimulus as stim  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# 1,200 bits hold the burst's run of 15 ones (bits 500-514) and of 14 zeros
# (bits 515-528) and the zero-heavy stretch after them; vcc is 100 mV low
# over all of them. 24 us of burst keeps the run near 2 minutes.
N_BITS = 1200
T_BURST = 2e-6        # burst start; the operating point is enabled and settled
STEP_DOWN_BIT = N_BITS // 3       # 400: vcc falls 100 mV in this bit
STEP_UP_BIT = 2 * N_BITS // 3     # 800: vcc rises back in this bit
STEP_PHASE = 0.5      # edges start half a bit after the light's edge
STEP_V = 0.1          # V
T_EDGE = 1e-9         # 0-100 % edge of the supply step
WINDOW = 1e-6         # excursion window before and after each step
T_STOP = T_BURST + (N_BITS + 3) * stim.T_BIT

# the fixture's supply, which this bench replaces by the stepped source
VCC_LINE = re.compile(r"^[ \t]*Vcc[ \t]+vcc[ \t]+0[ \t]+\{vdd\}[ \t]*$", re.I | re.M)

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


def step_times(t_burst=T_BURST, t_bit=stim.T_BIT):
    """Start of vcc's falling and rising edge."""
    return (t_burst + (STEP_DOWN_BIT + STEP_PHASE) * t_bit,
            t_burst + (STEP_UP_BIT + STEP_PHASE) * t_bit)


def vcc_source(t_down, t_up, dv=STEP_V, t_edge=T_EDGE):
    """The stepped supply: {vdd}, dv lower from t_down to t_up, 1 edge each."""
    if not (0 < t_edge and t_down + t_edge < t_up and dv > 0):
        raise gb.MeasureError("the supply steps at %g s and %g s are out of order" % (t_down, t_up))
    pts = [(0.0, "{vdd}"), (t_down, "{vdd}"), (t_down + t_edge, "{vdd-%g}" % dv),
           (t_up, "{vdd-%g}" % dv), (t_up + t_edge, "{vdd}")]
    return "Vcc     vcc    0      PWL(%s)" % " ".join("%.6g %s" % p for p in pts)


def step_fixture(text, source):
    """The fixture with its `Vcc vcc 0 {vdd}` line replaced by `source`.
    Raises MeasureError unless that line is there exactly once."""
    found = VCC_LINE.findall(text)
    if len(found) != 1:
        raise gb.MeasureError("the fixture holds the line 'Vcc vcc 0 {vdd}' %d times, not once" % len(found))
    return VCC_LINE.sub(lambda m: source, text)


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


def check_supply(t, vcc, t_down, t_up, dv=STEP_V):
    """vcc must be dv lower between the steps than before and after them
    (within 10 %): the deck really carries the steps."""
    v0 = gb.window_mean(t, vcc, t_down - 0.5e-6, t_down - 0.01e-6)
    v1 = gb.window_mean(t, vcc, t_up - 0.5e-6, t_up - 0.01e-6)
    v2 = gb.window_mean(t, vcc, t_up + 0.05e-6, t_up + 0.5e-6)
    if abs((v0 - v1) - dv) > 0.1 * dv or abs((v2 - v1) - dv) > 0.1 * dv:
        raise gb.MeasureError("vcc reads %.4f, %.4f, %.4f V around the steps, not %g V steps" % (v0, v1, v2, dv))
    return v0, v1


def main():
    work = gb.env("SIGNOFF_DIR")
    header = gb.env("SIGNOFF_HEADER")
    with open(gb.env("SIGNOFF_NETLIST")) as fh:
        cells_text = fh.read()
    with open(os.path.join(ROOT, "channel", "gerca.spice")) as fh:
        channel = fh.read()
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as fh:
        fixture = fh.read()
    t_down, t_up = step_times()
    fixture = step_fixture(fixture, vcc_source(t_down, t_up)).replace("{iamb}", "0")

    b = bits()
    pwl = "\n".join("+ %.5e %.4e" % p for p in stim.pwl_points(b, T_BURST))
    deck = DECK.format(header=header, cells=cells_text, channel=channel, fixture=fixture,
                       nbits=N_BITS, tburst=T_BURST * 1e6, iamb=stim.I_AMB, pwl=pwl, tstop=T_STOP)
    gb.run_ngspice(deck, work, "supply_step")
    data = gb.read_wrdata(os.path.join(work, "supply_step.txt"), ncols=4)
    t, vdiff, vcc = data[:, 0], data[:, 1], data[:, 3]
    if t[-1] < T_STOP * 0.999:
        raise gb.MeasureError("the transient stopped at %g s" % t[-1])
    v_hi, v_lo = check_supply(t, vcc, t_down, t_up)
    print("vcc %.4f V, %.4f V between the steps at %.3f us (bit %d) and %.3f us (bit %d)"
          % (v_hi, v_lo, t_down * 1e6, STEP_DOWN_BIT, t_up * 1e6, STEP_UP_BIT))

    pct, errors, delay = gb.eye(t, vdiff, b, T_BURST, stim.T_BIT)
    wrong = wrong_bits(t, vdiff, b, T_BURST, stim.T_BIT, delay)
    if len(wrong) != errors:
        raise gb.MeasureError("%d wrong bits listed for %d errors" % (len(wrong), errors))
    if wrong:
        print("wrong bits: %s" % " ".join(str(k) for k in wrong))
    gb.report("eye_pct", pct)
    print("errors = %d" % errors)
    gb.report("sample_delay_bits", delay)
    for name, t_step in (("step_down", t_down), ("step_up", t_up)):
        exc, low, high = excursion(t, vdiff, t_step)
        print("%s: output within %.1f to %.1f mV over the 1 us before" % (name, 1e3 * low, 1e3 * high))
        gb.report("%s_excursion_mv" % name, 1e3 * exc)


if __name__ == "__main__":
    gb.main_guard(main)
