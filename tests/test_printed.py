import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.printed import printed_runs  # noqa: E402


class ParseError(Exception):
    pass


def test_figures_by_corner_and_value():
    text = "noise\nbench tt level=-5: a=1.5, b=-2e-3\nbench ff_cold level=10.0: a=3\nother tt level=1: a=9\n"
    runs = printed_runs(text, "bench", "level", ParseError)
    assert runs == {("tt", -5.0): {"a": 1.5, "b": -0.002}, ("ff_cold", 10.0): {"a": 3.0}}


@pytest.mark.parametrize(
    "text",
    ["bench tt level=1: a=1 b=2", "bench tt level=1: a=1ns", "bench tt level=x: a=1", "bench tt level=1: a=1\nbench tt level=1.0: a=2"],
    ids=["missing_comma", "unit_suffix", "garbled_value", "twice"],
)
def test_garbled_or_repeated_runs_fail(text):
    with pytest.raises(ParseError):
        printed_runs(text, "bench", "level", ParseError)
