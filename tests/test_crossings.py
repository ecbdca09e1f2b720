# ---------------------------------------------------------------------------
# test_crossings.py: reading signoff's output for the crossings table
# ---------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import crossings as cx  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


ROWS = {
    "vce_max": ("vce.vce_max_v", "at most 1.5", False),
    "transimpedance": ("ac.zt_dbohm", "at least 66", False),
    "bandwidth": ("ac.bw_mhz", "at least 30", False),
    "bandwidth_stretch": ("ac.bw_mhz", "at least 45 (stretch)", True),
    "peaking": ("ac.peaking_db", "at most 1.5", False),
}


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def test_bench_line_known_answer():
    got = cx.parse_bench_lines(case("crossings_sim_ok.log"), "vce")
    assert len(got) == 1
    where, figs, err = got[0]
    assert where == "ff_hot iamb=0 temp=-40.0 vdd=3.6"
    assert err is None
    assert figs == {"vce_max_v": 1.4451, "vce_min_enabled_v": 0.74804, "vce_load_v": 1.0326}


def test_bench_line_of_another_bench_is_ignored():
    assert cx.parse_bench_lines(case("crossings_sim_ok.log"), "ac") == []


def test_garbled_figure_is_an_error_not_a_value():
    (where, figs, err), = cx.parse_bench_lines(case("crossings_sim_garbled.log"), "vce")
    assert figs is None
    assert "1.44.51" in err


def test_row_lines():
    rows = cx.parse_row_lines(case("crossings_sim_missed.log"))
    assert rows["bandwidth"] == "missed on the schematic"
    assert rows["transimpedance"] == "met on the schematic"
    assert rows["bandwidth_stretch"] == "missed on the schematic"


def test_values_known_answer():
    (row, where, value, unit, net), = cx.read_values(os.path.join(CASES, "crossings_values_ok.csv"))
    assert (row, unit, net) == ("vce_max", "V", "schematic")
    assert value == pytest.approx(1.44511, abs=1e-6)


@pytest.mark.parametrize("name", ["crossings_values_garbled.csv", "crossings_values_badheader.csv", "no_such.csv"])
def test_bad_values_file_fails(name):
    with pytest.raises(cx.CrossingError):
        cx.read_values(os.path.join(CASES, name))


def test_failing_words():
    assert not cx.failing("met on the schematic", False)
    assert not cx.failing("met on the schematic (stretch)", True)
    assert not cx.failing("missed on the schematic", True)
    assert cx.failing("missed on the schematic", False)
    assert cx.failing("not measured", False)


# ---------------------------------------------------------------------------
# Table lines
# ---------------------------------------------------------------------------

def test_run_met():
    lines = cx.lines_of_run("vce", "ff_-40C_3.6V", case("crossings_sim_ok.log"), 0,
                            cx.read_values(os.path.join(CASES, "crossings_values_ok.csv")), ROWS)
    judged = [l for l in lines if l[6]]
    assert len(lines) == 3 and len(judged) == 1
    bench, crossing, where, fig, val, unit, row, limit, status, net, failed = judged[0]
    assert (fig, row, limit, unit, net) == ("vce_max_v", "vce_max", "at most 1.5", "V", "schematic")
    assert val == pytest.approx(1.44511, abs=1e-6)
    assert status == "met on the schematic" and not failed
    others = [l for l in lines if not l[6]]
    assert {l[3] for l in others} == {"vce_min_enabled_v", "vce_load_v"}
    assert all(l[8] == "no row" and not l[-1] and l[9] == "schematic" for l in others)


def test_run_missed_counts_only_the_gating_row():
    lines = cx.lines_of_run("ac", "ss_85C_3.0V", case("crossings_sim_missed.log"), 1,
                            cx.read_values(os.path.join(CASES, "crossings_values_missed.csv")), ROWS)
    failed = [l for l in lines if l[-1]]
    assert [l[6] for l in failed] == ["bandwidth"]
    bw = [l for l in lines if l[6] == "bandwidth_stretch"][0]
    assert bw[4] == pytest.approx(28.1003) and not bw[-1]


