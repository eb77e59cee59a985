"""Tests of the flow bench's report reading."""

import shutil
from pathlib import Path

import pytest

from durix import flow

CASES = Path(__file__).resolve().parent / "cases"


def corner_report(slow, fast, unit="1ps"):
    """A corner slack report with (setup, hold) for each corner, slow first."""
    lines = [f"time unit {unit}"]
    for name, (setup, hold) in (("slow", slow), ("fast", fast)):
        lines += [f"corner {name}", f"setup_slack {setup}", f"hold_slack {hold}"]
    return "\n".join(lines) + "\n"


def reports(tmp_path, **changes):
    """A reports folder made of the case files, with some files replaced by text or removed (None)."""
    names = {"6_corner_slack.rpt": "flow_corner_slack.rpt", "6_finish.rpt": "flow_finish.rpt",
             "5_route_drc.rpt": "flow_route_drc.rpt", "drt_antennas.log": "flow_antennas.log",
             "6_connectivity.rpt": "flow_connectivity_faults.rpt"}
    for name, case in names.items():
        shutil.copy(CASES / case, tmp_path / name)
    for name, text in changes.items():
        path = tmp_path / name.replace("__", ".")
        if text is None:
            path.unlink()
        else:
            path.write_text(text)
    return tmp_path


# Corner slack

def test_known_corner_report_reads_in_ns():
    setup, hold, each = flow.corner_slack((CASES / "flow_corner_slack.rpt").read_text())
    assert setup == pytest.approx(0.017, abs=1e-9)
    assert hold == pytest.approx(0.01207, abs=1e-9)
    assert each == {"slow": pytest.approx((0.017, 0.02531)), "fast": pytest.approx((1.85042, 0.01207))}


@pytest.mark.parametrize("slow, fast, worst", [
    ((12.5, 40.0), (30.0, 8.0), (0.0125, 0.008)),
    ((30.0, 8.0), (12.5, 40.0), (0.0125, 0.008)),
    ((-20.0, 5.0), (15.0, -3.0), (-0.020, -0.003)),
    ((15.0, -3.0), (-20.0, 5.0), (-0.020, -0.003)),
])
def test_the_worse_corner_is_taken_in_either_order(slow, fast, worst):
    setup, hold, _ = flow.corner_slack(corner_report(slow, fast))
    assert (setup, hold) == pytest.approx(worst, abs=1e-9)


def test_a_report_in_ns_is_not_scaled():
    setup, hold, _ = flow.corner_slack(corner_report((0.4, 0.02), (1.2, 0.05), unit="1ns"))
    assert (setup, hold) == pytest.approx((0.4, 0.02))


@pytest.mark.parametrize("text", [
    "",
    corner_report((10, 20), (30, 40)).replace("corner fast\n", "").replace("setup_slack 30\nhold_slack 40\n", ""),
    corner_report((10, 20), (30, 40)).replace("hold_slack 40\n", ""),
    corner_report((10, 20), (30, 40)).replace("time unit 1ps\n", ""),
    corner_report((10, 20), (30, 40)).replace("corner slow", "corner fast"),
])
def test_a_missing_section_fails(text):
    with pytest.raises(flow.ReportError):
        flow.corner_slack(text)


@pytest.mark.parametrize("text", [
    corner_report((10, 20), ("3O.5", 40)),
    corner_report((10, 20), (30, 40)).replace("hold_slack 20", "hold slack 20"),
    corner_report((10, 20), (30, 40)) + "worst slack max 10\n",
    corner_report((10, 20), (30, 40), unit="1fs"),
    corner_report((10, 20), (30, "1000000000000000019884624838656.00")),
    corner_report((10, 20), (30, "nan")),
    corner_report((10, 20), (30, 40)) + "setup_slack 5\n",
])
def test_a_garbled_line_fails(text):
    with pytest.raises(flow.ReportError):
        flow.corner_slack(text)


# Routing DRC and antenna reports

