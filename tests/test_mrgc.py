# ---------------------------------------------------------------------------
# test_mrgc.py: MRGC equations against known answers
# ---------------------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import mrgc  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
FAULTS = os.path.join(ROOT, "tests", "faults")


def base(**over):
    """Every parameter zero or negligible but those given."""
    p = dict(gm1=0.03, rpi1=1e15, cpi1=0.0, cmu1=0.0, re1=0.0,
             gm2=0.04, rpi2=1e15, cpi2=0.0, cmu2=0.0, re2=0.0,
             gm3=0.03, rpi3=1e15, cpi3=0.0, cmu3=0.0, re3=0.0,
             cmu4=0.0, r1=630.0, r2=1500.0, ccm=0.0, rcm=0.0, rd=0.0, cd=0.0,
             rs=0.0, lpd=0.0, cpd=4e-9, cpad=0.0)
    p.update(over)
    return p


# Worked by hand (section 2 of mrgc.py with RE, g_pi, the pad, cmu and
# c_pi all zero): G1 = 30 mS, G2 = 40 mS, r2 = 1.5 kohm, Cg = Ccm = 1 pF,
# Cpd = 4 nF, Rs = 0.25 ohm, L = 1 nH:
#   a0 = G1 (g2 + G2)                          = 1.22000e-3
#   a1 = G1 Cg + a0 Cpd Rs + Cpd g2            = 3.91667e-12
#   a2 = G1 Cg Cpd Rs + a0 Cpd L + Cpd Cg      = 8.91000e-21
#   fn = sqrt(a0/a2) / 2 pi = 58.89 MHz,  Q = sqrt(a0 a2) / a1 = 0.8418
#   Rin = g2 / a0 = 0.5464 ohm,  Zt(0) = r1 = 630 ohm
HAND = base(ccm=1e-12, rs=0.25, lpd=1e-9)
HAND_FN = 58.89e6
HAND_Q = 0.8418
HAND_RIN = 0.5464


def hand_ok(m, p=HAND):
    so = m.second_order(p)
    return (abs(so["wn"] / (2 * math.pi) / HAND_FN - 1) < 0.01
            and abs(so["q"] / HAND_Q - 1) < 0.01)


def test_hand_worked_case():
    so = mrgc.second_order(HAND)
    assert so["wn"] / (2 * math.pi) == pytest.approx(HAND_FN, rel=0.01)
    assert so["q"] == pytest.approx(HAND_Q, rel=0.01)
    mb = mrgc.midband(HAND)
    assert mb["rin_ohm"] == pytest.approx(HAND_RIN, rel=0.01)
    assert mb["zt_outm_ohm"] == pytest.approx(630.0, rel=0.01)
    assert hand_ok(mrgc)


def test_hand_case_f3():
    # f3 of a biquad at Q = 0.8418: u = 1 - 1/(2 Q^2) = 0.29440,
    # f3 = fn sqrt(u + sqrt(u^2 + 1)) = 1.1466 fn = 67.52 MHz
    assert mrgc.second_order(HAND)["f3_hz"] == pytest.approx(67.52e6, rel=0.01)


def test_paper_limit():
    # no lead, no series resistance, no pad, RE = 0, g_pi = 0, gm3 = gm1:
    # the paper's (7)-(8) (slip in d mended) and (1), its case of
    # gm1 = 40 mS, gm2 = 240 mS, 4 nF
    for rpi3 in (1e12, 2.6e4):
        p = base(gm1=0.04, gm2=0.24, gm3=0.04, rpi3=rpi3, cpi1=30e-15, cmu1=12e-15,
                 cmu3=12e-15, cpi2=200e-15)
        wn, q = mrgc.paper_wn_q(0.04, 0.24, 630.0, 1500.0, rpi3, 4e-9 + 200e-15,
                                30e-15, 12e-15, 12e-15)
        so = mrgc.second_order(p)
        assert so["wn"] == pytest.approx(wn, rel=0.01)
        assert so["q"] == pytest.approx(q, rel=0.01)
        assert mrgc.midband(p)["rin_ohm"] == pytest.approx(mrgc.paper_rin(0.04, 0.24, 1500.0), rel=1e-6)


def test_factor_two_in_gm1_leaves_tolerance():
    assert not hand_ok(mrgc, dict(HAND, gm1=2 * HAND["gm1"]))
    assert not hand_ok(mrgc, dict(HAND, gm1=HAND["gm1"] / 2))


