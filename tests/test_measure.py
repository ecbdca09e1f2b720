# ---------------------------------------------------------------------------
# test_measure.py: bench measurements
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402
import loop_alc  # noqa: E402
import loop_rgc  # noqa: E402
import vce  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_read_wrdata_reads_columns():
    d = gb.read_wrdata(os.path.join(CASES, "wrdata_small.txt"), ncols=3)
    assert d.shape == (3, 3)
    assert d[1, 2] == pytest.approx(-0.5)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_ragged.txt", "wrdata_empty.txt", "no_such_file.txt"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(gb.MeasureError):
        gb.read_wrdata(os.path.join(CASES, name))


def test_read_wrdata_rejects_wrong_width():
    with pytest.raises(gb.MeasureError):
        gb.read_wrdata(os.path.join(CASES, "wrdata_small.txt"), ncols=5)


# ---------------------------------------------------------------------------
# Ac
# ---------------------------------------------------------------------------

def one_pole(f, r0, fp):
    return r0 / (1 + 1j * f / fp)


def test_transimpedance_known_answer():
    f = np.logspace(3, 9, 601)
    z = one_pole(f, 2000.0, 40e6)
    zt, bw, pk = gb.transimpedance(f, z, 1e6)
    assert zt == pytest.approx(20 * np.log10(2000.0), abs=0.01)
    assert bw == pytest.approx(40e6, rel=0.01)
    assert pk == pytest.approx(0.0, abs=0.01)


def test_transimpedance_sees_peaking_and_high_pass():
    f = np.logspace(3, 9, 1201)
    s = 1j * f
    wn, q = 50e6, 1.0            # 1.25 dB of peaking for Q = 1
    z = 1000.0 / (1 + s / (wn * q) + (s / wn) ** 2)
    z = z * s / (s + 5e3)        # high-pass far below midband
    zt, bw, pk = gb.transimpedance(f, z, 1e6)
    assert pk == pytest.approx(1.25, abs=0.05)
    assert bw > wn
    assert zt == pytest.approx(60.0, abs=0.01)


def test_transimpedance_fails_without_a_roll_off():
    f = np.logspace(3, 7, 100)
    with pytest.raises(gb.MeasureError):
        gb.transimpedance(f, np.full(f.size, 100.0 + 0j), 1e6)


def test_transimpedance_fails_on_short_or_unordered_input():
    with pytest.raises(gb.MeasureError):
        gb.transimpedance([1e6, 1e5, 1e7], [1, 1, 1], 1e6)
    with pytest.raises(gb.MeasureError):
        gb.transimpedance([1e6, 2e6], [1, 1], 1e6)


# ---------------------------------------------------------------------------
# Loops
# ---------------------------------------------------------------------------

def test_tian_combination_recovers_the_loop_gain():
    # side A: i_a = Ya v_a + G v_b; side B: i_b = Yb v_b (see tian_loop_gain)
    ya, yb, g = 1e-3 + 2e-4j, 3e-4 - 1e-4j, 0.05
    tv = (g + yb) / ya
    ti = (ya + g) / yb
    assert gb.tian_loop_gain(tv, ti) == pytest.approx(g / (ya + yb))


def test_phase_margin_of_two_pole_loop():
    f = np.logspace(3, 10, 2001)
    s = 2j * np.pi * f
    t = 1e4 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e8)))
    m = gb.phase_margins(f, t)
    assert len(m) == 1
    fc, pm = m[0]
    # unity near 100 MHz x 0.786, margin 90 - atan(fc/100 MHz)
    assert pm == pytest.approx(180 - 90 - np.degrees(np.arctan(fc / 1e8)), abs=0.3)
    assert 50 < pm < 60


def test_phase_margin_sign_of_positive_feedback_is_caught():
    f = np.logspace(3, 9, 601)
    s = 2j * np.pi * f
    t = -1e3 / (1 + s / (2 * np.pi * 1e4))
    with pytest.raises(gb.MeasureError):
        gb.phase_margins(f, t)


def test_worst_margin_in_both_orders():
    a, b = (1e6, 70.0), (5e9, 52.0)
    assert gb.worst_margin([a, b]) == b
    assert gb.worst_margin([b, a]) == b


def test_worst_margin_without_crossing_fails():
    with pytest.raises(gb.MeasureError):
        gb.worst_margin([])


# ---------------------------------------------------------------------------
# Transients
# ---------------------------------------------------------------------------

def test_settling_error_known_answer():
    t = np.linspace(0, 40e-6, 4001)
    v = 0.1 + 0.5 * np.exp(-t / 4e-6)
    err = gb.settling_error(t, v, 20e-6, 35e-6, 40e-6)
    assert err == pytest.approx(0.5 * np.exp(-5) - (gb.window_mean(t, v, 35e-6, 40e-6) - 0.1), rel=1e-3)
    assert 3.0e-3 < err < 3.4e-3


