import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import extract, fit, gm_window, ppf_gain, sar_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# TRANSCONDUCTANCE FIT

def test_transconductance_of_a_known_cubic_with_offset():
    v = np.linspace(-0.06, 0.06, 121)
    gm, k3, vos = 640e-6, -12.0, 1.5e-3
    i = gm * ((v + vos) + k3 * (v + vos) ** 3)
    params = fit.transconductance(v, i, 0.03)
    assert params["gm_eff"] == pytest.approx(gm, rel=1e-6)
    assert params["k3"] == pytest.approx(k3, rel=1e-4)
    assert params["vos"] == pytest.approx(vos, rel=1e-3)


def test_transconductance_keeps_the_sign_of_the_offset_and_cubic():
    v = np.linspace(-0.06, 0.06, 121)
    i = 500e-6 * ((v - 2e-3) + 8.0 * (v - 2e-3) ** 3)
    params = fit.transconductance(v, i, 0.03)
    assert params["vos"] == pytest.approx(-2e-3, rel=1e-3)
    assert params["k3"] == pytest.approx(8.0, rel=1e-4)


def test_transconductance_with_the_cubic_held_at_zero():
    v = np.linspace(-0.06, 0.06, 121)
    i = 640e-6 * (v - 12.0 * v ** 3)
    params = fit.transconductance(v, i, 0.02, held=("k3",))
    assert params["k3"] == 0.0
    # The line through a falling cubic over +-20 mV reads a slope 0.3 % low
    assert params["gm_eff"] == pytest.approx(638.07e-6, rel=1e-4)


def test_polynomial_over_chosen_powers():
    x = np.linspace(-0.4, 0.4, 41)
    terms = fit.polynomial(x, 3e-3 - 2.0 * x ** 2 + 0.5 * x ** 5, [0, 2, 5])
    assert terms[0] == pytest.approx(3e-3, rel=1e-9)
    assert terms[2] == pytest.approx(-2.0, rel=1e-9)
    assert terms[5] == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(fit.FitError, match="no extent"):
        fit.polynomial(np.zeros(5), np.ones(5), [0, 1])


def test_inverted_transconductance_fails():
    v = np.linspace(-0.06, 0.06, 121)
    with pytest.raises(fit.FitError):
        fit.transconductance(v, -640e-6 * v, 0.03)


