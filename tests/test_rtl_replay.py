import random
import subprocess

import pytest

from rtlsim import CASES, ROOT, RTL, prbs7


@pytest.fixture(scope="module")
def replay(tmp_path_factory):
    image = tmp_path_factory.mktemp("replay") / "replay_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
         str(ROOT / "benches" / "replay_tb.sv"), *map(str, RTL)],
        check=True, capture_output=True, text=True)
    return image


def run(image, tmp_path, *plusargs):
    return subprocess.run(["vvp", "-n", str(image), *plusargs],
                          capture_output=True, text=True, cwd=tmp_path)


def replay_ok(image, tmp_path, samples, taps):
    out = tmp_path / "decisions.txt"
    result = run(image, tmp_path, f"+samples={samples}", f"+taps={taps}", f"+out={out}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FATAL" not in result.stdout
    lines = out.read_text().splitlines()
    assert lines[-1] == "end"
    rows = [[int(field) for field in line.split()] for line in lines[:-1]]
    assert [row[0] for row in rows] == list(range(len(rows)))
    return [row[1] for row in rows], [row[2] for row in rows]


def thermometer(code):
    return "0" * (7 - code) + "1" * code


def write_codes(path, codes):
    lines = [" ".join(thermometer(code) for code in codes[i:i + 4]) for i in range(0, len(codes), 4)]
    path.write_text("# codes\n" + "\n".join(lines) + "\n")


def test_prbs7_case_file_matches_generator():
    lines = [line.split() for line in (CASES / "replay_prbs7.txt").read_text().splitlines()
             if not line.startswith("#")]
    fields = [field for line in lines for field in line]
    assert fields == [thermometer(6 if bit else 1) for bit in prbs7(160)]


def test_replay_gives_back_prbs7(replay, tmp_path):
    decisions, codes = replay_ok(replay, tmp_path, CASES / "replay_prbs7.txt", "0,16,0,0")
    assert decisions == prbs7(160)
    assert codes == [6 if bit else 1 for bit in prbs7(160)]


def test_replay_inverted_main_tap_inverts(replay, tmp_path):
    decisions, _ = replay_ok(replay, tmp_path, CASES / "replay_prbs7.txt", "0,-16,0,0")
    assert decisions == [1 - bit for bit in prbs7(160)]


@pytest.mark.parametrize("taps", [(-5, 23, -9, 4), (16, 0, 0, 0), (0, 0, 16, 0), (0, 0, 0, -16)])
def test_replay_equalises_like_reference(replay, tmp_path, taps):
    generator = random.Random(7)
    codes = [generator.randrange(8) for _ in range(4 * 45)]
    write_codes(tmp_path / "codes.txt", codes)
    decisions, received = replay_ok(replay, tmp_path, tmp_path / "codes.txt", ",".join(map(str, taps)))
    assert received == codes

    # The bench holds the first line before the file and the last one after it.
    x = [2 * code - 7 for code in codes[2:4] + codes + codes[-4:-3]]
    y = [taps[0] * x[n + 3] + taps[1] * x[n + 2] + taps[2] * x[n + 1] + taps[3] * x[n]
         for n in range(len(codes))]
    assert decisions == [int(value > 0) for value in y]


@pytest.mark.parametrize("case, message", [
    ("garbled_character.txt", "garbled_character.txt:3: expected four 7-bit thermometers"),
    ("garbled_short_field.txt", ":2: expected four 7-bit thermometers"),
    ("garbled_long_field.txt", ":2: expected four 7-bit thermometers"),
    ("garbled_three_fields.txt", ":2: expected four 7-bit thermometers"),
    ("garbled_five_fields.txt", ":2: expected four 7-bit thermometers"),
    ("garbled_blank_line.txt", ":2: expected four 7-bit thermometers"),
    ("garbled_no_data.txt", "no data line"),
    ("garbled_empty.txt", "no data line"),
    ("missing.txt", "cannot open samples file"),
])
def test_replay_rejects_bad_samples(replay, tmp_path, case, message):
    out = tmp_path / "decisions.txt"
    result = run(replay, tmp_path, f"+samples={CASES / case}", "+taps=0,16,0,0", f"+out={out}")
    assert result.returncode != 0
    assert "FATAL" in result.stdout and message in result.stdout, result.stdout
    assert not out.exists() or "end" not in out.read_text()


@pytest.mark.parametrize("plusargs, message", [
    (["+taps=0,16,0"], "is not four integers"),
    (["+taps=0,16,0,0,0"], "is not four integers"),
    (["+taps=0,32,0,0"], "is not four integers"),
    (["+taps=0,-33,0,0"], "is not four integers"),
    (["+taps=0,1x,0,0"], "is not four integers"),
    (["+taps=0,,0,0"], "is not four integers"),
    ([], "missing +taps"),
])
def test_replay_rejects_bad_taps(replay, tmp_path, plusargs, message):
    result = run(replay, tmp_path, f"+samples={CASES / 'replay_prbs7.txt'}",
                 f"+out={tmp_path / 'decisions.txt'}", *plusargs)
    assert result.returncode != 0
    assert "FATAL" in result.stdout and message in result.stdout, result.stdout


def test_replay_needs_output(replay, tmp_path):
    result = run(replay, tmp_path, f"+samples={CASES / 'replay_prbs7.txt'}", "+taps=0,16,0,0")
    assert result.returncode != 0
    assert "missing +out" in result.stdout
