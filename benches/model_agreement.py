# ---------------------------------------------------------------------------
# model_agreement.py: model's bandwidth against the transistors'
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
# Run the model binary that make built and never build it here: benches
# share no results, so every figure is made in this run.
BINARY = os.path.join(ROOT, "build", "model", "obj", "tb_gerca")

# The transistors' side is bench ac's own deck, with its includes inlined
# and the post-amplifier's input (outm - outd) written beside zt.
AC_WRDATA = "wrdata ac_zt.txt zt"
AC_ZM = "let zm = v(xdut.outm)-v(xdut.outd)\nwrdata ac_zt.txt zt zm"

# Plusargs that the equations and the ALC loop fill.
PLUSARGS = ("fn_hz", "q", "zt_ohm", "fp1_hz", "fhp_hz")
F_POLE = 1e9

# The model's burst sits over 100 uA of ambient (tb_gerca.sv I_AMB): the
# ALC loop is measured there. Its loop gain is an integrator's, K/s, so the
# light it leaves uncancelled is s/(s + K): a high-pass whose corner is the
# loop's unity frequency.
ALC_IAMB = 100e-6


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def bw_error_pct(model_mhz, transistor_mhz):
    """|model - transistors| / transistors, in %."""
    if not transistor_mhz > 0 or not model_mhz > 0:
        raise gb.MeasureError("bandwidths must be positive: model %r, transistors %r"
                              % (model_mhz, transistor_mhz))
    return 100.0 * abs(model_mhz - transistor_mhz) / transistor_mhz


def parse_model_log(text):
    """model_bw_mhz from the Verilator bench's output: exactly one line."""
    hits = re.findall(r"^model_bw_mhz=(\S+)\s*$", text, re.M)
    if len(hits) != 1:
        raise gb.MeasureError("the model printed %d values of model_bw_mhz" % len(hits))
    try:
        value = float(hits[0])
    except ValueError:
        raise gb.MeasureError("model_bw_mhz is not a number: %r" % hits[0])
    if not value > 0:
        raise gb.MeasureError("model_bw_mhz is not positive: %r" % hits[0])
    return value


def alc_corner_hz(margins):
    """The ALC high-pass corner: the lowest 0 dB crossing of the loop."""
    if not margins:
        raise gb.MeasureError("the ALC loop gain has no 0 dB crossing")
    fc = min(f for f, _ in margins)
    if not fc > 0:
        raise gb.MeasureError("the ALC loop's crossing is not positive: %r" % fc)
    return fc


def plusargs(params):
    """The model's plusargs from the filled equations; every one is needed."""
    out = []
    for name in PLUSARGS:
        if name not in params:
            raise gb.MeasureError("the equations gave no %s" % name)
        value = float(params[name])
        if not value > 0:
            raise gb.MeasureError("%s must be positive, not %r" % (name, value))
        out.append("+%s=%.9g" % (name, value))
    return out


def postamp_from_ac(freq, zt, zm, f_mid=1e6, f_pole=F_POLE):
    """(gain, pole_hz) of the post-amplifier from the channel's ac: the
    ratio (outp - outn) / (outm - outd), its real part at f_mid and a single
    real pole from its phase at f_pole."""
    import numpy as np
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or not (freq[0] <= f_mid < f_pole <= freq[-1]):
        raise gb.MeasureError("the ac sweep does not span %g to %g Hz" % (f_mid, f_pole))
    ratio = np.asarray(zt, dtype=complex) / np.asarray(zm, dtype=complex)
    if not np.all(np.isfinite(ratio)):
        raise gb.MeasureError("the post-amplifier's ratio is not finite")
    gain = float(np.interp(f_mid, freq, ratio.real))
    phase = float(np.interp(f_pole, freq, np.unwrap(np.angle(ratio))))
    if not gain > 0:
        raise gb.MeasureError("the post-amplifier's gain is not positive: %g" % gain)
    if not -np.pi / 2 < phase < 0:
        raise gb.MeasureError("the post-amplifier's phase at %g Hz is %g rad, not a lag under 90 degrees"
                              % (f_pole, phase))
    return gain, f_pole / np.tan(-phase)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def model_bw(params, work, binary=BINARY, record="none"):
    """Run the built model with the corner's parameters; its own bandwidth.
    record: where it writes its OOK record ("none": nowhere)."""
    if not (os.path.isfile(binary) and os.access(binary, os.X_OK)):
        raise gb.MeasureError("no model binary at %s: `make model` builds it" % binary)
    cmd = [binary, "+record=%s" % record] + plusargs(params)
    proc = subprocess.run(cmd, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=600)
    with open(os.path.join(work, "model.log"), "w") as fh:
        fh.write("$ %s\n%s" % (" ".join(cmd), proc.stdout))
    if proc.returncode != 0:
        raise gb.MeasureError("the model exited %d (model.log)" % proc.returncode)
    return parse_model_log(proc.stdout)


