import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402
from meas_support import run_script  # noqa: E402

CASES = ROOT / "tests/cases/flow"
UNITS = " time 1ns\n capacitance 1pF\n resistance 1kohm\n"


# HELPERS

FLOP = "(rising edge-triggered flip-flop clocked by clk)"
INPUT = "(input port clocked by clk)"


def path_block(corner, path_type, slack, state=None, start=f"count[0]$_DFF_PN0_ {FLOP}",
               end=f"count[1]$_DFF_PN0_ {FLOP}"):
    state = state or ("MET" if slack >= 0 else "VIOLATED")
    return (
        f"Startpoint: {start}\n"
        f"Endpoint: {end}\n"
        "Path Group: clk\n"
        f"Path Type: {path_type}\n"
        f"Corner: {corner}\n\n"
        "-------------------------------------------------------------\n"
        f"{slack:19.4f}   slack ({state})\n\n\n"
    )


def timing_report(*blocks, units=UNITS):
    return units + "\n" + "".join(blocks)


def all_paths(slow_setup, slow_hold, fast_setup, fast_hold):
    return [
        path_block("slow", "max", slow_setup),
        path_block("slow", "min", slow_hold),
        path_block("fast", "max", fast_setup),
        path_block("fast", "min", fast_hold),
    ]


CLEAN = all_paths(40.0, 0.3, 70.0, 0.1)


def comp_block(corner, path_type, slack, **options):
    return path_block(corner, path_type, slack, start=f"comp {INPUT}", end=f"trim[4]$_DFFE_PN0P_ {FLOP}", **options)


def run_figures(timing, drc, *extra):
    return run_script("flow/flow_figures.py", "--corners", "slow,fast", "--timing", timing, "--drc", drc, *extra)


# KNOWN ANSWERS

def test_recorded_reports():
    result = run_figures(CASES / "corner_slack.rpt", CASES / "route_drc.rpt", "--inputs", "comp")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 76.3814",
        "hold_slack_ns = 0.1670",
        "comp_setup_slack_slow_ns = 78.6646",
        "comp_hold_slack_slow_ns = 0.8764",
        "comp_setup_slack_fast_ns = 79.4956",
        "comp_hold_slack_fast_ns = 0.4749",
        "register_setup_slack_slow_ns = 95.0903",
        "register_hold_slack_slow_ns = 0.6559",
        "register_setup_slack_fast_ns = 98.4135",
        "register_hold_slack_fast_ns = 0.1670",
        "route_violations = 3",
    ]


def test_recorded_wrapped_flop_names():
    paths = flow_figures.path_slacks((CASES / "corner_slack.rpt").read_text())
    sources = [path["source"] for path in paths]
    assert len(sources) == 16
    assert sources.count("register") == 6
    assert sources.count("comp") == 4
    assert sources.count("rst_n") == 4
    assert sources.count(None) == 2


def test_worst_group_within_a_corner():
    text = timing_report(
        path_block("slow", "max", 76.5313),
        path_block("slow", "max", 12.2876),
        path_block("slow", "min", 1.2834),
        path_block("slow", "min", 0.9865),
        path_block("fast", "max", 80.0),
        path_block("fast", "min", 2.0),
    )
    figures = flow_figures.worst_slacks(text, ["slow", "fast"])
    assert figures["setup_slack_ns"] == pytest.approx(12.2876)
    assert figures["hold_slack_ns"] == pytest.approx(0.9865)
    assert figures["register_setup_slack_slow_ns"] == pytest.approx(12.2876)
    assert figures["register_hold_slack_fast_ns"] == pytest.approx(2.0)


@pytest.mark.parametrize("reverse", [False, True], ids=["slow_first", "fast_first"])
def test_each_source_at_each_corner(reverse):
    blocks = [
        path_block("slow", "max", 30.0, start=f"rst_n {INPUT}", end="count[1]$_DFF_PN0_ (recovery check against rising-edge clock clk)"),
        path_block("slow", "max", 90.0),
        path_block("slow", "max", 95.0),
        comp_block("slow", "max", 60.0),
        path_block("slow", "min", 0.9),
        comp_block("slow", "min", 0.4),
        path_block("fast", "max", 97.0),
        comp_block("fast", "max", 80.0),
        path_block("fast", "min", 0.2),
        path_block("fast", "min", 0.6),
        comp_block("fast", "min", 0.3),
        comp_block("fast", "min", 0.5),
    ]
    text = timing_report(*(blocks[::-1] if reverse else blocks))
    figures = flow_figures.worst_slacks(text, ["slow", "fast"], ["comp"])
    assert figures == {
        "setup_slack_ns": pytest.approx(30.0),
        "hold_slack_ns": pytest.approx(0.2),
        "comp_setup_slack_slow_ns": pytest.approx(60.0),
        "comp_hold_slack_slow_ns": pytest.approx(0.4),
        "comp_setup_slack_fast_ns": pytest.approx(80.0),
        "comp_hold_slack_fast_ns": pytest.approx(0.3),
        "register_setup_slack_slow_ns": pytest.approx(90.0),
        "register_hold_slack_slow_ns": pytest.approx(0.9),
        "register_setup_slack_fast_ns": pytest.approx(97.0),
        "register_hold_slack_fast_ns": pytest.approx(0.2),
    }