def patched_copy(tmp_path, patch):
    """model/mrgc.py copied and the planted bug applied; the module."""
    (tmp_path / "model").mkdir()
    shutil.copy(os.path.join(ROOT, "model", "mrgc.py"), tmp_path / "model" / "mrgc.py")
    proc = subprocess.run(["patch", "-p1", "-i", os.path.join(FAULTS, patch)], cwd=tmp_path,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout
    import importlib.util
    spec = importlib.util.spec_from_file_location("mrgc_" + patch.replace(".", "_"),
                                                  tmp_path / "model" / "mrgc.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("patch", ["mrgc_cap_sign.patch", "mrgc_gm1_double.patch"])
def test_planted_slip_leaves_tolerance(tmp_path, patch):
    bad = patched_copy(tmp_path, patch)
    assert not hand_ok(bad)


def test_capacitance_sign_swapped_in_input_is_refused():
    with pytest.raises(mrgc.ModelError):
        mrgc.second_order(dict(HAND, ccm=-1e-12))


def test_missing_and_garbled_parameters_fail():
    p = dict(HAND)
    del p["r2"]
    with pytest.raises(mrgc.ModelError):
        mrgc.second_order(p)
    with pytest.raises(mrgc.ModelError):
        mrgc.second_order(dict(HAND, gm1="0.0x3"))
    with pytest.raises(mrgc.ModelError):
        mrgc.second_order(dict(HAND, cpd=float("nan")))
    with pytest.raises(mrgc.ModelError):
        mrgc.second_order(dict(HAND, gm2=0.0))


def test_vcca_resistance_lowers_a():
    # rv moves vcca with Q1's current, and r2 carries it to B1: A falls
    a0 = mrgc.midband(HAND)["a_loop"]
    a1 = mrgc.midband(dict(HAND, rv=4.5))["a_loop"]
    # by hand: kv = 4.5/(1 + 4.5/1500) = 4.4865; gv = kv G1/r2 = 8.973e-5 S;
    # g2' = (1 - kv/r2)/r2 = 6.6467e-4; A = G2/(g2' + gv) = 53.06
    assert a0 == pytest.approx(60.0, rel=1e-3)
    assert a1 == pytest.approx(53.06, rel=0.01)


def tt_params():
    with open(os.path.join(CASES, "mrgc_tt.json")) as fh:
        return json.load(fh)


def test_closed_form_against_the_whole_circuit():
    # the extracted parameters at tt: the second-order form, (A) and the
    # nodal circuit agree within 2 % in f3 and 0.1 % in Zt(0)
    p = tt_params()
    so = mrgc.second_order(p)
    f3_a = mrgc.f3_of(lambda f: mrgc.response(p, [f])[0], 1e6)
    f3_n = mrgc.f3_of(lambda f: mrgc.nodal_response(p, [f])[0], 1e6)
    assert so["f3_hz"] == pytest.approx(f3_n, rel=0.02)
    assert f3_a == pytest.approx(f3_n, rel=0.02)
    z_n = abs(mrgc.nodal_response(p, [1e5])[0])
    assert mrgc.midband(p)["zt_outm_ohm"] == pytest.approx(z_n, rel=1e-3)


def test_transfer_function_is_the_response():
    p = tt_params()
    num, den = mrgc.transfer_function(p)
    assert den.degree() == 5 and num.degree() == 1
    s = 2j * math.pi * 5e7
    assert num(s) / den(s) == pytest.approx(mrgc.response(p, [5e7])[0], rel=1e-9)
    roots = den.roots()
    assert all(r.real < 0 for r in roots)


def test_model_params():
    p = tt_params()
    mp = mrgc.model_params(p)
    assert mp["zt_to"] == "outm"
    assert mp["fn_hz"] == pytest.approx(mrgc.second_order(p)["wn"] / (2 * math.pi))
    mp2 = mrgc.model_params(p, {"gain": 4.6, "poles_hz": [4.2e9]})
    assert mp2["zt_ohm"] == pytest.approx(4.6 * mp["zt_ohm"])
    assert mp2["poles_hz"] == [4.2e9]
    assert mp2["zt_to"] == "outp-outn"


def test_f3_of_needs_a_fall():
    with pytest.raises(mrgc.ModelError):
        mrgc.f3_of(lambda f: 1.0, 1e5, 1e9)


def test_plusargs_line(capsys):
    mrgc.main(["mrgc.py", os.path.join(CASES, "mrgc_tt.json"), "4.5942", "4.21284e9"])
    line = capsys.readouterr().out
    words = dict(w[1:].split("=") for w in line.split("#")[0].split())
    assert float(words["fn_hz"]) == pytest.approx(56.5e6, rel=0.01)
    assert float(words["q"]) == pytest.approx(0.747, rel=0.01)
    assert float(words["zt_ohm"]) == pytest.approx(2875.4, rel=0.01)
    assert float(words["pole1_hz"]) == 4.21284e9
    with pytest.raises(SystemExit):
        mrgc.main(["mrgc.py", os.path.join(CASES, "extract_tt.log")])