def test_settling_error_sign_does_not_matter():
    t = np.linspace(0, 40e-6, 4001)
    up = 0.2 * np.exp(-t / 5e-6)
    assert gb.settling_error(t, up, 20e-6, 35e-6, 40e-6) == pytest.approx(
        gb.settling_error(t, -up, 20e-6, 35e-6, 40e-6))


def test_settling_error_outside_record_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(gb.MeasureError):
        gb.settling_error(t, t, 20e-6, 35e-6, 40e-6)


def test_prbs7_period_and_balance():
    b = gb.prbs7(254)
    assert b[:127] == b[127:]
    assert sum(b[:127]) == 64


def prbs15_by_recurrence(nbits):
    """PRBS15 written another way: a_k = a_(k-14) xor a_(k-15) from fifteen
    ones, the seed's last bit first."""
    a = [1] * 15
    while len(a) < nbits + 14:
        a.append(a[-14] ^ a[-15])
    return a[14:14 + nbits]


def test_prbs15_known_first_bits():
    # the seed's 1, fourteen 0s (x^14 and x^15 agree), a 1, thirteen 0s, 1 1 0
    first = [1] + [0] * 14 + [1] + [0] * 13 + [1, 1, 0]
    assert gb.prbs15(32) == first
    assert gb.prbs15(400) == prbs15_by_recurrence(400)


def test_prbs15_period_balance_and_wrap():
    p = gb.prbs15(gb.PRBS15_PERIOD)
    assert sum(p) == 2 ** 14                      # one more 1 than 0s
    assert gb.prbs15(100, gb.PRBS15_PERIOD - 50) == p[-50:] + p[:50]
    assert gb.prbs15(gb.PRBS15_PERIOD + 10)[-10:] == p[:10]
    assert p[1000:1100] != p[1001:1101]


def test_prbs15_longest_runs_over_the_period():
    # the run of 15 ones is the period's last 14 bits and its bit 0, the run
    # of 14 zeros follows it; cut at the seed, the record holds 14 and 14
    p = gb.prbs15(gb.PRBS15_PERIOD)
    assert gb.longest_runs(p) == (14, 14)
    assert p[-14:] == [1] * 14 and p[:15] == [1] + [0] * 14
    assert gb.longest_runs(gb.prbs15(29, gb.PRBS15_PERIOD - 14)) == (15, 14)


@pytest.mark.parametrize("nbits, start", [(0, 0), (10, -1), (10, 2 ** 15 - 1)])
def test_prbs15_rejects_bad_arguments(nbits, start):
    with pytest.raises(gb.MeasureError):
        gb.prbs15(nbits, start)


def test_longest_runs_known_answer_in_both_orders():
    assert gb.longest_runs([1, 1, 1, 0, 0, 1, 0]) == (3, 2)
    assert gb.longest_runs([0, 0, 0, 1, 1, 0, 1]) == (2, 3)
    assert gb.longest_runs([0, 1, 1, 0, 0, 0, 0, 1]) == (2, 4)
    assert gb.longest_runs([1]) == (1, 0)
    assert gb.longest_runs([0, 0]) == (0, 2)


@pytest.mark.parametrize("bits", [[], [1, 2, 0], [1, "0"], None])
def test_longest_runs_rejects_garbled_input(bits):
    with pytest.raises(gb.MeasureError):
        gb.longest_runs(bits)


def test_ook_burst_holds_the_longest_runs():
    import make_ook_stimulus as stim
    b = stim.bits()
    assert len(b) == stim.N_BITS >= 1000
    assert gb.longest_runs(b) == (15, 14)
    assert b[stim.LEAD:stim.LEAD + 15] == [1] * 15
    assert b[stim.LEAD + 15:stim.LEAD + 29] == [0] * 14


def synthetic_ook(bits, t_first, t_bit, delay, swing, tau):
    t = np.arange(0, t_first + (len(bits) + 4) * t_bit, t_bit / 50)
    target = np.full(t.size, 0.5)
    for k, bit in enumerate(bits):
        target[(t >= t_first + k * t_bit + delay)] = bit
    v = np.empty_like(t)
    y = 0.5
    dt = t[1] - t[0]
    for i, x in enumerate(target):
        y += (x - y) * dt / tau
        v[i] = swing * (y - 0.5)
    return t, v


