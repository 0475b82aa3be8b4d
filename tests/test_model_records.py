import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import extract, records  # noqa: E402
from model.extract import RunError  # noqa: E402
from meas_support import run_script  # noqa: E402

CASES = ROOT / "tests/cases/records"
UNIT_NA = 10.33


# HELPERS

def case(offset, code, after):
    output = f"rt_kohm = 4.01e+01\noffset_before_signed_na = {offset + UNIT_NA}\noffset_after_na = {after}\ncode = {code}\n"
    return records.calibration_case(offset, output, UNIT_NA)


def run_records(*args):
    return run_script("model/records.py", *args)


# LINEARITY

def test_transfer_from_dc_sweep():
    # Two single-point bumps on a 40 kOhm line, +3 mV at +2.5 uA and -2 mV at -6 uA, from linearity_dc.sp.
    sweep, current, voltage = extract.table(CASES / "linearity_dc.txt", ["id", "vod"])
    figures = records.transfer_figures(sweep, current, voltage)
    assert figures["gain_kohm"] == pytest.approx(40.0, rel=1e-4)
    assert figures["offset_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["inl_pct"] == pytest.approx(100 * 3e-3 / 0.8, rel=0.01)
    assert figures["inl_input_ua"] == pytest.approx(2.5)


def test_transfer_worst_in_other_order():
    sweep, current, voltage = extract.table(CASES / "linearity_dc.txt", ["id", "vod_swapped"])
    figures = records.transfer_figures(sweep, current, voltage)
    assert figures["inl_pct"] == pytest.approx(100 * 3e-3 / 0.8, rel=0.01)
    assert figures["inl_input_ua"] == pytest.approx(-6.0)


def test_transfer_short_sweep():
    sweep, current, voltage = extract.table(CASES / "linearity_dc.txt", ["id", "vod"])
    with pytest.raises(records.RecordError, match="2000 points in the sweep, 2001 expected"):
        records.transfer_figures(sweep[:-1], current[:-1], voltage[:-1])


def test_transfer_one_sign():
    sweep, current, voltage = extract.table(CASES / "linearity_dc.txt", ["id", "vod"])
    with pytest.raises(records.RecordError, match="must take both signs"):
        records.transfer_figures(sweep, np.abs(current), voltage)


@pytest.mark.parametrize("text, message", [
    (" i-sweep id vod\n -5e-06 -1e-05 -0.4\n -4.995e-06 -9.99e-06 -0.3996O\n", "could not convert"),
    (" i-sweep id\n -5e-06 -1e-05\n 0 0\n", "no column vod"),
])
def test_transfer_garbled_table(tmp_path, text, message):
    path = tmp_path / "linearity.txt"
    path.write_text(text)
    with pytest.raises(RunError, match=message):
        extract.table(path, ["id", "vod"])


def test_transfer_missing_table(tmp_path):
    with pytest.raises(RunError, match="no such file"):
        extract.table(tmp_path / "linearity.txt", ["id", "vod"])


# IDEAL CODE

@pytest.mark.parametrize("offset, code", [
    (325.0, 16),     # 325 - 31 * 10.33 = +4.8 nA, where code 15 would leave -15.9 nA
    (-325.0, 47),
    (155.0, 24),
    (-155.0, 39),
    (1.0, 31),
    (-1.0, 32),
    (1000.0, 0),
    (-1000.0, 63),
])
def test_ideal_code(offset, code):
    assert records.ideal_code(offset, UNIT_NA) == code


def test_ideal_code_scales_with_unit():
    assert records.ideal_code(155.0, 2 * UNIT_NA) == 28
    assert records.ideal_code(155.0, UNIT_NA / 2) == 16


@pytest.mark.parametrize("unit", [0.0, -10.33, float("nan")])
def test_ideal_code_bad_unit(unit):
    with pytest.raises(records.RecordError, match="DAC unit"):
        records.ideal_code(100.0, unit)


# CALIBRATION CASES

def test_case_from_model_log():
    found = records.calibration_case(325.0, (CASES / "calibration_325na.log").read_text(), 10.3295)
    assert found == {
        "offset_na": 325.0,
        "code": 15,
        "ideal_code": 16,
        "ideal_residual_na": pytest.approx(325.0 - 31 * 10.3295),
        "offset_before_signed_na": pytest.approx(335.34456468),
        "offset_after_na": pytest.approx(15.875857331),
        "rt_kohm": pytest.approx(40.125833),
    }


@pytest.mark.parametrize("log, message", [
    ("calibration_garbled.log", "no value printed for code"),
    ("calibration_missing.log", "no value printed for offset_after_na"),
])
def test_case_from_bad_log(log, message):
    with pytest.raises(RunError, match=message):
        records.calibration_case(325.0, (CASES / log).read_text(), 10.3295)


@pytest.mark.parametrize("code, after, message", [
    (15.5, 5.0, "code 15.5 is not a trim code"),
    (64, 5.0, "code 64 is not a trim code"),
    (-1, 5.0, "code -1 is not a trim code"),
    (15, -1.0, "offset_after_na of -1"),
])
def test_case_out_of_range(code, after, message):
    with pytest.raises(records.RecordError, match=message):
        case(325.0, code, after)


def test_case_not_a_number():
    with pytest.raises(RunError, match="no value printed for offset_after_na"):
        case(325.0, 15, "nan")


# CALIBRATION SUMMARY

@pytest.mark.parametrize("order", [1, -1])
def test_summary_worst_either_order(order):
    # Codes one below the ideal 16 and two below the ideal 31, the other two ideal.
    cases = [case(325.0, 15, 15.9), case(20.0, 29, 41.0), case(-40.0, 33, 3.0), case(5.0, 31, 40.0)][::order]
    summary = records.calibration_summary(cases)
    assert summary["cases"] == 4
    assert summary["after_worst_na"] == pytest.approx(41.0)
    assert summary["after_worst_offset_na"] == pytest.approx(20.0)
    assert summary["after_mean_na"] == pytest.approx((15.9 + 41.0 + 3.0 + 40.0) / 4)
    assert summary["after_over_limit"] == 1
    assert summary["codes_not_ideal"] == 2
    assert summary["code_error_largest"] == 2
    assert summary["before_less_injected_na"] == pytest.approx(UNIT_NA)


def test_summary_sign_of_code_error():
    # Code 17 for +325 nA is one above the ideal 16, code 15 one below; both count.
    summary = records.calibration_summary([case(325.0, 17, 25.0), case(325.0, 15, 16.0), case(325.0, 16, 4.8)])
    assert summary["codes_not_ideal"] == 2
    assert summary["code_error_largest"] == 1


def test_summary_empty():
    with pytest.raises(records.RecordError, match="no calibration cases"):
        records.calibration_summary([])


def test_offsets_are_seeded():
    first = records.offsets(39.2)
    assert len(first) == 200
    assert np.array_equal(first, records.offsets(39.2))
    assert np.std(first) == pytest.approx(39.2, rel=0.15)
    assert np.array_equal(records.offsets(2 * 39.2), 2 * first)


# MISMATCH SIGMA

def test_sigma_of_samples():
    # -12.5, 7.5, 27.5 and 47.5 nA: deviations of 30 and 10 nA about 17.5 nA, so sigma = sqrt(2000 / 3).
    sigma, values = records.sample_sigma(CASES / "samples", 4)
    assert values == [-12.5, 7.5, 27.5, 47.5]
    assert sigma == pytest.approx(np.sqrt(2000 / 3))


def test_sigma_from_command_line():
    result = run_records("sigma", CASES / "samples", "--samples", 4)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "offset_sigma_na = 25.8199"


@pytest.mark.parametrize("folder, samples, message", [
    ("samples", 5, "sample runs 1, 2, 3, 4 at tt, 1 to 5 expected"),
    ("samples", 1, "at least 2 samples"),
    ("samples_garbled", 2, "2.75.0e+01 is not a number"),
    ("samples_missing", 2, "0 values of offset_before_signed_na"),
    ("absent", 2, "sample runs none at tt"),
])
def test_sigma_bad_samples(folder, samples, message):
    with pytest.raises(records.RecordError, match=re.escape(message)):
        records.sample_sigma(CASES / folder, samples)
    result = run_records("sigma", CASES / folder, "--samples", samples)
    assert result.returncode == 1
    assert message in result.stderr and result.stdout == ""


def test_calibration_needs_sigma():
    result = run_records("calibration")
    assert result.returncode == 1
    assert "SIGNOFF_OFFSET_SIGMA_NA not set" in result.stderr
