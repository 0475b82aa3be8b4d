import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import caps  # noqa: E402
from meas_support import run_script  # noqa: E402

CASES = ROOT / "tests" / "cases" / "layout"


@pytest.fixture
def matched():
    return caps.read_capacitors(CASES / "caps_matched.spice")


# VALUES

@pytest.mark.parametrize("text, expected", [("2e-15", 2e-15), ("2.5f", 2.5e-15), ("0.006p", 6e-15),
                                            ("1.2E-15", 1.2e-15), ("40aF", 40e-18)])
def test_values_in_every_notation(text, expected):
    assert caps.farads(text) == pytest.approx(expected)


def test_ground_and_total_of_a_net(matched):
    vip = caps.net_figures(matched, "vip", 3)
    assert vip["supplies"] == pytest.approx([2.0, 0.0])
    assert vip["total"] == pytest.approx(2.0 + 5.1 + 1.0 + 0.5)
    vin = caps.net_figures(matched, "vin", 3)
    assert vin["supplies"] == pytest.approx([2.5, 0.0])
    assert vin["total"] == pytest.approx(2.5 + 2.0 + 1.0 + 1.2)


def test_parallel_elements_add_and_a_net_to_itself_is_left_out(matched):
    assert caps.couplings(matched, "oa_p")["cs"] == pytest.approx(1.25)
    assert "vip" not in caps.couplings(matched, "vip")
    assert caps.couplings(matched, "sense_p")["sense_n"] == pytest.approx(0.4)


def test_largest_couplings_come_first_and_leave_the_supplies_out(matched):
    assert caps.net_figures(matched, "vip", 2)["largest"] == [("tail", pytest.approx(5.1)), ("vin", pytest.approx(1.0))]
    assert [net for net, _ in caps.net_figures(matched, "d1", 3)["largest"]] == ["d2", "vip", "oa_p"]


# MIRROR DIFFERENCE

def test_worst_difference_with_the_first_net_larger(matched):
    # vip has tail 5.1 against 2.0 for vin, and d1 0.5 against d2 1.2 the other way
    difference, net = caps.mirror_difference(matched, ("vip", "vin"))
    assert (difference, net) == (pytest.approx(3.1), "tail")


def test_worst_difference_with_the_second_net_larger(matched):
    # d1 has oa_p 0.3 against nothing, and vip 0.5 against vin 1.2 on d2
    difference, net = caps.mirror_difference(matched, ("d1", "d2"))
    assert (difference, net) == (pytest.approx(-0.7), "vip")


def test_symmetric_pair_has_no_difference(matched):
    assert caps.mirror_difference(matched, ("sense_p", "sense_n"))[0] == pytest.approx(0.0)


def test_report_from_the_command_line():
    result = run_script("layout/caps.py", CASES / "caps_matched.spice", "--largest", "2")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[1].split()[:6] == ["vip", "2.00", "0.00", "8.60", "tail", "5.10,"]
    assert "mirror difference +3.10 fF (vip to tail" in result.stdout
    assert "mirror difference -0.70 fF (d1 to vip" in result.stdout


# BAD INPUT

@pytest.mark.parametrize("case, message", [("caps_no_sense_n.spice", "sense_n"), ("caps_garbled.spice", "2x15"),
                                           ("caps_no_value.spice", "without a value"),
                                           ("caps_none.spice", "no capacitors"),
                                           ("missing.spice", "No such file")])
def test_bad_netlist_fails(case, message):
    with pytest.raises(SystemExit) as stop:
        caps.main([str(CASES / case)])
    assert message in str(stop.value)


def test_bad_netlist_fails_from_the_command_line():
    result = run_script("layout/caps.py", CASES / "caps_garbled.spice")
    assert result.returncode != 0
    assert result.stdout == ""
