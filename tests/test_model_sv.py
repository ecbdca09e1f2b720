# ---------------------------------------------------------------------------
# test_model_sv.py: real-number model and its bench
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import gerca_bench as gb  # noqa: E402
import make_ook_stimulus as stim  # noqa: E402
import record_eye  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BIN = os.path.join(ROOT, "build", "model", "obj", "tb_gerca")


# Build the model with make, one job: a missing verilator or a failed build
# fails every test here.
@pytest.fixture(scope="session")
def model_bin():
    proc = subprocess.run(["make", "-C", ROOT, "MODEL_JOBS=1", "build/model/obj/tb_gerca"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, "the model did not build:\n" + proc.stdout[-3000:]
    assert os.access(BIN, os.X_OK), "no model binary at %s" % BIN
    return BIN


def run(model_bin, *args):
    return subprocess.run([model_bin] + list(args), cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=600)


def figure(out, name):
    """The one value printed as NAME=VALUE; absent, repeated or non-finite fails."""
    found = re.findall(r"^%s=(\S+)$" % re.escape(name), out, re.M)
    assert len(found) == 1, "%s printed %d times:\n%s" % (name, len(found), out[-2000:])
    value = float(found[0])
    assert math.isfinite(value)
    return value


def bandwidth(model_bin, *args):
    proc = run(model_bin, "+record=none", *args)
    assert proc.returncode == 0, proc.stdout[-2000:]
    return figure(proc.stdout, "model_bw_mhz"), figure(proc.stdout, "model_zt_dbohm")


# ---------------------------------------------------------------------------
# PRBS15 port
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("start", [stim.START, 0, 12345])
def test_prbs15_first_64_bits_agree_with_python(model_bin, start):
    proc = run(model_bin, "+prbs_dump=64", "+prbs_start=%d" % start)
    assert proc.returncode == 0, proc.stdout
    m = re.search(r"^prbs15 start=(\d+) bits=([01]+)$", proc.stdout, re.M)
    assert m, proc.stdout
    assert int(m.group(1)) == start
    assert m.group(2) == "".join(str(b) for b in gb.prbs15(64, start))


def test_prbs15_default_start_is_the_ook_benchs(model_bin):
    proc = run(model_bin, "+prbs_dump=64")
    assert proc.returncode == 0, proc.stdout
    assert "prbs15 start=%d bits=%s" % (stim.START, "".join(str(b) for b in gb.prbs15(64, stim.START))) in proc.stdout


# ---------------------------------------------------------------------------
# Bandwidth
# ---------------------------------------------------------------------------

# one pole at 20 MHz dominates: the pair at 2 GHz (q 0.5) and the ALC at
# 60 kHz move the -3 dB point by under 0.5 %
FIRST_ORDER = ["+fn_hz=2e9", "+q=0.5"]


ZT_DB = 20 * math.log10(2.6e3)   # the default midband transimpedance; each section has unity DC gain


def test_first_order_post_amp_pole(model_bin):
    bw, zt = bandwidth(model_bin, *FIRST_ORDER, "+fp1_hz=20e6", "+fp2_hz=1e12")
    assert bw == pytest.approx(20.0, rel=0.02)
    assert zt == pytest.approx(ZT_DB, abs=0.05)


def test_first_order_follower_pole(model_bin):
    bw, zt = bandwidth(model_bin, *FIRST_ORDER, "+fp1_hz=1e12", "+fp2_hz=20e6")
    assert bw == pytest.approx(20.0, rel=0.02)
    assert zt == pytest.approx(ZT_DB, abs=0.05)


def test_butterworth_pair_falls_3db_at_fn(model_bin):
    # q = 1/sqrt(2): |H| = 1/sqrt(1 + (f/fn)^4), -3 dB at fn exactly
    bw, zt = bandwidth(model_bin, "+fn_hz=45e6", "+q=0.70710678", "+fp1_hz=1e12")
    assert bw == pytest.approx(45.0, rel=0.02)
    assert zt == pytest.approx(ZT_DB, abs=0.05)


def analog_bw_mhz(fn, q, fp1, fhp):
    """-3 dB of the analog cascade against its 1 MHz value, by bisection."""
    def mag_db(f):
        s = 2j * math.pi * f
        wn = 2 * math.pi * fn
        h = wn ** 2 / (s * s + s * wn / q + wn * wn) * s / (s + 2 * math.pi * fhp) / (1 + s / (2 * math.pi * fp1))
        return 20 * math.log10(abs(h))
    level = mag_db(1e6) - 3
    lo, hi = 1e6, 1e10
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag_db(mid) >= level else (lo, mid)
    return lo * 1e-6


def test_defaults_match_the_analog_cascade(model_bin):
    bw, zt = bandwidth(model_bin)
    assert bw == pytest.approx(analog_bw_mhz(45e6, 0.6, 4e9, 60e3), rel=0.01)
    assert zt == pytest.approx(ZT_DB, abs=0.05)


def test_factor_two_in_fn_moves_bandwidth_by_two(model_bin):
    bw1, _ = bandwidth(model_bin, "+fn_hz=45e6")
    bw2, _ = bandwidth(model_bin, "+fn_hz=90e6")
    assert bw2 / bw1 == pytest.approx(2.0, rel=0.05)


def test_halved_transimpedance_is_6db_lower(model_bin):
    _, zt1 = bandwidth(model_bin)
    _, zt2 = bandwidth(model_bin, "+zt_ohm=1.3e3")
    assert zt1 - zt2 == pytest.approx(20 * math.log10(2), abs=0.02)


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arg", ["+fn_hz=4.5e7x", "+q=abc", "+fn_hz", "+zt_ohm=", "+fp1_hz=1e",
                                 "+dt=-1e-10", "+q=0", "+fp1_hz=6e9", "+fhp_hz=50e6",
                                 "+prbs_dump=6x", "+fn_Hz=90e6", "+qq=1", "+q=0.6 +q=0.7"])
