# ---------------------------------------------------------------------------
# gerca_bench.py: measurements of the benches and the command runner
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np


# Raise MeasureError on missing, garbled or eventless input: a figure that
# cannot be measured is never reported as a pass, a zero or a default.
class MeasureError(RuntimeError):
    """A figure could not be measured from the data given."""


# ---------------------------------------------------------------------------
# Reading simulator output
# ---------------------------------------------------------------------------
def read_wrdata(path, ncols=None):
    """Read an ngspice `wrdata` file into a 2-D float array.

    ngspice writes the scale before every vector (complex vectors as a
    real, imaginary pair). A missing, empty or unparsable file, or one whose
    rows differ in length, raises MeasureError.
    """
    if not os.path.isfile(path):
        raise MeasureError("no data file %s" % path)
    rows = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if not line.strip():
                continue
            try:
                rows.append([float(x) for x in line.split()])
            except ValueError:
                raise MeasureError("%s line %d is not numbers: %r" % (path, n, line[:80]))
    if not rows:
        raise MeasureError("data file %s is empty" % path)
    width = len(rows[0])
    if any(len(r) != width for r in rows):
        raise MeasureError("rows of %s differ in length" % path)
    if ncols is not None and width != ncols:
        raise MeasureError("%s has %d columns, expected %d" % (path, width, ncols))
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError("%s holds NaN or infinite values" % path)
    return data


def complex_columns(data, first):
    """The complex vector whose real part is column `first` of a wrdata array."""
    return data[:, first] + 1j * data[:, first + 1]


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------
def _crossing(x0, x1, y0, y1, level):
    """Log-frequency interpolation of where y crosses level between two points."""
    frac = (y0 - level) / (y0 - y1)
    return x0 * (x1 / x0) ** frac, frac


def transimpedance(freq, z, f_mid=1e6):
    """Midband transimpedance, -3 dB bandwidth and peaking of a response.

    freq: increasing frequencies (Hz); z: complex transimpedance (ohm).
    Returns (zt_dbohm at f_mid, bw_hz, peaking_db). The bandwidth is the last
    frequency above f_mid where |z| falls through zt - 3 dB; the peaking is the
    largest rise of |z| above its f_mid value anywhere in the sweep (zero when
    the response never rises above it).
    """
    freq = np.asarray(freq, float)
    z = np.asarray(z)
    if freq.size < 3 or freq.size != z.size:
        raise MeasureError("response has %d frequencies and %d values" % (freq.size, z.size))
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not increasing")
    if not (freq[0] <= f_mid <= freq[-1]):
        raise MeasureError("midband %g Hz is outside the sweep %g-%g Hz" % (f_mid, freq[0], freq[-1]))
    mag = np.abs(z)
    if np.any(mag <= 0):
        raise MeasureError("response has zero magnitude")
    zdb = 20 * np.log10(mag)
    zmid = float(np.interp(math.log10(f_mid), np.log10(freq), zdb))
    level = zmid - 3.0
    above = np.nonzero(freq >= f_mid)[0]
    bw = None
    for i in above[:-1]:
        if zdb[i] >= level > zdb[i + 1]:
            bw, _ = _crossing(freq[i], freq[i + 1], zdb[i], zdb[i + 1], level)
    if bw is None:
        raise MeasureError("the response does not fall 3 dB below its midband value within the sweep")
    peaking = max(0.0, float(zdb.max() - zmid))
    return zmid, bw, peaking


def log_interp(freq, values, f, what="response"):
    """A positive quantity at frequency f, interpolated linearly in log
    frequency and log value between the points of a sweep."""
    freq = np.asarray(freq, float)
    values = np.asarray(values, float)
    if freq.size < 2 or freq.size != values.size:
        raise MeasureError("%s has %d frequencies and %d values" % (what, freq.size, values.size))
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies of the %s are not increasing" % what)
    if not (freq[0] <= f <= freq[-1]):
        raise MeasureError("%g Hz is outside the %s's sweep %g-%g Hz" % (f, what, freq[0], freq[-1]))
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("the %s holds zero, negative or undefined values" % what)
    return float(10 ** np.interp(math.log10(f), np.log10(freq), np.log10(values)))