def test_known_drc_and_antenna_reports():
    assert flow.drc_markers((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert flow.antenna_nets((CASES / "flow_antennas.log").read_text()) == 1


def test_empty_reports_are_clean():
    assert flow.drc_markers("") == 0
    assert flow.antenna_nets("\n") == 0


@pytest.mark.parametrize("reader, text", [
    (flow.drc_markers, "violation type: Short\n\tsrcs: net:a\nsegmentation fault\n"),
    (flow.drc_markers, "\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2\n"),
    (flow.antenna_nets, "Net: a\n  Pin: x/A (INVx1_ASAP7_75t_R)\nNet:\n"),
    (flow.antenna_nets, "[INFO ANT-0002] Found 1 net violations.\n"),
])
def test_a_garbled_drc_or_antenna_report_fails(reader, text):
    with pytest.raises(flow.ReportError):
        reader(text)


# Connectivity report

def connectivity_case(name):
    return (CASES / f"flow_connectivity_{name}.rpt").read_text()


def test_a_clean_connectivity_report_reads_zero():
    assert flow.connectivity(connectivity_case("clean")) == (0, 0)


def test_known_unrouted_and_open_nets():
    assert flow.connectivity(connectivity_case("faults")) == (1, 3)


@pytest.mark.parametrize("damage", [
    lambda text: "",
    lambda text: text.replace("checked_nets 2113\n", ""),
    lambda text: text.replace("checked_nets 2113", "checked_nets 0"),
    lambda text: text.replace("unrouted_nets 1", "unrouted_nets l"),
    lambda text: text.replace("unrouted_nets 1", "unrouted_nets 2"),
    lambda text: text.replace("unrouted_nets 1", "unrouted_nets 0"),
    lambda text: text.replace("open_nets 3", "open_nets 2"),
    lambda text: text.replace("open_nets 3", "open_nets 4"),
    lambda text: text.replace("open_nets 3", "open_nets -3"),
    lambda text: text.replace("open_nets 3\n", ""),
    lambda text: text.replace("open _0873_ _1325_/Y", "open _0873_"),
    lambda text: text.replace("open _0873_", "open _0412_"),
    lambda text: text + "Segmentation fault\n",
])
def test_a_damaged_connectivity_report_fails(damage):
    with pytest.raises(flow.ReportError):
        flow.connectivity(damage(connectivity_case("faults")))


# Final report

def test_known_final_report():
    assert flow.finish_setup((CASES / "flow_finish.rpt").read_text()) == pytest.approx(17.0)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("finish report_worst_slack", "finish report_worst"),
    lambda text: text.replace("worst slack max 17.00", "worst slack max 17.0.0"),
    lambda text: text.replace("worst slack max 17.00", ""),
])
def test_a_damaged_final_report_fails(damage):
    with pytest.raises(flow.ReportError):
        flow.finish_setup(damage((CASES / "flow_finish.rpt").read_text()))


# Whole reports folder

def test_a_reports_folder_gives_the_figures(tmp_path):
    result = flow.read_reports(reports(tmp_path))
    assert result["setup_ns"] == pytest.approx(0.017)
    assert result["hold_ns"] == pytest.approx(0.01207)
    assert (result["drc"], result["antenna"], result["unrouted"], result["open"]) == (2, 1, 1, 3)


def test_a_clean_connectivity_report_adds_nothing(tmp_path):
    result = flow.read_reports(reports(tmp_path, **{"6_connectivity__rpt": connectivity_case("clean")}))
    assert (result["unrouted"], result["open"]) == (0, 0)


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_finish.rpt", "5_route_drc.rpt", "drt_antennas.log",
                                  "6_connectivity.rpt"])
def test_a_missing_report_fails(tmp_path, name):
    with pytest.raises(flow.ReportError):
        flow.read_reports(reports(tmp_path, **{name.replace(".", "__"): None}))


def test_a_corner_report_that_disagrees_with_the_final_report_fails(tmp_path):
    folder = reports(tmp_path, **{"6_corner_slack__rpt": corner_report((34.0, 25.31), (1850.42, 12.07))})
    with pytest.raises(flow.ReportError):
        flow.read_reports(folder)
