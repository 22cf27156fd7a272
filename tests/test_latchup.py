# ----------------------------------------------------------------------------
# test_latchup.py  tie spacing of every portion of an active area
# ----------------------------------------------------------------------------
import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "latchup.py"
spec = importlib.util.spec_from_file_location("latchup", SCRIPT)
latchup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latchup)

ACTIV, PSD, NWELL, DIGISUB = (1, 0), (14, 0), (31, 0), (60, 0)


def write(path, boxes):
    """A one-cell GDS of (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, left, bottom, right, top in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def found(path):
    return latchup.far_portions(*latchup.read(str(path)))


def ptap(x):
    return [(ACTIV, x, 0, x + 1, 1), (PSD, x - 0.2, -0.2, x + 1.2, 1.2)]


def test_one_long_area_with_a_tie_at_one_end_is_flagged(tmp_path):
    # 50 um of N+Activ with a tie at one end: only its far 31 um are flagged
    gds = write(tmp_path / "long.gds", [(ACTIV, 2, 0, 52, 6)] + ptap(0))
    boxes = found(gds)["LU.b"]
    assert len(boxes) == 1
    left, _, right, _ = boxes[0]
    assert left == pytest.approx(21) and right == pytest.approx(52)
    assert found(gds)["LU.a"] == []


def test_ties_at_both_ends_of_a_short_area_pass(tmp_path):
    gds = write(tmp_path / "short.gds", ptap(0) + [(ACTIV, 2, 0, 32, 6)] + ptap(33))
    assert found(gds) == {"LU.a": [], "LU.b": []}


def test_p_active_in_a_well_far_from_its_tie_is_flagged(tmp_path):
    boxes = [(NWELL, -1, -1, 60, 8), (ACTIV, 0, 0, 1, 1),
             (ACTIV, 3, 0, 55, 6), (PSD, 2.8, -0.2, 55.2, 6.2)]
    result = found(write(tmp_path / "well.gds", boxes))
    assert len(result["LU.a"]) == 1 and result["LU.b"] == []


def test_a_cell_with_digisub_is_refused(tmp_path):
    gds = write(tmp_path / "digisub.gds", ptap(0) + [(DIGISUB, -5, -5, 10, 10)])
    with pytest.raises(ValueError, match="DigiSub"):
        found(gds)


def test_a_cell_with_no_active_fails(tmp_path):
    gds = write(tmp_path / "empty.gds", [(NWELL, 0, 0, 5, 5)])
    assert latchup.main(["latchup.py", str(gds)]) == 1


def test_planted_missing_tie_is_caught(tmp_path):
    """The drawing with the ncascode row's middle tie taken out."""
    copy = tmp_path / "layout"
    copy.mkdir()
    shutil.copy(ROOT / "layout" / "detector_core.py", copy)
    patch = ROOT / "tests" / "faults" / "ncascode_tie_missing.patch"
    subprocess.run(["git", "apply", str(patch)], check=True, cwd=tmp_path)
    gds = tmp_path / "detector_core.gds"
    env = dict(os.environ, DETECTOR_CORE_GDS=str(gds),
               KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    subprocess.run(["klayout", "-n", "sg13g2", "-zz", "-r", str(copy / "detector_core.py")],
                   check=True, env=env, cwd=tmp_path, capture_output=True)
    result = found(gds)
    assert len(result["LU.b"]) == 2 and result["LU.a"] == []
