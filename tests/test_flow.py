# ---------------------------------------------------------------------------
# test_flow.py  tests of the sequencer flow report reading
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases"


def work_folder(tmp_path, slow="flow_timing_slow.log", fast="flow_timing_fast.log",
                route="flow_route.log", drc="flow_drc_clean"):
    work = tmp_path / "work"
    (work / "timing").mkdir(parents=True)
    shutil.copy(CASES / slow, work / "timing" / "slow.log")
    shutil.copy(CASES / fast, work / "timing" / "fast.log")
    (work / reports.ROUTE_LOG).parent.mkdir(parents=True)
    shutil.copy(CASES / route, work / reports.ROUTE_LOG)
    shutil.copytree(CASES / drc, work / "drc")
    return work


def write(path, text):
    path.write_text(text)
    return path


# detailed routing

def test_route_count_is_the_last_iteration():
    assert reports.route_violations(CASES / "flow_route.log") == 0
    assert reports.route_violations(CASES / "flow_route_left.log") == 4


@pytest.mark.parametrize("text, message", [
    ("[INFO DRT-0198] Complete detail routing.\n", "no violation count"),
    ("[INFO DRT-0199]   Number of violations = 0.\n", "did not complete"),
    ("[INFO DRT-0199]   Number of violations = x.\n[INFO DRT-0198] Complete detail routing.\n", "not a whole"),
])
def test_garbled_route_log_fails(tmp_path, text, message):
    with pytest.raises(reports.ReportError, match=message):
        reports.route_violations(write(tmp_path / "route.log", text))


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="no such report"):
        reports.route_violations(tmp_path / "5_2_route.log")


# KLayout DRC

def test_drc_markers_by_rule():
    markers = reports.drc_markers(CASES / "flow_drc_markers")
    assert markers == {"M1.b": 2, "V1.a": 1, "M2.a": 0}


def test_clean_drc_has_no_marker():
    assert sum(reports.drc_markers(CASES / "flow_drc_clean").values()) == 0


def test_drc_without_database_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="no DRC result database"):
        reports.drc_markers(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("<report-database>\n <categories>\n", "unreadable"),
    ("<layout-database><items/></layout-database>", "not a KLayout report"),
    ("<report-database><categories/><items/></report-database>", "no rules"),
    ("<report-database><categories><category><name>M1.b</name></category></categories></report-database>",
     "no item list"),
    ("<report-database><categories><category><name>M1.b</name></category></categories>"
     "<items><item><cell>rotpix_seq</cell></item></items></report-database>", "names no rule"),
])
def test_garbled_drc_database_fails(tmp_path, text, message):
    write(tmp_path / "rotpix_seq_full.lyrdb", text)
    with pytest.raises(reports.ReportError, match=message):
        reports.drc_markers(tmp_path)


# timing and antennas at one corner

def test_corner_figures():
    slow = reports.corner_checks(CASES / "flow_timing_slow.log")
    fast = reports.corner_checks(CASES / "flow_timing_fast.log")
    assert slow == {"setup": 21.502, "hold": 0.3117, "antenna_nets": 0}
    assert fast == {"setup": 64.25, "hold": 0.058, "antenna_nets": 2}


def test_negative_slack_keeps_its_sign(tmp_path):
    log = write(tmp_path / "slow.log", "worst setup slack = -1.2500 ns\nworst hold slack = -0.0400 ns\n"
                "[INFO ANT-0002] Found 0 net violations.\n")
    assert reports.corner_checks(log) == {"setup": -1.25, "hold": -0.04, "antenna_nets": 0}


@pytest.mark.parametrize("text, message", [
    ("worst hold slack = 0.1 ns\n[INFO ANT-0002] Found 0 net violations.\n", "one setup slack, found 0"),
    ("worst setup slack = 1 ns\nworst setup slack = 2 ns\nworst hold slack = 0.1 ns\n", "one setup slack, found 2"),
    ("worst setup slack = 1.2x ns\nworst hold slack = 0.1 ns\n", "not a number"),
    ("worst setup slack = nan ns\nworst hold slack = 0.1 ns\n", "not finite"),
    ("worst setup slack = 1e+30 ns\nworst hold slack = 0.1 ns\n", "no constrained setup"),
    ("worst setup slack = 1 ns\nworst hold slack = 0.1 ns\n", "antenna net count"),
    ("worst setup slack = 1 ns\nworst hold slack = 0.1 ns\n[INFO ANT-0002] Found some net violations.\n",
     "not a whole"),
])
def test_garbled_timing_log_fails(tmp_path, text, message):
    with pytest.raises(reports.ReportError, match=message):
        reports.corner_checks(write(tmp_path / "slow.log", text))


# worst over corners

@pytest.mark.parametrize("slacks, answer", [
    ({"slow": 0.5, "fast": 2.0}, (0.5, "slow")),
    ({"slow": 2.0, "fast": 0.5}, (0.5, "fast")),
    ({"slow": -0.3, "fast": 0.1}, (-0.3, "slow")),
    ({"slow": 0.1, "fast": -0.3}, (-0.3, "fast")),
])
def test_worst_corner(slacks, answer):
    assert reports.worst(slacks) == answer


def test_no_corner_fails():
    with pytest.raises(reports.ReportError, match="no corner"):
        reports.worst({})


# summary

def test_figures_of_a_work_folder(tmp_path):
    result = reports.figures(work_folder(tmp_path, drc="flow_drc_markers"), drc_status=1)
    assert result == {"violations": 0 + 2 + 3, "setup_slack_ns": 21.502, "hold_slack_ns": 0.058}


def test_figures_with_the_corners_swapped(tmp_path):
    work = work_folder(tmp_path, slow="flow_timing_fast.log", fast="flow_timing_slow.log", route="flow_route_left.log")
    assert reports.figures(work) == {"violations": 4 + 2, "setup_slack_ns": 21.502, "hold_slack_ns": 0.058}


@pytest.mark.parametrize("status, drc, message", [
    (1, "flow_drc_clean", "status 1 and left no marker"),
    (0, "flow_drc_markers", "passed with 3 markers"),
])
def test_drc_status_must_agree(tmp_path, status, drc, message):
    with pytest.raises(reports.ReportError, match=message):
        reports.figures(work_folder(tmp_path, drc=drc), drc_status=status)


def test_missing_corner_log_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "timing" / "fast.log").unlink()
    with pytest.raises(reports.ReportError, match="fast.log: no such report"):
        reports.figures(work)


def test_command_prints_three_figures(tmp_path, capsys):
    assert reports.main([str(work_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["violations = 2", "setup_slack_ns = 21.5020", "hold_slack_ns = 0.0580"]


def test_command_fails_without_reports(tmp_path, capsys):
    assert reports.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such report" in captured.err