def test_transconductance_refuses_garbled_data():
    v = np.linspace(-0.06, 0.06, 121)
    i = 640e-6 * v
    i[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.transconductance(v, i, 0.03)
    with pytest.raises(fit.FitError):
        fit.transconductance(v[:3], i[:3], 0.03)
    with pytest.raises(fit.FitError):
        fit.transconductance(v[::-1], 640e-6 * v[::-1], 0.03)


def test_output_conductance_of_a_known_resistance():
    v = np.linspace(-0.4, 0.4, 41)
    r, k3, k5 = 250e3, 0.06, 1.5
    params = fit.output_conductance(v, -(v + k3 * v ** 3 + k5 * v ** 5) / r + 1e-8 * v ** 2)
    assert params["r_out"] == pytest.approx(r, rel=1e-6)
    assert params["k3_out"] == pytest.approx(k3, rel=1e-4)
    assert params["k5_out"] == pytest.approx(k5, rel=1e-4)
    params = fit.output_conductance(v, -(v - k3 * v ** 3 - k5 * v ** 5) / r)
    assert params["k3_out"] == pytest.approx(-k3, rel=1e-4)
    assert params["k5_out"] == pytest.approx(-k5, rel=1e-4)
    with pytest.raises(fit.FitError):
        fit.output_conductance(v, v / r)


def test_output_conductance_with_a_term_held_at_zero():
    v = np.linspace(-0.4, 0.4, 41)
    r = 250e3
    params = fit.output_conductance(v, -(v + 0.06 * v ** 3) / r, held=("k5_out",))
    assert params["k5_out"] == 0.0
    assert params["k3_out"] == pytest.approx(0.06, rel=1e-6)
    params = fit.output_conductance(v, -(v + 0.06 * v ** 3 + 1.5 * v ** 5) / r, held=("k3_out",))
    assert params["k3_out"] == 0.0
    assert params["r_out"] == pytest.approx(r, rel=0.1)


def swing_grid(k4_od, levels=17, vos=1.5e-3, tilt=0.0, k_in=0.0):
    v_in, v_out = np.meshgrid(np.linspace(-0.03, 0.03, 61), np.linspace(-0.4, 0.4, levels))
    v_in, v_out = v_in.ravel(), v_out.ravel()
    gm = 640e-6 * (1 - k4_od * v_out ** 4 + tilt * v_out)
    drive = (v_in + vos) - 12.0 * (v_in + vos) ** 3
    conductance = (1 - k_in * (v_in + vos) ** 2) / 250e3
    return v_in, v_out, gm * drive - conductance * v_out - 0.06 * v_out ** 3 / 250e3


def test_output_swing_of_a_known_fall():
    v_in, v_out, i_out = swing_grid(0.012, k_in=25.0)
    params = fit.output_swing(v_in, v_out, i_out, -1.5e-3, 0.02, 250e3)
    assert params["k4_od"] == pytest.approx(0.012, rel=1e-3)
    assert params["k_in"] == pytest.approx(25.0, rel=1e-3)
    assert "k_od" not in params


def test_output_swing_keeps_the_sign_and_ignores_a_tilt():
    v_in, v_out, i_out = swing_grid(-0.03, tilt=0.01, k_in=-4.0)
    params = fit.output_swing(v_in, v_out, i_out, -1.5e-3, 0.02, 250e3)
    assert params["k4_od"] == pytest.approx(-0.03, rel=1e-3)
    assert params["k_in"] == pytest.approx(-4.0, rel=1e-3)


def test_output_swing_with_terms_held_at_zero():
    v_in, v_out, i_out = swing_grid(0.012, k_in=25.0)
    params = fit.output_swing(v_in, v_out, i_out, -1.5e-3, 0.02, 250e3, held=("k_in",))
    assert params["k_in"] == 0.0
    assert params["k4_od"] == pytest.approx(0.012, rel=1e-3)
    params = fit.output_swing(v_in, v_out, i_out, -1.5e-3, 0.02, 250e3, held=("k4_od",))
    assert params["k4_od"] == 0.0
    assert params["k_in"] == pytest.approx(25.0, rel=1e-3)


def test_output_swing_reads_no_cross_term_from_the_input_square():
    v_in, v_out, i_out = swing_grid(0.012)
    i_out = i_out + 3e-3 * (v_in + 1.5e-3) ** 2 + 1e-6 * v_out ** 2
    assert fit.output_swing(v_in, v_out, i_out, -1.5e-3, 0.02, 250e3)["k_in"] == pytest.approx(0.0, abs=1e-6)


def test_output_swing_refuses_a_thin_or_garbled_grid():
    v_in, v_out, i_out = swing_grid(0.012, levels=4)
    with pytest.raises(fit.FitError, match="output levels"):
        fit.output_swing(v_in, v_out, i_out, -1.5e-3, 0.02, 250e3)
    v_in, v_out, i_out = swing_grid(0.012)
    i_out[100] = np.nan
    with pytest.raises(fit.FitError, match="not a number"):
        fit.output_swing(v_in, v_out, i_out, -1.5e-3, 0.02, 250e3)
    with pytest.raises(fit.FitError, match="differ in length"):
        fit.output_swing(v_in, v_out[:-1], i_out, -1.5e-3, 0.02, 250e3)
    with pytest.raises(fit.FitError, match="fewer than 7 points"):
        fit.output_swing(v_in, v_out, np.nan_to_num(i_out), -1.5e-3, 0.002, 250e3)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.output_swing(v_in, v_out, -np.nan_to_num(i_out), -1.5e-3, 0.02, 250e3)


# OUTPUT COMMON MODE

def test_common_mode_of_a_known_fall():
    v_od = np.linspace(-0.4, 0.4, 41)
    params = fit.common_mode(v_od, 4e-3 - 0.9 * v_od ** 4 + 1e-3 * v_od + 2e-2 * v_od ** 3)
    assert params["cm_offset"] == pytest.approx(4e-3, rel=1e-6)
    assert params["k4_cm"] == pytest.approx(0.9, rel=1e-6)
    assert "k_cm" not in params
    params = fit.common_mode(v_od, -2e-3 + 0.3 * v_od ** 4)
    assert params["cm_offset"] == pytest.approx(-2e-3, rel=1e-6)
    assert params["k4_cm"] == pytest.approx(-0.3, rel=1e-6)


def test_common_mode_with_the_fall_held_at_zero():
    v_od = np.linspace(-0.4, 0.4, 41)
    params = fit.common_mode(v_od, 4e-3 - 0.9 * v_od ** 4, held=("k4_cm",))
    assert params["k4_cm"] == 0.0
    # The constant takes the mean of the fall that is no longer fitted
    assert params["cm_offset"] == pytest.approx(4e-3 - 0.9 * np.mean(v_od ** 4), rel=1e-6)


def test_common_mode_refuses_garbled_or_one_sided_sweeps():
    v_od = np.linspace(-0.4, 0.4, 41)
    v_cm = 4e-3 - 0.9 * v_od ** 4
    broken = v_cm.copy()
    broken[7] = np.nan
    with pytest.raises(fit.FitError, match="not a number"):
        fit.common_mode(v_od, broken)
    with pytest.raises(fit.FitError, match="points"):
        fit.common_mode(v_od[:5], v_cm[:5])
    with pytest.raises(fit.FitError, match="cross zero"):
        fit.common_mode(v_od[21:], v_cm[21:])
    with pytest.raises(fit.FitError, match="monotonically"):
        fit.common_mode(v_od[::-1], v_cm)


def level_grid(slope, relative, sweep=0.02, levels=9):
    x, level = np.meshgrid(np.linspace(-sweep, sweep, 9), np.linspace(-0.04, 0.04, levels))
    x, level = x.ravel(), level.ravel() + 1e-9 * np.sin(np.arange(x.size))
    return x, level, slope * (1 + relative * level + 2.0 * level ** 2) * x + 1e-7 * level


def test_transconductance_against_a_known_common_mode_fall():
    v_id, v_cm, i_od = level_grid(735e-6, -0.126, sweep=0.002)
    assert fit.transconductance_against_common_mode(v_id, v_cm, i_od)["k_gm_cm"] == pytest.approx(-0.126, rel=1e-6)
    held = fit.transconductance_against_common_mode(v_id, v_cm, i_od, held=("k_gm_cm",))
    assert held["k_gm_cm"] == 0.0
    v_id, v_cm, i_od = level_grid(735e-6, 0.05, sweep=0.002)
    assert fit.transconductance_against_common_mode(v_id, v_cm, i_od)["k_gm_cm"] == pytest.approx(0.05, rel=1e-6)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.transconductance_against_common_mode(v_id, v_cm, -i_od)


def test_common_mode_levels_refuse_a_thin_or_garbled_grid():
    v_id, v_cm, i_od = level_grid(735e-6, -0.126, sweep=0.002, levels=2)
    with pytest.raises(fit.FitError, match="common-mode levels"):
        fit.transconductance_against_common_mode(v_id, v_cm, i_od)
    v_id, v_cm, i_od = level_grid(735e-6, -0.126, sweep=0.002)
    with pytest.raises(fit.FitError, match="common-mode levels"):
        fit.transconductance_against_common_mode(v_id, np.abs(v_cm), i_od)
    i_od[12] = np.inf
    with pytest.raises(fit.FitError, match="not a number"):
        fit.transconductance_against_common_mode(v_id, v_cm, i_od)
    with pytest.raises(fit.FitError, match="differ in length"):
        fit.transconductance_against_common_mode(v_id, v_cm[:-1], i_od)


# AC FITS

def test_capacitance_at_a_frequency():
    f = np.logspace(5, 9, 81)
    y = 1 / 250e3 + 2j * math.pi * f * 80e-15
    assert fit.capacitance(f, y, 1e6) == pytest.approx(80e-15, rel=1e-9)
    assert fit.capacitance(f, -y, 1e6) == pytest.approx(-80e-15, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.capacitance(f[:10], y[:10], 1e9)


def test_conductance_at_a_frequency():
    f = np.logspace(5, 9, 81)
    y = 67e-6 + 2j * math.pi * f * 2e-15
    assert fit.conductance(f, y, 1e6) == pytest.approx(67e-6, rel=1e-9)
    assert fit.conductance(f, -y, 1e6) == pytest.approx(-67e-6, rel=1e-9)
    with pytest.raises(fit.FitError, match="no frequency"):
        fit.conductance(f[:10], y[:10], 1e9)
    y[40] = np.nan
    with pytest.raises(fit.FitError, match="not a number"):
        fit.conductance(f, y, 1e6)
    with pytest.raises(fit.FitError, match="no admittance"):
        fit.conductance([], [], 1e6)


def test_single_pole_of_a_known_response():
    f = np.logspace(5, 9, 81)
    response = 640e-6 / (1 + 1j * f / 63e6)
    assert fit.single_pole(f, response, 3e6, 30e6) == pytest.approx(63e6, rel=1e-6)
    assert fit.single_pole(f, response, 3e6, 30e6) != pytest.approx(126e6, rel=0.1)
    with pytest.raises(fit.FitError):
        fit.single_pole(f, np.conj(response), 3e6, 30e6)


def test_ppf_ratio_and_thd_error():
    assert fit.ppf_ratio(81e-6, 135e-6) == pytest.approx(0.6)
    with pytest.raises(fit.FitError):
        fit.ppf_ratio(81e-6, 0.0)
    assert fit.thd_error(-79.9, -78.7) == pytest.approx(1.2)
    assert fit.thd_error(-78.7, -79.9) == pytest.approx(1.2)


# TERMS HELD AT ZERO

def test_held_terms_read_and_refused():
    assert extract.held_terms("") == ()
    assert extract.held_terms("k3") == ("k3",)
    assert extract.held_terms("k_in+k4_cm") == ("k_in", "k4_cm")
    with pytest.raises(extract.RunError, match="no shape term k_gm"):
        extract.held_terms("k_gm")
    with pytest.raises(extract.RunError, match="no shape term"):
        extract.held_terms("k3,k_in")
    with pytest.raises(extract.RunError, match="no shape term k_od"):
        extract.held_terms("k_od")


def test_model_card_names_the_held_terms():
    text = (ROOT / "model" / "birch_column.va").read_text()
    module = text[text.index("module birch_column_ota"):text.index("endmodule")]
    params = {name: 1.0 for name in re.findall(r"parameter real (\w+)", module)}
    assert "held at zero" not in extract.model_card(params, 10.3e-9)
    assert "with k_in held at zero" in extract.model_card(params, 10.3e-9, ("k_in",)).splitlines()[0]


# NETLIST AND OUTPUT PARSING

def test_ppf_devices_found_by_connection():
    devices = extract.ppf_devices(CASES / "ota_extracted.spice")
    assert [name for name, model in devices[("diode", "d1")]] == ["x1", "x4"]
    assert [name for name, model in devices[("cross", "d1")]] == ["x2"]
    assert [name for name, model in devices[("diode", "d2")]] == ["x3"]
    assert [name for name, model in devices[("cross", "d2")]] == ["x5"]
    lines = extract.probe_lines(devices)
    assert "let gm_diode_d1 = @m.xota.x1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xota.x4.msky130_fd_pr__pfet_01v8_lvt[gm]" in lines


def test_ppf_devices_missing_fails(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota vdd vss d1 d2\nX1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1\n.ends\n")
    with pytest.raises(extract.RunError, match="no cross on d1"):
        extract.ppf_devices(netlist)
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(extract.RunError, match="no subcircuit ota"):
        extract.ppf_devices(netlist)


def test_table_reads_named_columns():
    sweep, value = extract.table(CASES / "dc_table.txt", ["i_od"])
    assert list(sweep) == [-0.001, 0.0, 0.001]
    assert list(value) == [-6.4e-07, 0.0, 6.4e-07]


def test_table_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(extract.RunError, match="no such file"):
        extract.table(tmp_path / "none.txt", ["i_od"])
    with pytest.raises(extract.RunError, match="no column"):
        extract.table(CASES / "dc_table.txt", ["y_re"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("v-sweep i_od\n0.0 1e-6\n0.001 oops\n")
    with pytest.raises(extract.RunError):
        extract.table(garbled, ["i_od"])


def test_printed_values_and_missing_ones():
    output = "gm_diode_d1 = 1.38e-04\nnoise line\ni_unit_na = 1.0329e+01\n"
    assert extract.printed(output, ["i_unit_na"], "deck") == {"i_unit_na": 10.329}
    with pytest.raises(extract.RunError, match="volts_per_unit"):
        extract.printed(output, ["volts_per_unit"], "deck")


# MODEL CARD

def test_model_card_names_every_parameter_of_the_module():
    text = (ROOT / "model" / "birch_column.va").read_text()
    module = text[text.index("module birch_column_ota"):text.index("endmodule")]
    declared = set(re.findall(r"parameter real (\w+)", module))
    params = {name: 1.0 for name in declared}
    card = extract.model_card(params, 10.3e-9)
    written = set(re.findall(r"(\w+)=", card.splitlines()[1]))
    assert written <= declared
    assert written >= declared - {"v_edge", "v_knee", "g_edge"}
    with pytest.raises(KeyError):
        extract.model_card({name: 1.0 for name in declared - {"k4_cm"}}, 10.3e-9)
    assert set(extract.TERMS) <= declared


# HOLDS AT THE EDGES OF THE FITTED RANGES

OSDI = ROOT / "build" / "model" / "birch_column.osdi"

HOLD_DECK = """* holds of the OTA model over the output swing
.model ota birch_column_ota r_out=250e3 k3_out=0.5 k5_out=0 g_cm=1e-4 cm_offset=0 k4_cm=2 v_out_fit=0.4 g_edge=1e-12
.options reltol=1e-7 abstol=1e-16 vntol=1e-10
vdd vdd 0 1.8
vc c 0 0.9
vx x 0 0
ep drive_p c x 0 0.5
en drive_n c x 0 -0.5
vmp drive_p oap 0
vmn drive_n oan 0
nota vdd 0 c c oap oan c ota
.control
set wr_singlescale
set wr_vecnames
dc vx -1.2 1.2 0.005
let i_diff = i(vmp) - i(vmn)
let i_sum = i(vmp) + i(vmn)
wrdata holds.txt i_diff i_sum
.endc
.end
"""


def even_held(x, reach, c2, c4):
    """The model's even term, from its definition: the polynomial inside, a tanh of matching slope beyond."""
    x = np.abs(x)
    inside = c2 * x ** 2 + c4 * x ** 4
    width = 0.25 * reach
    value = c2 * reach ** 2 + c4 * reach ** 4
    slope = 2 * c2 * reach + 4 * c4 * reach ** 3
    return np.where(x <= reach, inside, value + slope * width * np.tanh((x - reach) / width))


@pytest.fixture(scope="module")
def holds(tmp_path_factory):
    assert OSDI.is_file(), f"{OSDI} not built; run make osdi"
    folder = tmp_path_factory.mktemp("holds")
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\n")
    (folder / "holds.sp").write_text(HOLD_DECK)
    done = subprocess.run(["ngspice", "-b", "holds.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return extract.table(folder / "holds.txt", ["i_diff", "i_sum"])


def test_output_conductance_follows_its_polynomial_and_then_its_hold(holds):
    v_od, i_diff, i_sum = holds
    expected = (1 + even_held(v_od, 0.4, 0.5, 0.0)) * v_od / 250e3
    assert np.allclose(i_diff, expected, rtol=1e-6, atol=1e-12)
    # Inside the range the cubic term is there with its sign, and beyond it saturates at 1.5 times its edge value
    at = np.argmin(np.abs(v_od - 0.3))
    assert i_diff[at] == pytest.approx((1 + 0.5 * 0.09) * 0.3 / 250e3, rel=1e-6)
    assert even_held(np.array([1.2]), 0.4, 0.5, 0.0)[0] == pytest.approx(1.5 * 0.08, rel=1e-3)


def test_common_mode_fall_follows_its_polynomial_and_then_its_hold(holds):
    v_od, i_diff, i_sum = holds
    assert np.allclose(i_sum, 2 * 1e-4 * even_held(v_od, 0.4, 0.0, 2.0), rtol=1e-6, atol=1e-12)
    at = np.argmin(np.abs(v_od + 0.3))
    assert i_sum[at] == pytest.approx(2 * 1e-4 * 2.0 * 0.3 ** 4, rel=1e-6)


def test_holds_leave_no_kink_at_the_edges(holds):
    v_od, i_diff, i_sum = holds
    step = v_od[1] - v_od[0]
    for current in (i_diff, i_sum):
        slope = np.diff(current) / step
        curvature = np.abs(np.diff(slope)) / step
        # A kink would show as one jump of the slope at +-0.4 V, against the smooth change beside it
        for edge in (-0.4, 0.4):
            near = np.abs(v_od[1:-1] - edge) < 0.02
            assert curvature[near].max() < 3 * curvature[np.abs(v_od[1:-1]) < 0.38].max()


# LOGIC BENCH EXPECTATIONS

def test_ideal_code_beside_the_major_carry_and_ends():
    assert sar_bench.ideal_code(-0.3) == 32
    assert sar_bench.ideal_code(0.3) == 31
    assert sar_bench.ideal_code(31.7) == 16
    assert sar_bench.ideal_code(32.3) == 15
    assert sar_bench.ideal_code(-150.0) == 63
    assert sar_bench.ideal_code(150.0) == 0


def test_ideal_code_falls_as_the_offset_rises():
    offsets = np.linspace(-70, 70, 561)
    codes = [sar_bench.ideal_code(x) for x in offsets]
    assert all(a >= b for a, b in zip(codes, codes[1:]))
    for x in offsets:
        code = sar_bench.ideal_code(x)
        if 0 < code < 63:
            assert abs(x + 2 * code - 63) <= 1 + 1e-9


def test_cases_sit_beside_every_bit_threshold():
    offsets = sar_bench.cases()
    assert len(offsets) >= 20
    for code in (32, 16, 48, 24, 56, 28, 60, 30, 2, 31, 63, 1):
        edge = sar_bench.threshold(code)
        below = [x for x in offsets if edge - 0.5 < x < edge]
        above = [x for x in offsets if edge < x < edge + 0.5]
        assert below and above
        assert sar_bench.ideal_code(below[0]) == code
        assert sar_bench.ideal_code(above[0]) == code - 1
    assert min(offsets) < -64 and max(offsets) > 64


def test_judge_flags_code_and_timing():
    good = (sar_bench.ENABLE_TO_EDGE + sar_bench.SCHEDULE_CYCLES * sar_bench.CLOCK_PERIOD) * 1e6 + 0.001
    assert sar_bench.judge(0.3, 31, good) == []
    assert len(sar_bench.judge(0.3, 32, good)) == 1
    assert len(sar_bench.judge(0.3, 31, good + 0.1)) == 1
    assert len(sar_bench.judge(0.3, 31, good - 0.1)) == 1


# GM WINDOW

def test_crossing_in_both_directions():
    gm = [100, 200, 300, 400]
    assert gm_window.crossing(gm, [4.0, 6.0, 7.0, 8.0], 5.0, rising=True) == pytest.approx(150)
    assert gm_window.crossing(gm, [60.0, 58.0, 54.0, 50.0], 55.0, rising=False) == pytest.approx(275)
    with pytest.raises(fit.FitError):
        gm_window.crossing(gm, [6.0, 7.0, 8.0, 9.0], 5.0, rising=True)
    with pytest.raises(fit.FitError):
        gm_window.crossing(gm, [6.0, 7.0], 5.0, rising=True)


# OTA WITHOUT ITS CROSS-COUPLED LOADS

def test_without_cross_drops_only_the_cross_coupled_devices():
    netlist = CASES / "ota_extracted.spice"
    text, removed = ppf_gain.without_cross(netlist, extract.ppf_devices(netlist))
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert removed == 2
    assert names == ["X0", "X1", "X3", "X4", "X6", "X7", "X8"]


def test_without_cross_refuses_a_continued_device_line(tmp_path):
    netlist = tmp_path / "ota.spice"
    text = (CASES / "ota_extracted.spice").read_text().replace(
        "X2 vdd d2 d1 vdd sky130_fd_pr__pfet_01v8_lvt", "X2 vdd d2 d1 vdd sky130_fd_pr__pfet_01v8_lvt\nX2 vdd d2 d1 vdd sky130_fd_pr__pfet_01v8_lvt")
    netlist.write_text(text)
    with pytest.raises(extract.RunError, match="one line each"):
        ppf_gain.without_cross(netlist, extract.ppf_devices(netlist))


# DECK EXPANSION

def test_expand_puts_the_model_top_in_place_of_the_transistors():
    lines = extract.expand(ROOT / "benches" / "thd.sp", extract.ON_MODEL, {"ota", "dac"})
    text = "\n".join(lines)
    assert "nota vdd vss inp inn oa_p oa_n vcm birch_ota" in text
    assert "xota vdd vss" not in text
    assert "xdut.xbias" not in text
    assert not any(line.startswith("* thd:") for line in lines)


def test_expand_keeps_the_transistor_top_without_replacement():
    text = "\n".join(extract.expand(ROOT / "benches" / "thd.sp", {}, set()))
    assert "xota vdd vss inp inn oa_p oa_n oa_p oa_n vcm vbn vbs ota" in text
    assert "$ROOT" not in "\n".join(extract.expand(ROOT / "benches" / "calibration.sp", {}, set()))


def test_expand_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include benches/none.spice\n")
    with pytest.raises(extract.RunError, match="not found"):
        extract.expand(deck, {}, set())
