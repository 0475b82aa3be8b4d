import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import column_open  # noqa: E402


def test_committed_netlist_is_fresh():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "column_open.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_opens_the_ota_inputs_and_sense():
    text = column_open.render((ROOT / "cells" / "birch_column.spice").read_text())
    assert "xota vdd vss gate_p gate_n oa_p oa_n sense_p sense_n vcm vbn vbs ota" in text
    assert "xicm vdd vss inp inn icm_p icm_n vcm vbn icmfb" in text
    assert ".subckt column_open " in text and text.split(".subckt column_open ", 1)[1].split("\n", 1)[0].endswith(
        "gate_p gate_n sense_p sense_n oa_p oa_n icm_p icm_n")


def test_top_without_the_icmfb_line_fails():
    top = (ROOT / "cells" / "birch_column.spice").read_text().replace("xicm ", "xother ")
    with pytest.raises(ValueError):
        column_open.render(top)


def test_top_without_the_ota_line_fails():
    top = (ROOT / "cells" / "birch_column.spice").read_text().replace("xota ", "xother ")
    with pytest.raises(ValueError):
        column_open.render(top)


def test_opens_the_model_inputs():
    text = column_open.render_model((ROOT / "model" / "birch_column.spice").read_text())
    assert "nota vdd vss gate_p gate_n oa_p oa_n vcm birch_ota" in text
    assert "nota vdd vss inp inn" not in text


def test_model_top_without_the_ota_line_fails():
    top = (ROOT / "model" / "birch_column.spice").read_text().replace("nota ", "nother ")
    with pytest.raises(ValueError):
        column_open.render_model(top)


def test_model_top_replaces_the_ota_bias_and_dac():
    text = column_open.render_model_top((ROOT / "cells" / "birch_column.spice").read_text())
    assert "nota vdd vss inp inn oa_p oa_n vcm birch_ota" in text
    assert "ntrim vdd vss inp inn cal_i trim0_i trim1_i trim2_i trim3_i trim4_i trim5_i birch_trim" in text
    assert "rbias ibias vss 55k" in text
    for gone in ("xota ", "xbias ", "xdac ", "cw_vbn ", "xicm "):
        assert gone not in text
    assert "xcomp vdd vss oa_p oa_n strobe_i comp comparator" in text


def test_model_top_without_the_dac_line_fails():
    top = (ROOT / "cells" / "birch_column.spice").read_text().replace("xdac ", "xother ")
    with pytest.raises(ValueError):
        column_open.render_model_top(top)


def test_model_top_keeps_the_icmfb_paths():
    text = column_open.render_model_top((ROOT / "cells" / "birch_column.spice").read_text())
    assert "xicm_rp_4 icm_rp3 inp vss sky130_fd_pr__res_high_po" in text
    assert "xicm_rn_4 icm_rn3 inn vss sky130_fd_pr__res_high_po" in text
    assert text.count("icm_drive ") == 2


def test_icmfb_without_paths_fails():
    top = (ROOT / "cells" / "birch_column.spice").read_text()
    icmfb = (ROOT / "cells" / "icmfb.spice").read_text().replace("XRP_", "XQP_").replace("XRN_", "XQN_")
    with pytest.raises(ValueError):
        column_open.render_model_top(top, icmfb)