def supply_gain_db(freq, vdiff, vsup, f):
    """Differential output per volt of supply at f, in dB:
    20 log10(|vdiff| / |vsup|), both complex ac responses of one sweep. A
    supply with no ac on it (|vsup| zero) raises MeasureError."""
    vsup = np.abs(np.asarray(vsup))
    vdiff = np.abs(np.asarray(vdiff))
    if vsup.size != vdiff.size:
        raise MeasureError("output and supply records differ in length")
    if np.any(vsup <= 0):
        raise MeasureError("the supply carries no ac: nothing to reject")
    if np.any(vdiff <= 0):
        raise MeasureError("the differential output is exactly zero: the deck does not see the supply")
    return 20 * math.log10(log_interp(freq, vdiff / vsup, f, "supply response"))


def noise_density(freq, density, f):
    """Input-referred noise density (the unit of `density`) at f."""
    return log_interp(freq, density, f, "noise density")


def integrated_noise(freq, density, f1, f2):
    """rms of a noise density from f1 to f2. The power density is taken as
    a power of frequency between neighbouring points (as ngspice's .noise
    integrates it) and integrated exactly over each; the density at f1 and
    f2 comes from log interpolation, and both must lie inside the sweep."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if not (0 < f1 < f2):
        raise MeasureError("the band %g-%g Hz is empty" % (f1, f2))
    d1 = noise_density(freq, density, f1)
    d2 = noise_density(freq, density, f2)
    inside = (freq > f1) & (freq < f2)
    f = np.concatenate(([f1], freq[inside], [f2]))
    p = np.concatenate(([d1], density[inside], [d2])) ** 2
    total = 0.0
    for fa, fb, pa, pb in zip(f[:-1], f[1:], p[:-1], p[1:]):
        k = math.log(pb / pa) / math.log(fb / fa)
        if abs(k + 1) < 1e-9:
            total += pa * fa * math.log(fb / fa)
        else:
            total += pa * fa / (k + 1) * ((fb / fa) ** (k + 1) - 1)
    return float(math.sqrt(total))


def tian_loop_gain(tv, ti):
    """Loop gain from Tian's double injection (Middlebrook's combination).

    tv: voltage-injection ratio -v(return side)/v(loop-input side);
    ti: current-injection ratio i(into return side)/i(into loop-input side).
    Returns T with closed-loop characteristic 1 + T.
    """
    tv = np.asarray(tv)
    ti = np.asarray(ti)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margins(freq, loop):
    """Phase margin at every falling 0 dB crossing of a loop gain T.

    loop: complex return ratio T (negative feedback when T is positive at
    low frequency). The phase is unwrapped from the lowest frequency, taken
    near 0 deg there, and the margin is 180 deg plus the phase at a crossing.
    Returns a list of (frequency, margin_deg); an empty list means the loop
    gain never falls through 0 dB in the sweep, which the caller must treat
    as a failure.
    """
    freq = np.asarray(freq, float)
    loop = np.asarray(loop)
    if freq.size < 3 or freq.size != loop.size:
        raise MeasureError("loop gain has %d frequencies and %d values" % (freq.size, loop.size))
    mag = 20 * np.log10(np.maximum(np.abs(loop), 1e-300))
    ph = np.degrees(np.unwrap(np.angle(loop)))
    ph -= 360.0 * round(ph[0] / 360.0)
    if mag[0] > 0 and abs(ph[0]) > 90:
        raise MeasureError("the loop gain is %.0f deg at the lowest frequency: positive feedback, or the wrong sign" % ph[0])
    out = []
    for i in range(freq.size - 1):
        if mag[i] >= 0.0 > mag[i + 1]:
            fc, frac = _crossing(freq[i], freq[i + 1], mag[i], mag[i + 1], 0.0)
            out.append((fc, 180.0 + ph[i] + frac * (ph[i + 1] - ph[i])))
    return out


def worst_margin(margins):
    """The smallest phase margin of a list of (frequency, margin) pairs."""
    if not margins:
        raise MeasureError("no falling 0 dB crossing: the loop's margin is undefined")
    return min(margins, key=lambda fm: fm[1])


# ---------------------------------------------------------------------------
# Transients
# ---------------------------------------------------------------------------
def value_at(t, v, when):
    """Linear interpolation of a waveform at one time inside it."""
    t = np.asarray(t, float)
    if not (t[0] <= when <= t[-1]):
        raise MeasureError("time %g s is outside the record %g-%g s" % (when, t[0], t[-1]))
    return float(np.interp(when, t, v))


def window_mean(t, v, start, stop):
    """Time average of a waveform over [start, stop]."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("window %g-%g s is outside the record %g-%g s" % (start, stop, t[0], t[-1]))
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))


