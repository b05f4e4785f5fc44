"""tools/latchup_ties.py on small layouts that the tests draw: a tall nmos-like
N+Activ with a substrate tie at one end, with a tie strip beside it, inside
NWell, and files or cells that can't be read."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import latchup_ties  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def draw(path, shapes, cell="probe"):
    """shapes: (layer, x1, y1, x2, y2) in um; written to path as cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def nmos(x=0.0):
    """An N+Activ 3 um wide and 40 um tall, from y = -40 to 0."""
    return (ACTIV, x, -40.0, x + 3.0, 0.0)


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "latchup_ties.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


def test_a_tie_at_one_end_leaves_the_far_part_of_a_tall_finger(tmp_path):
    gds = draw(tmp_path / "probe.gds", [nmos(), *tie(0.0, 2.85, 3.0, 3.85)])
    done = run(gds)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "probe: LU.b missed: 1 part of N+Activ" in done.stdout
    # the tie's bottom edge is at y = 2.85, so the part below y = -17.15 is beyond 20 um
    assert "(0.00, -40.00) to (3.00, -17.15)" in done.stdout


def test_a_tie_strip_beside_the_finger_reaches_all_of_it(tmp_path):
    gds = draw(tmp_path / "probe.gds", [nmos(), *tie(0.0, 2.85, 3.0, 3.85), *tie(-2.05, -39.5, -1.25, 2.25)])
    done = run(gds)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "probe: LU.b met: every part of its 1 N+Activ shapes" in done.stdout


def test_a_finger_within_reach_of_both_end_ties_is_met(tmp_path):
    shapes = [(ACTIV, 0.0, -36.0, 3.0, 0.0), *tie(0.0, 1.0, 3.0, 2.0), *tie(0.0, -38.0, 3.0, -37.0)]
    done = run(draw(tmp_path / "probe.gds", shapes))
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_tie_inside_nwell_is_no_substrate_tie(tmp_path):
    shapes = [nmos(), *tie(-2.05, -39.5, -1.25, 2.25), (NWELL, -3.0, -41.0, -0.5, 3.0)]
    done = run(draw(tmp_path / "probe.gds", shapes))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "(0.00, -40.00) to (3.00, 0.00)" in done.stdout


def test_n_activ_inside_nwell_has_nothing_to_judge(tmp_path):
    shapes = [nmos(), (NWELL, -1.0, -41.0, 4.0, 1.0)]
    line, met = latchup_ties.check(draw(tmp_path / "probe.gds", shapes))
    assert met
    assert "nothing to judge" in line


def test_a_missing_file_or_cell_can_not_run(tmp_path):
    assert run(tmp_path / "absent.gds").returncode == 2
    gds = draw(tmp_path / "probe.gds", [nmos()], cell="other")
    done = run(gds)
    assert done.returncode == 2
    assert "no cell probe" in done.stderr
    assert run().returncode == 2


@pytest.mark.parametrize("count", [1, 2])
def test_every_far_part_is_listed(tmp_path, count):
    shapes = [*tie(0.0, 2.85, 3.0, 3.85)] + [nmos(10.0 * k) for k in range(count)]
    done = run(draw(tmp_path / "probe.gds", shapes))
    assert done.returncode == 1
    assert f"LU.b missed: {count} part" in done.stdout