def test_run_that_failed_is_a_failure_not_a_blank():
    lines = cx.lines_of_run("vce", "tt", case("crossings_sim_failed.log"), 1,
                            cx.read_values(os.path.join(CASES, "crossings_values_empty.csv")), ROWS)
    assert len(lines) == 1
    assert lines[0][-1] and lines[0][8].startswith("failed to run")
    assert lines[0][4] is None


def test_garbled_run_is_a_failure():
    lines = cx.lines_of_run("vce", "tt", case("crossings_sim_garbled.log"), 0, [], ROWS)
    assert len(lines) == 1 and lines[0][-1]


def test_empty_log_is_a_failure():
    lines = cx.lines_of_run("vce", "tt", "", 0, [], ROWS)
    assert len(lines) == 1 and lines[0][-1]


def test_nonzero_exit_with_every_row_met_is_a_failure():
    lines = cx.lines_of_run("vce", "ff_-40C_3.6V", case("crossings_sim_ok.log"), 1,
                            cx.read_values(os.path.join(CASES, "crossings_values_ok.csv")), ROWS)
    assert any(l[-1] and "exited 1" in l[8] for l in lines)


def test_missing_run_folder_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(cx, "ROOT", str(tmp_path))
    lines, _ = cx.collect("ss_85C_3.0V", "ac", None, ROWS)
    assert len(lines) == 1 and lines[0][-1]


def test_rows_of_the_project_configuration():
    rows = cx.read_rows(cx.CONFIG)
    assert rows["vce_max"] == ("vce.vce_max_v", "at most 1.5", False)
    assert rows["bandwidth"] == ("ac.bw_mhz", "at least 30", False)
    assert rows["bandwidth_stretch"][1:] == ("at least 45 (stretch)", True)


# ---------------------------------------------------------------------------
# Worst crossing
# ---------------------------------------------------------------------------

def line(crossing, row, value):
    return ("ac", crossing, "where", "bw_mhz", value, "MHz", row, "", "met", "schematic", False)


def test_margin_known_answers():
    assert cx.margin(41.2, 30, None) == pytest.approx(11.2)
    assert cx.margin(1.445, None, 1.5) == pytest.approx(0.055)
    assert cx.margin(-31.0, -30, 30) == pytest.approx(-1.0)
    assert cx.margin(29.0, -30, 30) == pytest.approx(1.0)


def test_margin_without_limits_fails():
    with pytest.raises(cx.CrossingError):
        cx.margin(1.0, None, None)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_in_both_orders(order):
    lines = [line("a", "bandwidth", 52.0), line("b", "bandwidth", 41.2), line("c", "peaking", 0.1)][::order]
    assert cx.worst(lines, "bandwidth", (30, None))[1] == "b"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_in_both_orders(order):
    lines = [line("a", "vce_max", 1.31), line("b", "vce_max", 1.445), line("c", "vce_max", None)][::order]
    w = cx.worst(lines, "vce_max", (None, 1.5))
    assert w[1] == "b" and w[4] == pytest.approx(1.445)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_two_sided_row_in_both_orders(order):
    lines = [line("a", "offset", 20.0), line("b", "offset", -25.0)][::order]
    assert cx.worst(lines, "offset", (-30, 30))[1] == "b"


def test_worst_with_no_value_is_none():
    assert cx.worst([line("a", "vce_max", None)], "vce_max", (None, 1.5)) is None
    assert cx.worst([], "vce_max", (None, 1.5)) is None


def test_limits_of_the_project_configuration():
    cx.read_rows(cx.CONFIG)
    assert cx.LIMITS["bandwidth"] == (30, None)
    assert cx.LIMITS["vce_max"] == (None, 1.5)


def test_doc_names_its_generator_and_keeps_failures(tmp_path):
    cx.read_rows(cx.CONFIG)
    lines = [line("ss_85C_3.0V", "bandwidth", 41.2), line("tt_rc_wcs", "bandwidth", 48.0),
             ("vce", "ff_-40C_3.6V", "", "", None, "", "", "", "failed to run: no figure printed (exit 1)", "not given", True)]
    out = tmp_path / "crossings.md"
    cx.write_doc(lines, [], str(out), "command `x`, 3 runs in 1.0 minutes")
    text = out.read_text()
    assert "Generated by tools/crossings.py" in text and "command `x`" in text
    assert "1 line(s) failed or missed." in text
    assert "**failed to run: no figure printed (exit 1)**" in text
    assert "| bandwidth | at least 30 | 41.2 | MHz | ss_85C_3.0V |" in text
    assert cx.WORDS["bandwidth_stretch"] == "at least 45 (stretch)"


