import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_layout.py"

# The picture needs the kit's KLayout Python, which the test environment's Python lacks.
GROUPING = """
import random, sys
sys.path.insert(0, {scripts!r})
import klayout.db as db
import plot_layout as plot
boxes = []
for tile in range(7):
    for offset, kind in ((0.0, "comparator"), (3.0, "latch"), (6.0, "comparator")):
        x = 20.4 * tile + offset
        boxes.append((kind, db.DBox(x, 0, x + 2, 2)))
boxes.append(("res_high_po", db.DBox(0, 50, 100, 60)))
for order in (boxes, boxes[::-1], random.Random(3).sample(boxes, len(boxes))):
    tiles = plot.tiles(order)
    assert len(tiles) == 7
    for index, tile in enumerate(tiles):
        assert len(tile) == 3, (index, tile)
        assert all(20.4 * index <= box.left < 20.4 * (index + 1) for _, _, box in tile)
try:
    plot.tiles(boxes[:5])
except plot.LayoutError:
    print("few devices refused")
for name, kind in (("sky130_fd_pr__nfet_01v8_72KAP8", "nfet"), ("sky130_fd_pr__res_high_po_5p73_X", "res_high_po"),
                   ("sky130_fd_pr__cap_mim_m3_1_Y", "cap_mim"), ("nokit_cell", None)):
    assert plot.device_kind(name) == kind, name
print("grouping ok")
"""


def kit_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE (the kit's KLayout Python) is not set"
    return python


def test_devices_fall_into_seven_tiles_in_any_order():
    result = subprocess.run([kit_python(), "-c", GROUPING.format(scripts=str(SCRIPT.parent))],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "grouping ok" in result.stdout
    assert "few devices refused" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([kit_python(), str(SCRIPT), str(tmp_path / "absent.gds"), str(tmp_path / "out.png")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no layout" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_layout_without_devices_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    build = f"import klayout.db as db\nl = db.Layout()\nc = l.create_cell('nokit_top')\nl.write({str(gds)!r})\n"
    subprocess.run([kit_python(), "-c", build], check=True)
    result = subprocess.run([kit_python(), str(SCRIPT), str(gds), str(tmp_path / "out.png")],
                            capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert not (tmp_path / "out.png").exists()