def settling_error(t, v, t_check, final_start, final_stop):
    """|v(t_check) - settled value|, the settled value being the mean over
    the final window."""
    if not final_start > t_check:
        raise MeasureError("the settled window must lie after the checked time")
    return abs(value_at(t, v, t_check) - window_mean(t, v, final_start, final_stop))


def recovery_time(t, v, t_start, t_end, settled, band, hold):
    """Time from the end of an overload until v is back, and stays, within
    band of its settled value.

    t_start, t_end: the overload's start and end; settled: the value before
    it. Returns the time after t_end at which |v - settled| last falls
    through band (zero if it is within band from t_end on). Raises
    MeasureError when v never leaves the band during the overload (no
    overload reached the output), or when it is not back at least `hold`
    before the end of the record.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 3 or t.size != v.size or np.any(np.diff(t) < 0):
        raise MeasureError("the record has %d times and %d values, or times going back" % (t.size, v.size))
    if not (band > 0 and hold >= 0):
        raise MeasureError("band must be positive and hold not negative")
    if not (t[0] <= t_start < t_end < t[-1]):
        raise MeasureError("overload %g-%g s is outside the record %g-%g s" % (t_start, t_end, t[0], t[-1]))
    dev = np.abs(v - settled)
    during = (t >= t_start) & (t <= t_end)
    if not np.any(dev[during] > band):
        raise MeasureError("the output stays within %g of its settled value during the overload" % band)
    after = np.nonzero(t >= t_end)[0]
    outside = after[dev[after] > band]
    if outside.size == 0:
        back = t_end
    else:
        i = int(outside[-1])
        if i == t.size - 1:
            raise MeasureError("the output is not back within %g of its settled value by the end of the record" % band)
        # dev falls through band between samples i and i + 1
        frac = (dev[i] - band) / (dev[i] - dev[i + 1])
        back = t[i] + frac * (t[i + 1] - t[i])
    if t[-1] - back < hold:
        raise MeasureError("the output is back only %g s before the end of the record (at least %g s needed)"
                           % (t[-1] - back, hold))
    return float(back - t_end)


def prbs7(nbits, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, starting from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise MeasureError("PRBS7 seed must be 1-127")
    state = seed
    bits = []
    for _ in range(nbits):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


PRBS15_PERIOD = 2 ** 15 - 1


def prbs15(nbits, start=0):
    """PRBS15 (x^15 + x^14 + 1) bits start .. start + nbits - 1 of the
    sequence from the all-ones seed, taken cyclically over its period of
    32767 bits. From that seed the run of 15 ones is the period's last 14
    bits and its bit 0, and the run of 14 zeros is bits 1 to 14."""
    if nbits < 1 or not 0 <= start < PRBS15_PERIOD:
        raise MeasureError("PRBS15 needs nbits >= 1 and start in 0..%d" % (PRBS15_PERIOD - 1))
    state = 0x7FFF
    period = []
    for _ in range(PRBS15_PERIOD):
        new = ((state >> 14) ^ (state >> 13)) & 1
        period.append(state & 1)
        state = ((state << 1) | new) & 0x7FFF
    if state != 0x7FFF:
        raise MeasureError("PRBS15 register did not return to its seed")
    return [period[(start + k) % PRBS15_PERIOD] for k in range(nbits)]


def longest_runs(bits):
    """(longest run of ones, longest run of zeros) of a bit list."""
    best = {0: 0, 1: 0}
    run, last = 0, None
    if not bits or any(b not in (0, 1) for b in bits):
        raise MeasureError("longest_runs needs a non-empty list of 0 and 1")
    for b in bits:
        run = run + 1 if b == last else 1
        last = b
        best[b] = max(best[b], run)
    return best[1], best[0]


def eye(t, v, bits, t_first, t_bit, phases=40, max_delay_bits=2, centre=None):
    """Vertical eye opening and errors of an on-off-keyed record.

    t, v: the differential output; bits: the transmitted bits, bit k driven
    from t_first + k t_bit. The channel's delay is unknown: every sampling
    instant t_first + (k + d) t_bit, for d from 0 to max_delay_bits in
    1/phases steps, is tried, and the eye centre is the d with the widest
    opening (lowest one minus highest zero). Returns (eye_pct, errors, d):
    the opening as a share of the settled swing (the largest mean one minus
    mean zero over the instants tried) in percent, and the bits on the wrong
    side of zero at the eye centre. A closed eye gives a negative share.
    centre: a mask of the bits that set the eye centre, the opening and the
    swing (all bits when None), so that a disturbance on a few bits cannot
    move the sampling instant; the errors always count every bit.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    bits = np.asarray(bits, int)
    if centre is None:
        centre = np.ones(bits.size, bool)
    centre = np.asarray(centre, bool)
    if centre.shape != bits.shape:
        raise MeasureError("the centre mask has %d entries for %d bits" % (centre.size, bits.size))
    for b in (bits, bits[centre]):
        if b.size < 16 or not (np.any(b == 1) and np.any(b == 0)):
            raise MeasureError("need at least 16 bits with both ones and zeros (in the centre mask too)")
    last = t_first + (bits.size + max_delay_bits) * t_bit
    if t[0] > t_first or t[-1] < last:
        raise MeasureError("record %g-%g s does not cover the burst to %g s" % (t[0], t[-1], last))
    best = None
    swing = None
    for step in range(int(max_delay_bits * phases) + 1):
        d = step / phases
        s = np.interp(t_first + (np.arange(bits.size) + d) * t_bit, t, v)
        ones, zeros = s[centre & (bits == 1)], s[centre & (bits == 0)]
        opening = ones.min() - zeros.max()
        diff = ones.mean() - zeros.mean()
        swing = diff if swing is None else max(swing, diff)
        if best is None or opening > best[0]:
            errors = int(np.sum(s[bits == 1] <= 0) + np.sum(s[bits == 0] >= 0))
            best = (opening, errors, d)
    opening, errors, d = best
    if swing <= 0:
        raise MeasureError("mean one is never above mean zero: no eye (swing %g V)" % swing)
    return 100.0 * opening / swing, errors, d