def test_eye_known_answer():
    bits = gb.prbs7(127)
    t_bit = 20e-9
    t, v = synthetic_ook(bits, 1e-6, t_bit, 5e-9, 0.05, 1e-9)
    pct, errors, d = gb.eye(t, v, bits, 1e-6, t_bit)
    assert errors == 0
    assert pct > 95
    t, v = synthetic_ook(bits, 1e-6, t_bit, 5e-9, 0.05, 15e-9)  # slow channel: ISI closes the eye
    pct_slow, _, _ = gb.eye(t, v, bits, 1e-6, t_bit)
    assert 20 < pct_slow < 80


def test_eye_counts_errors_of_an_offset_record():
    bits = gb.prbs7(127)
    t, v = synthetic_ook(bits, 1e-6, 20e-9, 5e-9, 0.05, 1e-9)
    pct, errors, _ = gb.eye(t, v + 0.03, bits, 1e-6, 20e-9)
    assert errors == 127 - sum(bits)      # every zero now sits above threshold
    assert pct > 95                       # the opening itself is unchanged


def test_eye_inverted_record_is_closed_with_every_bit_wrong():
    bits = gb.prbs7(127)
    t, v = synthetic_ook(bits, 1e-6, 20e-9, 5e-9, 0.05, 1e-9)
    pct, errors, _ = gb.eye(t, -v, bits, 1e-6, 20e-9)
    assert pct < 0
    assert errors > 30


def test_eye_centre_mask_keeps_the_sampling_instant():
    bits = gb.prbs7(127)
    t, v = synthetic_ook(bits, 1e-6, 20e-9, 5e-9, 0.05, 1e-9)
    _, _, d_clean = gb.eye(t, v, bits, 1e-6, 20e-9)
    # -0.2 V over the samples of bits 61-62 (two ones), +0.2 V over those of
    # bits 64-65 (two zeros), each two bits long: at the clean centre four
    # bits are wrong, and every instant tried samples the spikes, so only
    # the mask keeps the centre and the opening
    assert bits[61:63] == [1, 1] and bits[64:66] == [0, 0]
    spiked = v.copy()
    for k, level in ((61, -0.2), (64, 0.2)):
        start = 1e-6 + (k + d_clean - 0.5) * 20e-9
        spiked[(t >= start) & (t < start + 40e-9)] = level
    mask = np.ones(127, bool)
    mask[55:75] = False
    pct, errors, d = gb.eye(t, spiked, bits, 1e-6, 20e-9, centre=mask)
    assert d == pytest.approx(d_clean)
    assert errors == 4
    assert pct > 95
    pct_all, _, _ = gb.eye(t, spiked, bits, 1e-6, 20e-9)
    assert pct_all < 0
    with pytest.raises(gb.MeasureError):
        gb.eye(t, v, bits, 1e-6, 20e-9, centre=mask[:100])
    with pytest.raises(gb.MeasureError):
        gb.eye(t, v, bits, 1e-6, 20e-9, centre=np.zeros(127, bool))


def test_eye_flat_record_fails():
    bits = gb.prbs7(127)
    t = np.linspace(0, 5e-6, 5000)
    with pytest.raises(gb.MeasureError):
        gb.eye(t, np.zeros(t.size), bits, 1e-6, 20e-9)


def test_eye_short_record_fails():
    bits = gb.prbs7(127)
    t = np.linspace(0, 2e-6, 100)
    with pytest.raises(gb.MeasureError):
        gb.eye(t, np.zeros(100), bits, 1e-6, 20e-9)


def test_vce_extremes_in_both_orders():
    vc = np.array([[1.2, 1.4, 1.1], [0.9, 0.8, 1.0]])
    ve = np.zeros((2, 3))
    assert gb.vce_extremes(["a", "b"], vc, ve) == (1.4, "a", 0.8, "b")
    assert gb.vce_extremes(["b", "a"], vc[::-1], ve) == (1.4, "a", 0.8, "b")


def test_vce_extremes_mismatch_fails():
    with pytest.raises(gb.MeasureError):
        gb.vce_extremes(["a"], np.zeros((2, 3)), np.zeros((2, 3)))


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

NETLIST = """
.subckt leaf vcca gnd in out
XQ1 c1 b in gnd npn13G2 Nx=10
XQ2 out in gnd gnd npn13G2
+ Nx=2
XR1 vcca out gnd rppd w=1u l=2u
.ends
.subckt top vcc gnd a y
xl vcc gnd a y leaf
xl2 vcc gnd a n2 leaf
.ends
"""


def test_hbt_nodes_walks_the_hierarchy():
    cells = gb.read_subckts(NETLIST)
    found = gb.hbt_nodes(cells, "top", "xdut", ["vcc", "0", "in", "out"])
    assert ("xdut.xl.XQ1", "xdut.xl.c1", "in") in found
    assert ("xdut.xl.XQ2", "out", "0") in found
    assert ("xdut.xl2.XQ2", "xdut.n2", "0") in found
    assert len(found) == 4


