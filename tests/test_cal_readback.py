import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import cal_readback  # noqa: E402
from meas_support import run_script  # noqa: E402

CASE = ROOT / "tests/cases/meas/cal_directed_tt_ff_cold.txt"


# HELPERS

def run_line(corner, offset, signed, rt_kohm=40.0, code=32, after=3.0):
    return (
        f"calibration {corner} offset_na={offset:.1f}: vod_before=0.0001, rt_kohm={rt_kohm}, "
        f"offset_before_signed_na={signed}, offset_before_na={abs(signed)}, offset_after_na={after}, "
        f"cal_time_us=4.4309, code={code}"
    )


def write_runs(tmp_path, lines):
    path = tmp_path / "cal_directed.txt"
    path.write_text("\n".join(lines) + "\nNot a sign-off.\n")
    return path


def run_readback(path, corners, offsets, *extra):
    return run_script("meas/cal_readback.py", path, "--corners", corners, f"--offsets={offsets}", *extra)


def result_column(stdout):
    return [line.split()[-1] for line in stdout.splitlines()[1:-1]]


# RECORDED RUNS

def test_recorded_runs_read_back():
    result = run_readback(CASE, "tt,ff_cold", "-5,5,325")
    assert result.returncode == 0, result.stderr
    assert result_column(result.stdout) == ["pass"] * 6
    assert result.stdout.splitlines()[-1] == "readback_misses = 0"

    cases = cal_readback.compare(cal_readback.parse_runs(CASE.read_text()), ["tt", "ff_cold"], [5.0, 325.0], 5.0)
    readback = {(case["corner"], case["injected_na"]): case["readback_na"] for case in cases}
    assert readback[("tt", 5.0)] == pytest.approx(14.984 - 9.9832)
    assert readback[("ff_cold", 325.0)] == pytest.approx(337.02 - 12.012)


# KNOWN ANSWERS

def test_zero_case_is_taken_out():
    runs = cal_readback.parse_runs("\n".join([run_line("tt", 0, 12.0), run_line("tt", -150, -138.0)]))
    (case,) = cal_readback.compare(runs, ["tt"], [-150.0], 5.0)
    assert case["readback_na"] == pytest.approx(-150.0)
    assert case["error_pct"] == pytest.approx(0.0)
    assert case["passed"]


def test_double_and_swapped_sign_miss(tmp_path):
    path = write_runs(
        tmp_path,
        [run_line("ss_hot", 0, 10.0), run_line("ss_hot", 100, 210.0), run_line("ss_hot", -100, 110.0),
         run_line("ss_hot", 50, 60.0)],
    )
    result = run_readback(path, "ss_hot", "100,-100,50")
    assert result.returncode == 1
    assert result_column(result.stdout) == ["miss", "miss", "pass"]
    assert result.stdout.splitlines()[-1] == "readback_misses = 2"


def test_tolerance_edge():
    runs = cal_readback.parse_runs(
        "\n".join([run_line("tt", 0, 0.0), run_line("tt", 100, 104.9), run_line("tt", -100, -105.1)])
    )
    cases = cal_readback.compare(runs, ["tt"], [100.0, -100.0], 5.0)
    assert [case["passed"] for case in cases] == [True, False]


# BAD INPUT

def test_missing_zero_case_fails(tmp_path):
    path = write_runs(tmp_path, [run_line("tt", 100, 110.0)])
    result = run_readback(path, "tt", "100")
    assert result.returncode == 1
    assert "no zero-offset run at tt" in result.stderr


def test_missing_corner_fails(tmp_path):
    path = write_runs(tmp_path, [run_line("tt", 0, 10.0), run_line("tt", 100, 110.0)])
    result = run_readback(path, "tt,ff_cold", "100")
    assert result.returncode == 1
    assert "ff_cold" in result.stderr


def test_missing_case_fails(tmp_path):
    path = write_runs(tmp_path, [run_line("tt", 0, 10.0), run_line("tt", 100, 110.0)])
    result = run_readback(path, "tt", "100,-100")
    assert result.returncode == 1
    assert "offset_na=-100" in result.stderr


def test_garbled_figure_fails(tmp_path):
    line = run_line("tt", 100, 110.0).replace("rt_kohm=40.0", "rt_kohm 40.0")
    path = write_runs(tmp_path, [run_line("tt", 0, 10.0), line])
    result = run_readback(path, "tt", "100")
    assert result.returncode == 1
    assert "garbled" in result.stderr


def test_missing_figure_fails(tmp_path):
    line = run_line("tt", 100, 110.0).replace("rt_kohm=40.0, ", "")
    path = write_runs(tmp_path, [run_line("tt", 0, 10.0), line])
    result = run_readback(path, "tt", "100")
    assert result.returncode == 1
    assert "rt_kohm" in result.stderr


def test_repeated_run_fails(tmp_path):
    path = write_runs(tmp_path, [run_line("tt", 0, 10.0), run_line("tt", 100, 110.0), run_line("tt", 100, 111.0)])
    result = run_readback(path, "tt", "100")
    assert result.returncode == 1


def test_missing_file_fails(tmp_path):
    result = run_readback(tmp_path / "absent.txt", "tt", "100")
    assert result.returncode == 1