def vce_extremes(names, vc, ve):
    """Largest and smallest collector-emitter voltage over devices and time.

    names: device names; vc, ve: arrays (devices x samples). Returns
    (vmax, name_of_max, vmin, name_of_min).
    """
    vc = np.atleast_2d(np.asarray(vc, float))
    ve = np.atleast_2d(np.asarray(ve, float))
    if vc.shape != ve.shape or vc.shape[0] != len(names) or vc.size == 0:
        raise MeasureError("collector and emitter records do not match the %d devices" % len(names))
    vce = vc - ve
    peak = vce.max(axis=1)
    low = vce.min(axis=1)
    imax = int(np.argmax(peak))
    imin = int(np.argmin(low))
    return float(peak[imax]), names[imax], float(low[imin]), names[imin]


# An HBT conducts when its base-emitter voltage is at least this: npn13G2
# carries about 80 nA at 0.5 V at 85 C (0.72 V at 80 uA, about 70 mV a
# decade) and far less when colder, while every HBT that carries the
# channel's currents sits at 0.65 V or more.
VBE_ON = 0.5


def vce_min_conducting(names, vc, vb, ve, vbe_on=VBE_ON):
    """Least collector-emitter voltage over the samples at which a device
    conducts (vbe >= vbe_on), over devices and time.

    names: device names; vc, vb, ve: arrays (devices x samples). An HBT that
    is off (a clamp diode while enabled) says nothing about saturation and
    is left out. Returns (vmin, name_of_min). Raises MeasureError when the
    records do not match or when no device conducts at any sample.
    """
    vc = np.atleast_2d(np.asarray(vc, float))
    vb = np.atleast_2d(np.asarray(vb, float))
    ve = np.atleast_2d(np.asarray(ve, float))
    if not (vc.shape == vb.shape == ve.shape) or vc.shape[0] != len(names) or vc.size == 0:
        raise MeasureError("collector, base and emitter records do not match the %d devices" % len(names))
    if not (np.all(np.isfinite(vc)) and np.all(np.isfinite(vb)) and np.all(np.isfinite(ve))):
        raise MeasureError("the HBT records hold NaN or infinite values")
    on = (vb - ve) >= vbe_on
    if not on.any():
        raise MeasureError("no HBT conducts (Vbe >= %g V) in the window" % vbe_on)
    vce = np.where(on, vc - ve, np.inf)
    low = vce.min(axis=1)
    i = int(np.argmin(low))
    return float(low[i]), names[i]