def test_hbt_nodes_port_count_mismatch_fails():
    cells = gb.read_subckts(NETLIST)
    with pytest.raises(gb.MeasureError):
        gb.hbt_nodes(cells, "top", "xdut", ["vcc", "0"])


CORE = """.subckt core vcca gnd in outm outd vb3 vb4 nb_in vctl vped
XQ1m c1m b1m in gnd npn13G2 Nx=10
XQ1d c1d b1d ind gnd npn13G2 Nx=10
XQ11m x y z gnd npn13G2 Nx=10
.ends
"""


def test_break_core_moves_both_bases():
    out, retm, retd = loop_rgc.break_core(CORE)
    assert (retm, retd) == ("b1m", "b1d")
    assert "XQ1m c1m b1m_inj in gnd" in out
    assert "XQ1d c1d b1d_inj ind gnd" in out
    assert "Vinjm b1m_inj b1m dc 0 ac {vacm}" in out
    assert "XQ11m x y z gnd" in out


def test_break_core_without_q1_fails():
    with pytest.raises(gb.MeasureError):
        loop_rgc.break_core(CORE.replace("XQ1d", "XQ9d"))


def test_break_vctl():
    cells = ".subckt core vcca gnd in outm outd vb3m vb3d vb4 nb_in\n+ vctl vped\n.ends core\n"
    ch = ".subckt gerca vcc gnd\nxcore vcca gnd in outm outd vb3m vb3d vb4 nb_in vctl vped core\n.ends gerca\n"
    assert loop_alc.core_ports(cells)[9] == "vctl"
    out = loop_alc.break_vctl(ch, cells)
    assert "xcore vcca gnd in outm outd vb3m vb3d vb4 nb_in vctl_inj vped core" in out
    assert out.index("Vinj vctl_inj vctl") < out.index(".ends")
    with pytest.raises(gb.MeasureError):
        loop_alc.break_vctl(ch.replace("vctl vped", "vped vctl"), cells)
    with pytest.raises(gb.MeasureError):
        loop_alc.break_vctl(ch.replace("vb3d ", ""), cells)
    with pytest.raises(gb.MeasureError):
        loop_alc.break_vctl(ch, "")


def test_nodesets_keep_circuit_nodes_only():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "in = 7.7e-01",
        "xdut.vcca = 3.27",
        "xdut.xcore.c1m = 1.79",
        "xdut.xcore.xq1m.t = 0.1",
        "vcc#branch = -6e-03",
        "xdut.xpa.tl = 1.0",
        "outp = 1.9", "outn = 1.9",
    ])
    ns = gb.nodesets(log)
    assert ".nodeset v(xdut.xcore.c1m)=1.79" in ns
    assert "xq1m" not in ns and "branch" not in ns and "Doing" not in ns
    assert ns.count(".nodeset") == 6


def test_nodesets_of_an_empty_log_fail():
    with pytest.raises(gb.MeasureError):
        gb.nodesets("Error: no operating point\n")


# ---------------------------------------------------------------------------
# Vce stimulus
# ---------------------------------------------------------------------------

def test_ambient_step_switches_the_light_on_and_off():
    # from no light the step turns 200 uA on; from 200 uA it turns it off
    assert vce.ambient_step(0.0) == pytest.approx(2e-4, rel=1e-9)
    assert vce.ambient_step(2e-4) == pytest.approx(-2e-4, rel=1e-9)
    assert vce.ambient_step(5e-5) == pytest.approx(1e-4, rel=1e-9)


def test_ambient_step_switches_an_overload_off():
    assert vce.ambient_step(5e-4) == pytest.approx(-5e-4, rel=1e-9)
    assert vce.ambient_step(2.01e-4) == pytest.approx(-2.01e-4, rel=1e-9)
    assert vce.ambient_step(1e-3) == pytest.approx(-1e-3, rel=1e-9)


@pytest.mark.parametrize("iamb", [-1e-6, 1.01e-3, float("nan"), float("inf")])
def test_ambient_step_rejects_an_ambient_out_of_range(iamb):
    with pytest.raises(gb.MeasureError):
        vce.ambient_step(iamb)


def test_ook_tran_reaches_the_end_of_the_burst():
    import re
    import make_ook_stimulus as stim
    with open(os.path.join(ROOT, "benches", "ook.sp")) as fh:
        tran = re.findall(r"^\s*tran\s+\S+\s+(\S+)", fh.read(), re.M)
    assert len(tran) == 1
    stop = float(tran[0].lower().rstrip("u")) * 1e-6
    assert stop >= stim.T_STOP
    # the last scored sample (two bits of delay) lies inside the record
    assert stop >= stim.T_BURST + (stim.N_BITS + 2) * stim.T_BIT
