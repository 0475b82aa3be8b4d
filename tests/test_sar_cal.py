import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_cal.sv"
BENCH = ROOT / "tests" / "cases" / "sar_cal_tb.sv"
DECK = ROOT / "tests" / "cases" / "sar_cosim.sp"
COSIM_IMAGE = pathlib.Path("build") / "sar_cal.vvp"  # as named in the deck

BENCH_CASES = 25
COSIM_CODE = 37
COSIM_TIME_US = 4.831  # cal_en at 0.52 us, cal_done 49 clock edges later
COSIM_TIME_TOLERANCE_US = 0.02
TIMEOUT_S = 120

CLOSING_LINE = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
CODE_LINE = re.compile(r"^code = (\S+)$", re.MULTILINE)
TIME_LINE = re.compile(r"^cal_time_us = (\S+)$", re.MULTILINE)


class BuildError(RuntimeError):
    pass


# HELPERS

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, and these tests need it")
    return path


def build(sources, image, cwd=None):
    for source in sources:
        if not (pathlib.Path(cwd or ".") / source).is_file():
            raise BuildError(f"source file {source} does not exist")
    (pathlib.Path(cwd or ".") / image).parent.mkdir(parents=True, exist_ok=True)
    command = [tool("iverilog"), "-g2012", "-o", str(image)] + [str(source) for source in sources]
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise BuildError(f"iverilog failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return image


def parse_closing(text):
    found = CLOSING_LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one closing line 'N passed, M failed', found {len(found)}")
    passed, failed = found[0]
    return int(passed), int(failed)


def parse_cosim(text):
    codes = CODE_LINE.findall(text)
    times = TIME_LINE.findall(text)
    if len(codes) != 1 or len(times) != 1:
        raise ValueError(f"expected one 'code = N' and one 'cal_time_us = X' line, "
                         f"found {len(codes)} and {len(times)}")
    try:
        code = int(codes[0])
        time_us = float(times[0])
    except ValueError:
        raise ValueError(f"unreadable result 'code = {codes[0]}', 'cal_time_us = {times[0]}'") from None
    return code, time_us


def run_bench(rtl, folder):
    image = build([rtl, BENCH], folder / "sar_cal_tb.vvp")
    return subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                          timeout=TIMEOUT_S)


def run_deck(deck, root=ROOT):
    # ngspice waits forever when d_cosim cannot open its image, so refuse
    # to start without it.
    if not (root / COSIM_IMAGE).is_file():
        raise FileNotFoundError(f"{root / COSIM_IMAGE} is missing; build it before running {deck.name}")
    return subprocess.run([tool("ngspice"), "-b", str(deck)], cwd=root, capture_output=True,
                          text=True, timeout=TIMEOUT_S)


def mutated_rtl(folder, original, replacement):
    text = RTL.read_text()
    assert text.count(original) == 1, f"mutation target not found once in {RTL.name}: {original}"
    copy = folder / "sar_cal.sv"
    copy.write_text(text.replace(original, replacement))
    return copy


# BENCH

def test_bench_passes(tmp_path):
    result = run_bench(RTL, tmp_path)
    output = result.stdout + result.stderr
    passed, failed = parse_closing(output)
    assert failed == 0, output
    assert passed == BENCH_CASES, output
    assert result.returncode == 0, output


@pytest.mark.parametrize("original, replacement", [
    ("(comp ? trim & ~bit_mask : trim)", "(comp ? trim : trim & ~bit_mask)"),
    ("(count_next == INTEGRATE_LAST)", "(count_next == 3'd0)"),
    ("      cal      <= 1'b1;", "      cal      <= 1'b0;"),
    ("      cal_en_sync <= 2'b00;\n      cal_en_seen <= 1'b0;",
     "      cal_en_sync <= 2'b11;\n      cal_en_seen <= 1'b1;"),
], ids=["comparator polarity", "strobe one cycle early", "cal low in reset",
        "synchronizer resets high"])
def test_bench_catches_faulty_controller(tmp_path, original, replacement):
    result = run_bench(mutated_rtl(tmp_path, original, replacement), tmp_path)
    passed, failed = parse_closing(result.stdout + result.stderr)
    assert failed > 0
    assert result.returncode != 0


def test_build_rejects_garbled_source(tmp_path):
    garbled = mutated_rtl(tmp_path, "endmodule", "endmodul")
    with pytest.raises(BuildError, match="iverilog failed"):
        build([garbled], tmp_path / "garbled.vvp")


def test_build_rejects_missing_source(tmp_path):
    with pytest.raises(BuildError, match="does not exist"):
        build([tmp_path / "absent.sv"], tmp_path / "absent.vvp")


def test_closing_line_parser():
    assert parse_closing("PASS a\n3 passed, 2 failed\n") == (3, 2)
    assert parse_closing("25 passed, 0 failed\n") == (25, 0)
    with pytest.raises(ValueError, match="closing line"):
        parse_closing("PASS a\n")
    with pytest.raises(ValueError, match="closing line"):
        parse_closing("3 passed 2 failed\n")
    with pytest.raises(ValueError, match="closing line"):
        parse_closing("1 passed, 0 failed\n2 passed, 0 failed\n")


# CO-SIMULATION

def test_cosim_deck():
    build([RTL.relative_to(ROOT)], COSIM_IMAGE, cwd=ROOT)
    result = run_deck(DECK)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    code, time_us = parse_cosim(output)
    assert code == COSIM_CODE
    assert abs(time_us - COSIM_TIME_US) < COSIM_TIME_TOLERANCE_US
    assert time_us < 5.0


def test_cosim_deck_fails_without_enable(tmp_path):
    build([RTL.relative_to(ROOT)], COSIM_IMAGE, cwd=ROOT)
    deck_text = DECK.read_text()
    stuck = re.sub(r"^vcalen .*$", "vcalen cal_en 0 0", deck_text, count=1, flags=re.MULTILINE)
    assert stuck != deck_text
    deck = tmp_path / "stuck.sp"
    deck.write_text(stuck)
    result = run_deck(deck)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert "ERROR: cal_en never rose" in output
    with pytest.raises(ValueError):
        parse_cosim(output)


def test_cosim_refuses_missing_image(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        run_deck(DECK, root=tmp_path)


def test_cosim_parser():
    assert parse_cosim("code = 37\ncal_time_us = 4.43081\n") == (37, 4.43081)
    assert parse_cosim("cal_time_us = 1e-1\ncode = 0\n") == (0, 0.1)
    with pytest.raises(ValueError, match="found 0 and 1"):
        parse_cosim("cal_time_us = 4.4\n")
    with pytest.raises(ValueError, match="unreadable"):
        parse_cosim("code = 3.7e+01\ncal_time_us = 4.4\n")
    with pytest.raises(ValueError, match="unreadable"):
        parse_cosim("code = 37\ncal_time_us = soon\n")