# ---------------------------------------------------------------------------
# Netlists, for the command benches
# ---------------------------------------------------------------------------

SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I)


def read_subckts(text):
    """Map each .subckt name (lower case) to (ports, body lines)."""
    cells = {}
    name = None
    for raw in text.splitlines():
        line = raw.strip()
        m = SUBCKT_RE.match(line)
        if m:
            name = m.group(1).lower()
            cells[name] = (m.group(2).split(), [])
            continue
        if name and line.lower().startswith(".ends"):
            name = None
            continue
        if name is not None:
            cells[name][1].append(raw)
    return cells


def joined_lines(body):
    """Non-comment lines of a subcircuit body, '+' continuations joined."""
    joined = []
    for raw in body:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def instances(body):
    """(name, nodes, subcircuit) of every X line of a subcircuit body,
    continuation lines joined; parameters (a=b) are left out."""
    out = []
    for line in joined_lines(body):
        if not line[0] in "xX":
            continue
        words = [w for w in line.split() if "=" not in w]
        out.append((words[0], words[1:-1], words[-1]))
    return out


def hbt_nodes(cells, top, prefix, top_nodes, model="npn13g2", base=False):
    """Every HBT below `top`: (path, collector node, emitter node), or
    (path, collector node, base node, emitter node) with base=True.

    Walks the hierarchy from cell `top`, instantiated as `prefix` (e.g.
    'xdut') on the nets `top_nodes` (in port order), mapping each cell's
    ports to the nets of its parent.
    """
    found = []

    def walk(cell, path, portmap):
        if cell not in cells:
            raise MeasureError("cell %s is not in the netlist" % cell)
        ports, body = cells[cell]

        def net(n):
            return portmap.get(n, "%s.%s" % (path, n))

        for name, nodes, sub in instances(body):
            sub = sub.lower()
            if sub == model:
                if len(nodes) < 3:
                    raise MeasureError("HBT %s.%s has %d nodes" % (path, name, len(nodes)))
                if base:
                    found.append(("%s.%s" % (path, name), net(nodes[0]), net(nodes[1]), net(nodes[2])))
                else:
                    found.append(("%s.%s" % (path, name), net(nodes[0]), net(nodes[2])))
            elif sub in cells:
                sports = cells[sub][0]
                if len(sports) != len(nodes):
                    raise MeasureError("%s.%s has %d nodes for the %d ports of %s" % (path, name, len(nodes), len(sports), sub))
                walk(sub, "%s.%s" % (path, name), {p: net(n) for p, n in zip(sports, nodes)})

    if top.lower() not in cells:
        raise MeasureError("cell %s is not in the netlist" % top)
    tports = cells[top.lower()][0]
    if len(tports) != len(top_nodes):
        raise MeasureError("%s has %d ports, the instance %d nodes" % (top, len(tports), len(top_nodes)))
    walk(top.lower(), prefix, dict(zip(tports, top_nodes)))
    return found


# ---------------------------------------------------------------------------
# Running ngspice from a command bench
# ---------------------------------------------------------------------------
def env(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise MeasureError("environment variable %s is not set: run this bench through signoff" % name)
    return value


# ---------------------------------------------------------------------------
# The channel and its fixture, for the command benches
# ---------------------------------------------------------------------------
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GROUND = ("0", "gnd")

# fixture.spice's sections that a ramp bench replaces by fixture_ramp.spice's
SECTION_RE = re.compile(r"^\*\s*---\s*(begin|end)\s+(\S+)\s*$", re.I)


def read_text(path):
    """A file's text; a missing file raises MeasureError."""
    if not os.path.isfile(path):
        raise MeasureError("no file %s" % path)
    with open(path) as fh:
        return fh.read()


def signoff_inputs():
    """(run folder, simulator header, the cells' netlist text) from
    signoff's environment."""
    return env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), read_text(env("SIGNOFF_NETLIST"))