def test_wrapped_descriptions():
    start = f"bit_mask[3]$_DFFE_PN0P_\n            {FLOP}"
    end = f"cal$_DFF_PN1_\n          {FLOP}"
    text = timing_report(*CLEAN, path_block("slow", "max", 12.5, start=start, end=end))
    assert flow_figures.worst_slacks(text, ["slow", "fast"])["register_setup_slack_slow_ns"] == pytest.approx(12.5)


@pytest.mark.parametrize("reverse", [False, True], ids=["slow_first", "fast_first"])
@pytest.mark.parametrize(
    "slacks, setup, hold",
    [
        ((40.0, 0.30, 70.0, 0.12), 40.0, 0.12),
        ((70.0, 0.12, 40.0, 0.30), 40.0, 0.12),
    ],
    ids=["setup_slow_hold_fast", "setup_fast_hold_slow"],
)
def test_worst_of_the_two_corners(slacks, setup, hold, reverse):
    blocks = all_paths(*slacks)
    text = timing_report(*(blocks[::-1] if reverse else blocks))
    figures = flow_figures.worst_slacks(text, ["slow", "fast"])
    assert figures["setup_slack_ns"] == pytest.approx(setup)
    assert figures["hold_slack_ns"] == pytest.approx(hold)


def test_violations_stay_negative():
    text = timing_report(*all_paths(-1.25, 0.2, 5.0, 0.0)).replace("0.0000   slack (MET)", "-0.0000   slack (VIOLATED)")
    figures = flow_figures.worst_slacks(text, ["slow", "fast"])
    assert figures["setup_slack_ns"] == pytest.approx(-1.25)
    assert figures["hold_slack_ns"] < 0


def test_route_violations_counted():
    assert flow_figures.route_violations((CASES / "route_drc.rpt").read_text()) == 3
    assert flow_figures.route_violations("") == 0


# BROKEN REPORTS

@pytest.mark.parametrize(
    "text",
    [
        timing_report(*CLEAN, units=" time 1ps\n"),
        timing_report(*CLEAN, units=""),
        timing_report(*CLEAN[:3]),
        timing_report(path_block("slow", "max", 40.0), path_block("slow", "min", 0.3)),
        timing_report(*CLEAN, path_block("typical", "max", 50.0)),
        timing_report(*CLEAN, path_block("fast", "min", -0.4, state="MET")),
        timing_report(*CLEAN, path_block("fast", "max", 0.4, state="VIOLATED")),
        timing_report(),
        "No paths found.\n",
        timing_report(*CLEAN[:3], path_block("fast", "min", 0.1, start=f"cal_en {INPUT}")),
        timing_report(*CLEAN, units=UNITS + "Startpoint: count[0]$_DFF_PN0_\nPath Type: max\nCorner: slow\n 1.0000   slack (MET)\n"),
    ],
    ids=[
        "ps",
        "no_units",
        "no_fast_hold",
        "no_fast",
        "other_corner",
        "negative_met",
        "positive_violated",
        "no_paths",
        "no_paths_found",
        "no_fast_register_hold",
        "no_endpoint",
    ],
)
def test_broken_timing_report_fails(text):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slacks(text, ["slow", "fast"])


@pytest.mark.parametrize("missing", [("slow", "max"), ("fast", "min")], ids=["slow_setup", "fast_hold"])
def test_missing_input_paths_fail(missing):
    blocks = [comp_block(corner, path_type, 1.0) for corner in ("slow", "fast") for path_type in ("max", "min")
              if (corner, path_type) != missing]
    text = timing_report(*CLEAN, *blocks)
    assert flow_figures.worst_slacks(text, ["slow", "fast"])
    with pytest.raises(flow_figures.ReportError, match="comp"):
        flow_figures.worst_slacks(text, ["slow", "fast"], ["comp"])


def test_cut_timing_report_fails(tmp_path):
    text = (CASES / "corner_slack.rpt").read_text()
    cut = tmp_path / "cut.rpt"
    cut.write_text(text[: text.rindex("slack (MET)") - 20])
    result = run_figures(cut, CASES / "route_drc.rpt")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize(
    "text",
    [
        "[INFO DRT-0199]   Number of violations = 0.\n",
        "\tsrcs: net:_047_ net:bit_mask\\[3\\]\n",
        "violation type:\n",
    ],
    ids=["log_line", "detail_without_violation", "empty_type"],
)
def test_broken_drc_report_fails(text):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations(text)


@pytest.mark.parametrize("missing", ["timing", "drc"])
def test_missing_report_fails(tmp_path, missing):
    reports = {"timing": CASES / "corner_slack.rpt", "drc": CASES / "route_drc.rpt"}
    reports[missing] = tmp_path / "absent.rpt"
    result = run_figures(reports["timing"], reports["drc"])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.rpt" in result.stderr