def ac_deck(ac_text, header, cells, channel, fixture):
    """Bench ac's deck made runnable here: header and cells after its title,
    its two includes inlined, zm written beside zt. Fails if ac.sp no longer
    holds the lines it rewrites."""
    lines = ac_text.splitlines()
    needs = {".include channel/gerca.spice": channel, ".include benches/fixture.spice": fixture,
             AC_WRDATA: AC_ZM}
    for key in needs:
        if sum(1 for l in lines if l.strip() == key) != 1:
            raise gb.MeasureError("benches/ac.sp does not hold the line %r once" % key)
    out = [lines[0], ".include %s" % header, cells]
    out += [needs.get(l.strip(), l) for l in lines[1:]]
    return "\n".join(out) + "\n"


def transistor_ac(header, cells, work):
    """The channel's ac on transistors: (bandwidth MHz, post-amp gain, pole)."""
    texts = []
    for part in (("benches", "ac.sp"), ("channel", "gerca.spice"), ("benches", "fixture.spice")):
        with open(os.path.join(ROOT, *part)) as fh:
            texts.append(fh.read())
    gb.run_ngspice(ac_deck(texts[0], header, cells, texts[1], texts[2]), work, "model_ac")
    data = gb.read_wrdata(os.path.join(work, "ac_zt.txt"), ncols=6)
    zt = gb.complex_columns(data, 1)
    zm = gb.complex_columns(data, 4)
    _, bw, _ = gb.transimpedance(data[:, 0], zt, f_mid=1e6)
    gain, pole = postamp_from_ac(data[:, 0], zt, zm)
    return bw / 1e6, gain, pole


def main():
    import extract
    import loop_alc
    import mrgc
    import record_eye
    work = gb.env("SIGNOFF_DIR")
    header = gb.env("SIGNOFF_HEADER")
    with open(gb.env("SIGNOFF_NETLIST")) as fh:
        cells = fh.read()

    # transistors
    t, gain, pole = transistor_ac(header, cells, work)

    # equations filled from the operating point
    values = extract.run(header, cells, work)
    params = mrgc.model_params(values, {"gain": gain, "poles_hz": [pole]})
    params["fp1_hz"] = pole

    # ALC high-pass from the same corner's loop, at the burst's ambient
    alc_dir = os.path.join(work, "alc")
    os.makedirs(alc_dir, exist_ok=True)
    params["fhp_hz"] = alc_corner_hz(loop_alc.measure(header, cells, ALC_IAMB, alc_dir))

    # model run, its OOK record scored as bench ook scores the transistors
    record = os.path.join(work, "model_record.txt")
    m = model_bw(params, work, record=record)
    eye_pct, errors, _ = record_eye.score(record)
    gb.report("bw_error_pct", bw_error_pct(m, t))
    gb.report("model_bw_mhz", m)
    gb.report("transistor_bw_mhz", t)
    gb.report("fn_mhz", params["fn_hz"] / 1e6)
    gb.report("q", params["q"])
    gb.report("fhp_khz", params["fhp_hz"] / 1e3)
    gb.report("model_eye_pct", eye_pct)
    gb.report("model_errors", errors)


if __name__ == "__main__":
    gb.main_guard(main)