def channel_text():
    """The channel netlist, channel/gerca.spice."""
    return read_text(os.path.join(ROOT, "channel", "gerca.spice"))


def sections(text):
    """Map each section name of a fixture text (lines between
    '* --- begin NAME' and '* --- end NAME') to (first line, end line) indices.
    A section opened twice, left open, nested, or an end without its begin
    raises MeasureError."""
    found = {}
    open_name = None
    for i, line in enumerate(text.splitlines()):
        m = SECTION_RE.match(line.strip())
        if not m:
            continue
        what, name = m.group(1).lower(), m.group(2)
        if what == "begin":
            if open_name is not None or name in found:
                raise MeasureError("fixture section %s opens inside another or twice" % name)
            open_name, found[name] = name, (i, None)
        else:
            if open_name != name:
                raise MeasureError("fixture section %s ends without its begin" % name)
            found[name] = (found[name][0], i)
            open_name = None
    if open_name is not None:
        raise MeasureError("fixture section %s is never ended" % open_name)
    return found


def swap_sections(base, parts):
    """`base` with each section replaced by the section of the same name in
    `parts` (markers included). Both must hold the same sections, each once;
    the lines outside them come from `base` unchanged."""
    bsec, psec = sections(base), sections(parts)
    if not bsec or set(bsec) != set(psec):
        raise MeasureError("the fixture's sections %s and the replacement's %s differ"
                           % (sorted(bsec), sorted(psec)))
    blines, plines = base.splitlines(), parts.splitlines()
    out, i = [], 0
    for name, (a, b) in sorted(bsec.items(), key=lambda kv: kv[1][0]):
        pa, pb = psec[name]
        out += blines[i:a] + plines[pa:pb + 1]
        i = b + 1
    out += blines[i:]
    return "\n".join(out) + ("\n" if base.endswith("\n") else "")


FIXTURES = ("settled", "ramp")


def fixture_text(iamb, kind="settled"):
    """The bench fixture with the ambient `iamb` in place of {iamb} (a
    number, written as repr(float), or a string, written as it is).

    kind 'settled': benches/fixture.spice, the chip's sources ideal (the
    decks that include it read the same file). kind 'ramp': its sections
    (reference, load) replaced by benches/fixture_ramp.spice's, whose
    sources follow vcc, for the supply ramp and slew benches."""
    if kind not in FIXTURES:
        raise MeasureError("unknown fixture %r (one of %s)" % (kind, ", ".join(FIXTURES)))
    text = read_text(os.path.join(ROOT, "benches", "fixture.spice"))
    if kind == "ramp":
        text = swap_sections(text, read_text(os.path.join(ROOT, "benches", "fixture_ramp.spice")))
    if "{iamb}" not in text:
        raise MeasureError("the fixture has no {iamb} to set")
    return text.replace("{iamb}", iamb if isinstance(iamb, str) else repr(float(iamb)))


def replace_line(text, rx, new, what):
    """`text` with the one line that matches `rx` (a compiled regular
    expression for a whole line, multi-line) replaced by `new`. Raises
    MeasureError unless exactly one line matches."""
    found = rx.findall(text)
    if len(found) != 1:
        raise MeasureError("the fixture holds %s %d times, not once" % (what, len(found)))
    return rx.sub(lambda m: new, text)


# the fixture's supply, `Vcc vcc 0 {vdd}`, which the supply benches replace
VCC_LINE = re.compile(r"^[ \t]*Vcc[ \t]+vcc[ \t]+0[ \t]+\{vdd\}[ \t]*$", re.I | re.M)


def supply_fixture(text, source):
    """The fixture with its `Vcc vcc 0 {vdd}` line replaced by `source`.
    Raises MeasureError unless that line is there exactly once."""
    return replace_line(text, VCC_LINE, source, "the line 'Vcc vcc 0 {vdd}'")


def dut_hbts(cells_text, channel, fixture, base=False, least=10):
    """Every HBT of the IP, as hbt_nodes gives them, on the nets of the
    fixture's one Xdut line. Fewer than `least` HBTs, or no single Xdut
    line, raises MeasureError."""
    cells = read_subckts(cells_text + "\n" + channel)
    dut = [l.split() for l in fixture.splitlines() if l.lower().startswith("xdut ")]
    if len(dut) != 1:
        raise MeasureError("the fixture has no single Xdut line")
    hbts = hbt_nodes(cells, "gerca", "xdut", dut[0][1:-1], base=base)
    if len(hbts) < least:
        raise MeasureError("found only %d HBTs in the channel" % len(hbts))
    return hbts


