import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import reports  # noqa: E402

PATH = """Startpoint: en_meta$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: en_sync$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min
             0.3197   slack (MET)
"""

DRC_REPORT = """violation type: Short
\tsrcs: net:VSS net:clknet_0_clk_gated
\tbbox = (31.1000, 48.9950) - (31.3000, 49.2850) on Layer Metal2
violation type: Short
\tsrcs: net:en_sync net:clknet_1_1__leaf_clk_gated
\tbbox = (50.3000, 51.5600) - (50.5000, 51.7600) on Layer Metal3
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk_gated
\tbbox = (32.5350, 50.5000) - (32.7400, 50.6750) on Layer Metal2
"""


def timing_report(setup, hold):
    return f"worst slack max {setup}\nworst slack min {hold}\n{PATH}"


def route_log(drc=(36, 3), antenna=(0, 2)):
    lines = ["[INFO DRT-0194] Start detail routing."]
    lines += [f"[INFO DRT-0199]   Number of violations = {count}." for count in drc]
    lines += [f"[INFO ANT-0002] Found {count} net violations." for count in antenna]
    return "\n".join(lines) + "\n"


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def work_folder(folder, slow=("3.8194", "0.3197"), fast=("4.5084", "0.1077"), unrouted="1"):
    write(folder, "timing_slow.rpt", timing_report(*slow))
    write(folder, "timing_fast.rpt", timing_report(*fast))
    write(folder, pathlib.Path("reports") / reports.FLOW_FOLDER / "5_route_drc.rpt", DRC_REPORT)
    write(folder, pathlib.Path("logs") / reports.FLOW_FOLDER / "5_2_route.log", route_log())
    write(folder, "routed.rpt", f"unrouted_nets = {unrouted}\n")
    return folder


# TIMING

def test_worst_slack_of_a_report():
    text = timing_report("3.8194", "0.1077")
    assert reports.worst_slack(text, "r", "max") == pytest.approx(3.8194, abs=1e-6)
    assert reports.worst_slack(text, "r", "min") == pytest.approx(0.1077, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    assert reports.worst_slack(timing_report("-0.2500", "0.1"), "r", "max") == pytest.approx(-0.25, abs=1e-6)


@pytest.mark.parametrize("slow, fast", [
    (("3.8194", "0.3197"), ("4.5084", "0.1077")),
    (("4.5084", "0.1077"), ("3.8194", "0.3197")),
])
def test_worst_over_corners_in_either_order(tmp_path, slow, fast):
    paths = [write(tmp_path, "slow.rpt", timing_report(*slow)), write(tmp_path, "fast.rpt", timing_report(*fast))]
    setup, hold = reports.timing(paths)
    assert setup == pytest.approx(3.8194, abs=1e-6)
    assert hold == pytest.approx(0.1077, abs=1e-6)


@pytest.mark.parametrize("text", [
    "worst slack max abc\nworst slack min 0.1\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1.0\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
    "",
])
def test_garbled_timing_report_fails(tmp_path, text):
    with pytest.raises(reports.ReportError):
        reports.timing([write(tmp_path, "slow.rpt", text)])


def test_check_setup_warning_fails(tmp_path):
    text = "Warning: There are 9 unclocked register/latch pins.\n  en_bias$_DFF_PN0_/CLK\n" + timing_report("3.8", "0.1")
    with pytest.raises(reports.ReportError, match="unclocked"):
        reports.timing([write(tmp_path, "slow.rpt", text)])


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="can't read"):
        reports.timing([tmp_path / "timing_slow.rpt"])


# ROUTING

def test_drc_violations_of_the_last_pass():
    assert reports.drc_violations(DRC_REPORT, route_log(drc=(36, 3)), "rpt", "log") == 3


def test_clean_route_has_an_empty_report():
    assert reports.drc_violations("", route_log(drc=(36, 0)), "rpt", "log") == 0


@pytest.mark.parametrize("report, log", [
    (DRC_REPORT, route_log(drc=(3, 0))),
    ("", route_log(drc=(3,))),
    (DRC_REPORT, "[INFO DRT-0194] Start detail routing.\n"),
    (DRC_REPORT, "[INFO DRT-0199]   Number of violations = many.\n"),
])
def test_drc_report_and_log_must_agree(report, log):
    with pytest.raises(reports.ReportError):
        reports.drc_violations(report, log, "rpt", "log")


def test_antenna_violations_of_the_last_check():
    assert reports.antenna_violations(route_log(antenna=(5, 2)), "log") == 2
    assert reports.antenna_violations(route_log(antenna=(2, 5)), "log") == 5


@pytest.mark.parametrize("log", ["[INFO DRT-0199]   Number of violations = 0.\n", "[INFO ANT-0002] Found x net violations.\n"])
def test_missing_or_garbled_antenna_count_fails(log):
    with pytest.raises(reports.ReportError):
        reports.antenna_violations(log, "log")


@pytest.mark.parametrize("text", ["", "unrouted_nets = -1\n", "unrouted_nets = 1\nunrouted_nets = 1\n"])
def test_garbled_unrouted_count_fails(text):
    with pytest.raises(reports.ReportError):
        reports.unrouted_nets(text, "routed.rpt")


# WHOLE FOLDER

def test_figures_of_a_work_folder(tmp_path):
    found = reports.figures(work_folder(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(3.8194, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.1077, abs=1e-6)
    assert found["violations"] == 3 + 2 + 1


def test_main_prints_three_lines(tmp_path, capsys):
    assert reports.main([str(work_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 3.8194", "hold_slack_ns = 0.1077", "violations = 6"]


@pytest.mark.parametrize("missing", ["timing_fast.rpt", "routed.rpt", "reports", "logs"])
def test_missing_report_prints_no_figure(tmp_path, capsys, missing):
    folder = work_folder(tmp_path)
    target = folder / missing
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    assert reports.main([str(folder)]) == 2
    assert capsys.readouterr().out == ""
