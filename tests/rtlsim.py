import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rtl"
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def build(tmp_path, bench):
    image = tmp_path / f"{bench}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
         str(CASES / f"{bench}.sv"), *map(str, RTL)],
        check=True, capture_output=True, text=True)
    return image


def run(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs],
                            capture_output=True, text=True, cwd=image.parent)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FATAL" not in result.stdout, result.stdout
    return [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]


def prbs7(count, seed=0x7F):
    history = [(seed >> i) & 1 for i in range(7)]
    bits = []
    for _ in range(count):
        bit = history[-6] ^ history[-7]
        bits.append(bit)
        history = history[1:] + [bit]
    return bits