def saved_nodes(devices, extra=()):
    """Sorted nodes of the devices' terminals (every entry after the name)
    and of `extra`, ground left out."""
    return sorted(({n for d in devices for n in d[1:]} | set(extra)) - set(GROUND))


def save_list(nodes):
    """The nodes as ngspice vectors: 'v(a) v(b) ...'."""
    return " ".join("v(%s)" % n for n in nodes)


def read_waves(path, names):
    """A transient's wrdata file of one real vector per name, in order.

    Returns (t, waves): waves maps each name, and ground ('0', 'gnd'), to its
    samples. Every vector's time column must be the first's; a wrong column
    count or a garbled file raises MeasureError."""
    names = list(names)
    if not names or len(set(names)) != len(names) or set(names) & set(GROUND):
        raise MeasureError("the vectors to read must be named, once each, and not ground")
    data = read_wrdata(path, ncols=2 * len(names))
    t = data[:, 0]
    if any(not np.array_equal(data[:, 2 * k], t) for k in range(1, len(names))):
        raise MeasureError("the vectors of %s have different time columns" % path)
    waves = {n: data[:, 2 * k + 1] for k, n in enumerate(names)}
    zero = np.zeros_like(t)
    waves.update({g: zero for g in GROUND})
    return t, waves


def terminal_records(devices, waves):
    """(names, one array (devices x samples) per terminal) of devices given
    as (name, node, node, ...), from a map of node to samples."""
    if not devices or len({len(d) for d in devices}) != 1 or len(devices[0]) < 3:
        raise MeasureError("the devices must share one form of a name and two or more nodes")
    missing = sorted({n for d in devices for n in d[1:] if n not in waves})
    if missing:
        raise MeasureError("no record of node(s) %s" % ", ".join(missing[:5]))
    names = [d[0] for d in devices]
    return (names,) + tuple(np.array([waves[d[i]] for d in devices]) for i in range(1, len(devices[0])))


def peak_vce(names, vc, ve, t):
    """Largest collector-emitter voltage over devices and time:
    (vmax, device, time of it)."""
    t = np.asarray(t, float)
    vmax, dmax, _, _ = vce_extremes(names, vc, ve)
    if np.shape(vc)[-1] != t.size:
        raise MeasureError("the records hold %d samples for %d times" % (np.shape(vc)[-1], t.size))
    k = int(np.argmax((np.atleast_2d(vc) - np.atleast_2d(ve))[names.index(dmax)]))
    return vmax, dmax, float(t[k])


def run_ngspice(deck_text, workdir, name):
    """Write deck NAME.sp in workdir and run ngspice on it, single-threaded.

    The kit's start-up file is copied beside the deck. A non-zero exit or an
    'Error' line in the log raises MeasureError. Returns the log text.
    """
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(init):
        raise MeasureError("the kit's ngspice start-up file %s is missing" % init)
    shutil.copy(init, os.path.join(workdir, ".spiceinit"))
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as fh:
        fh.write(deck_text)
    environ = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
    proc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, env=environ,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1700)
    log = proc.stdout
    with open(os.path.join(workdir, name + ".log"), "w") as fh:
        fh.write(log)
    bad = [l for l in log.splitlines() if re.match(r"^\s*Error", l) or "simulation(s) aborted" in l]
    if proc.returncode != 0 or bad:
        raise MeasureError("ngspice failed on %s (exit %d): %s" % (deck, proc.returncode, "; ".join(bad[:3])))
    return log


STALL = "timestep too small"