def test_garbled_plusarg_fails(model_bin, arg):
    proc = run(model_bin, "+record=none", *arg.split())
    assert proc.returncode != 0, proc.stdout
    assert "model_bw_mhz" not in proc.stdout


# ---------------------------------------------------------------------------
# The record's eye
# ---------------------------------------------------------------------------

def square_record(path, sign=1.0):
    """An ideal record: +1 V for a one, -1 V for a zero, from the burst's start."""
    bits = np.array(record_eye.bits())
    t = np.arange(0.0, stim.T_BURST + (record_eye.N_BITS + 3) * stim.T_BIT, 1e-9)
    k = np.floor((t - stim.T_BURST) / stim.T_BIT).astype(int)
    v = np.where(k < 0, 0.0, np.where(bits[np.clip(k, 0, bits.size - 1)] == 1, 1.0, -1.0)) * sign
    np.savetxt(path, np.column_stack([t, v]), fmt="%.6e")


def test_eye_of_an_ideal_record(tmp_path):
    path = str(tmp_path / "record.txt")
    square_record(path)
    pct, errors, _ = record_eye.score(path)
    assert pct == pytest.approx(100.0, abs=0.1)
    assert errors == 0


def test_eye_of_an_inverted_record_is_closed(tmp_path):
    path = str(tmp_path / "record.txt")
    square_record(path, sign=-1.0)
    with pytest.raises(gb.MeasureError):
        record_eye.score(path)   # mean one never above mean zero


@pytest.mark.parametrize("name", ["model_record_garbled.txt", "model_record_short.txt", "no_such_record.txt"])
def test_eye_rejects_bad_records(name):
    with pytest.raises(gb.MeasureError):
        record_eye.score(os.path.join(CASES, name))


def test_eye_command_fails_on_a_missing_record():
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "model", "record_eye.py"),
                           os.path.join(CASES, "no_such_record.txt")],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode != 0
    assert "eye_pct" not in proc.stdout


def test_model_record_is_scored_without_errors(model_bin, tmp_path):
    # the whole bench with the defaults: its PRBS15 must line up with the
    # Python bits that score it (a misaligned or wrong sequence gives errors)
    path = str(tmp_path / "record.txt")
    proc = run(model_bin, "+record=%s" % path)
    assert proc.returncode == 0, proc.stdout[-2000:]
    pct, errors, _ = record_eye.score(path)
    assert errors == 0
    assert 50.0 < pct < 100.0


@pytest.mark.parametrize("args", [["+prbs_dump=8"], ["+fp1_hz=6e9"], ["+q=abc"]])
def test_dump_or_bad_setting_leaves_the_record_alone(model_bin, tmp_path, args):
    # a PRBS dump writes no record, and a bad setting stops the run before
    # the record is opened: an earlier record is never truncated
    path = tmp_path / "record.txt"
    path.write_text("earlier record\n")
    run(model_bin, "+record=%s" % path, *args)
    assert path.read_text() == "earlier record\n"


def test_eye_png_is_drawn_with_the_models_parameters(tmp_path):
    record = tmp_path / "record.txt"
    square_record(str(record))
    (tmp_path / "run.log").write_text("model: fn_hz=4.5e+07 q=0.6 zt_ohm=2600 fp1_hz=4e+09\n")
    png = tmp_path / "eye.png"
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "model", "record_eye.py"), str(record),
                           "--png", str(png)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("extra", [["--png"], ["--png", "eye.png"]])
def test_eye_png_fails_without_its_name_or_the_run_log(tmp_path, extra):
    # --png with no file name, or a record with no run.log beside it (the
    # title's parameters), fails
    record = tmp_path / "record.txt"
    square_record(str(record))
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "model", "record_eye.py"), str(record)]
                          + [str(tmp_path / e) if e.endswith(".png") else e for e in extra],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode != 0
    assert not (tmp_path / "eye.png").exists()


def test_halved_step_changes_neither_bandwidth_nor_eye(model_bin, tmp_path):
    # the discretisation has converged at the default step; the record's
    # time column keeps every step distinct at the finer one
    bw1, _ = bandwidth(model_bin)
    path = str(tmp_path / "record.txt")
    proc = run(model_bin, "+dt=0.05e-9", "+record=%s" % path)
    assert proc.returncode == 0, proc.stdout[-2000:]
    assert figure(proc.stdout, "model_bw_mhz") == pytest.approx(bw1, rel=0.005)
    pct, errors, _ = record_eye.score(path)
    assert errors == 0
    assert 50.0 < pct < 100.0