def test_a_row_goes_only_with_the_setting_it_was_measured_at():
    rows = dict(ROWS, bandwidth_ss_85c_3v0=("ac.bw_mhz", "at least 30", False))
    lines = cx.lines_of_run("ac", "tt_rc_wcs", case("crossings_sim_two.log"), 0,
                            cx.read_values(os.path.join(CASES, "crossings_values_two.csv")), rows)
    bw = {(l[2], l[6]): l[4] for l in lines if l[3] == "bw_mhz"}
    assert bw == {("tt_rc_wcs", "bandwidth"): pytest.approx(58.8216),
                  ("tt_rc_wcs temp=85 vdd=3.0", "bandwidth_ss_85c_3v0"): pytest.approx(46.0037)}
    assert not any(l[-1] for l in lines)


def test_overload_words():
    assert cx.overload("ss_cold iamb=0.0005 temp=85.0 vdd=3.6")
    assert cx.overload("tt iamb=5e-4")
    assert not cx.overload("tt iamb=0.0002")
    assert not cx.overload("tt iamb=0.0")
    assert not cx.overload("tt_rc_wcs")


def test_overload_is_printed_and_gates_nothing():
    lines = cx.lines_of_run("vce", "ss_85C_3.6V", case("crossings_sim_overload.log"), 1,
                            cx.read_values(os.path.join(CASES, "crossings_values_overload.csv")), ROWS)
    (judged,) = [l for l in lines if l[6]]
    assert judged[4] == pytest.approx(1.5331)
    assert judged[8].startswith("missed") and "overload" in judged[8] and not judged[-1]


def test_overload_that_failed_to_run_still_fails():
    lines = cx.lines_of_run("vce", "tt", case("crossings_sim_failed.log"), 1,
                            cx.read_values(os.path.join(CASES, "crossings_values_empty.csv")), ROWS)
    assert lines[0][-1]


def test_overload_met_with_a_nonzero_exit_is_a_failure():
    text = case("crossings_sim_overload.log").replace("missed on the schematic", "met on the schematic")
    lines = cx.lines_of_run("vce", "ss_85C_3.6V", text, 1,
                            cx.read_values(os.path.join(CASES, "crossings_values_overload.csv")), ROWS)
    assert any(l[-1] and "exited 1" in l[8] for l in lines)


def vce_line(crossing, where, value):
    return ("vce", crossing, where, "vce_max_v", value, "V", "vce_max", "", "met", "schematic", False)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_keeps_overloads_apart_in_both_orders(order):
    lines = [vce_line("a", "ss_cold iamb=0.0005 temp=85.0", 1.533),
             vce_line("b", "ss_cold iamb=0.0002 temp=85.0", 1.297),
             vce_line("c", "ss_cold iamb=0.0 temp=85.0", 1.355)][::order]
    assert cx.worst(lines, "vce_max", (None, 1.5))[1] == "c"
    assert cx.worst(lines, "vce_max", (None, 1.5), overloads=True)[1] == "a"


def _netlist_folder(tmp_path, name, files):
    folder = tmp_path / name
    (folder / "netlists").mkdir(parents=True)
    for f, text in files.items():
        (folder / "netlists" / f).write_text(text)
    return str(folder)


def test_core_netlist_extracted_schematic_and_missing(tmp_path):
    ext = _netlist_folder(tmp_path, "a", {"core.spice": "* core, extracted by Magic\n.subckt core a b\n.ends\n",
                                          "bias.schematic.spice": "* bias\n"})
    sch = _netlist_folder(tmp_path, "b", {"core.schematic.spice": "* core\n"})
    bare = _netlist_folder(tmp_path, "c", {"core.spice": ".subckt core a b\n.ends\n"})
    assert cx.core_netlist(ext) == "extracted"
    assert cx.core_netlist(sch) == "schematic"
    # a core netlist without signoff's line, and a folder without one, say so
    assert cx.core_netlist(bare) == "not given"
    assert cx.core_netlist(str(tmp_path / "none")) == "not given"