def run_tran(deck_text, workdir, name, steps):
    """Run a transient deck whose `tran` line carries {step} for its step
    limit, with each limit of `steps` in turn while ngspice stops on a
    collapsed timestep; any other failure, or a stall at the last limit,
    raises MeasureError. The VBIC HBTs with self-heating stall at zero
    current (kit notes), at some step limits and not at others; a stalled
    attempt's log is kept as NAME.stall_STEP.log. Returns (log, limit).
    """
    if "{step}" not in deck_text:
        raise MeasureError("deck %s has no {step} in its tran line" % name)
    if not steps:
        raise MeasureError("no step limit given for deck %s" % name)
    for k, step in enumerate(steps):
        try:
            return run_ngspice(deck_text.replace("{step}", step), workdir, name), step
        except MeasureError:
            log_path = os.path.join(workdir, name + ".log")
            log = open(log_path).read() if os.path.isfile(log_path) else ""
            if STALL not in log.lower() or k == len(steps) - 1:
                raise
            os.replace(log_path, os.path.join(workdir, "%s.stall_%s.log" % (name, step)))
            print("%s: timestep stall with steps of at most %s; run again at %s" % (name, step, steps[k + 1]))
    raise MeasureError("unreachable")


OP_DECK = """* operating point, for the nodesets of a deck with injection sources
.include {header}
{cells}
{channel}
{fixture}
{stimulus}
.option method=gear reltol=1e-4
.control
set num_threads=1
op
print all
.endc
.end
"""

NODE_LINE = re.compile(r"^\s*([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$")


def nodesets(log_text, max_depth=2):
    """.nodeset lines from the `print all` of an operating point.

    Keeps node voltages of the top level, the channel and its leaf cells
    (at most max_depth dots in the name); leaves out branch currents and the
    kit devices' internal nodes. Fails if no node is found.
    """
    out = []
    for line in log_text.splitlines():
        m = NODE_LINE.match(line)
        if not m:
            continue
        name = m.group(1)
        if name.count(".") > max_depth or name.lower() in ("doing",):
            continue
        out.append(".nodeset v(%s)=%s" % (name, m.group(2)))
    if len(out) < 5:
        raise MeasureError("the operating point printed %d node voltages" % len(out))
    return "\n".join(out) + "\n"


def op_nodesets(header, cells, channel, fixture, stimulus, workdir):
    """Solve the intact channel's operating point and return it as .nodeset
    lines, so that a deck whose loop carries 0 V injection sources (which
    upset ngspice's operating-point search) starts from the same state."""
    log = run_ngspice(OP_DECK.format(header=header, cells=cells, channel=channel,
                                     fixture=fixture, stimulus=stimulus), workdir, "op_nodesets")
    return nodesets(log)


def tian_control(sweep, points, wrfile):
    """The .control lines of Tian's double injection at one or more points,
    one injection per ac analysis, each point's voltage then its current.

    sweep: the ac sweep ('dec 40 100 200meg'); points: (suffix, return
    node, injected node, injection source) for each point, whose sources
    carry ac {vac<suffix>} and {iac<suffix>}; wrfile: the wrdata file, which
    gets tv<suffix> and ti<suffix> of every point in order (the ratios of
    tian_loop_gain). Starts with the operating point, ends with wrdata."""
    if not points or len({p[0] for p in points}) != len(points):
        raise MeasureError("the injection points need distinct suffixes")
    lines = ["op"]
    steps = []
    for suffix, ret, inj, source in points:
        steps.append(("vac" + suffix, "tv" + suffix, "-v(%s)/v(%s)" % (ret, inj)))
        steps.append(("iac" + suffix, "ti" + suffix, "(1+i(%s))/(-1*i(%s))" % (source, source)))
    for n, (param, vector, expr) in enumerate(steps):
        if n:
            lines.append("alterparam %s=0" % steps[n - 1][0])
        lines += ["alterparam %s=1" % param, "reset", "ac " + sweep, "let %s = %s" % (vector, expr)]
    # an analysis's vectors are read back through its plot, acN, after the next
    kept = ["%s2" % vector for _, vector, _ in steps[:-1]]
    lines += ["let %s = ac%d.%s" % (k, n + 1, vector) for n, (k, (_, vector, _)) in enumerate(zip(kept, steps))]
    lines.append("wrdata %s %s" % (wrfile, " ".join(kept + [steps[-1][1]])))
    return "\n".join(lines) + "\n"


def report(name, value):
    """Print a figure the way signoff reads it."""
    if value is None or not math.isfinite(value):
        raise MeasureError("figure %s has no finite value" % name)
    print("%s = %.6g" % (name, value))


def main_guard(fn):
    """Run a command bench's main; any MeasureError exits non-zero."""
    try:
        fn()
    except MeasureError as err:
        print("measurement failed: %s" % err, file=sys.stderr)
        sys.exit(1)
