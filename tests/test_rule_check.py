import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rule_check.py"
CASE_DIR = ROOT / "tests" / "cases" / "rules"
CASES = sorted(CASE_DIR.glob("*.txt"))


def read_case(path):
    case = {"status": None, "figures": [], "says": [], "absent": [], "shapes": [], "labels": []}
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        word, _, rest = line.partition(" ")
        if word == "status":
            case["status"] = int(rest)
        elif word == "figure":
            name, value, *tolerance = rest.split()
            case["figures"].append((name, float(value), float(tolerance[0]) if tolerance else 0.002))
        elif word == "says":
            case["says"].append(rest)
        elif word == "absent":
            case["absent"].append(rest)
        elif word == "label":
            layer, text, x, y = rest.split()
            layer, datatype = (int(part) for part in layer.split("/"))
            case["labels"].append((layer, datatype, text, float(x), float(y)))
        else:
            layer, datatype = (int(part) for part in word.split("/"))
            case["shapes"].append((layer, datatype, [float(part) for part in rest.split()]))
    assert case["status"] is not None, f"{path.name} gives no status"
    return case


def write_gds(shapes, path, cells=("case",), labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, datatype, corners in shapes:
            if len(corners) == 4:
                shape = db.DBox(*corners)
            else:
                shape = db.DPolygon([db.DPoint(*corners[index:index + 2]) for index in range(0, len(corners), 2)])
            cell.shapes(layout.layer(layer, datatype)).insert(shape)
        for layer, datatype, text, x, y in labels:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def run_check(*arguments):
    # OpenBLAS starts a spinning thread per core when numpy loads, so we hold it to one.
    environment = {**os.environ, "OPENBLAS_NUM_THREADS": "1"}
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120, env=environment)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def test_cases_are_found():
    assert len(CASES) >= 30


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(path, tmp_path):
    case = read_case(path)
    result, figures = run_check(write_gds(case["shapes"], tmp_path / "case.gds", labels=case["labels"]))
    output = result.stdout + result.stderr

    assert result.returncode == case["status"], output
    for name, value, tolerance in case["figures"]:
        assert name in figures, output
        assert figures[name] == pytest.approx(value, abs=tolerance), output
    for text in case["says"]:
        assert text in output
    for name in case["absent"]:
        assert name not in figures, output

    # every violation is listed on a line of its own
    if result.returncode != 2:
        listed = len(re.findall(r"^violation: ", result.stdout, re.MULTILINE))
        assert figures["violations"] == listed
        assert (listed > 0) == (result.returncode == 1)


def test_missing_file(tmp_path):
    result, _ = run_check(tmp_path / "nothing.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_no_argument():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "layout" in result.stderr


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result, _ = run_check(path)
    assert result.returncode == 2
    assert "empty file" in result.stderr


def test_unreadable_file(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("8/0 0 0 0.31 1.1\n")
    result, _ = run_check(path)
    assert result.returncode == 2
    assert "cannot read layout" in result.stderr


TIE = [(1, 0, [0, 0, 1, 1]), (14, 0, [0, 0, 1, 1]), (6, 0, [0.42, 0.42, 0.58, 0.58])]
NPLUS = [(1, 0, [2, 0, 9, 1])]
TIE_AND_NPLUS = TIE + [(8, 0, [0.37, 0.37, 0.63, 0.63])] + NPLUS
GROUND = [(8, 25, "vss", 0.5, 0.5)]


def test_missing_cell(tmp_path):
    result, _ = run_check(write_gds(TIE_AND_NPLUS, tmp_path / "case.gds", labels=GROUND), "--cell", "nocell")
    assert result.returncode == 2
    assert "no cell nocell" in result.stderr


def test_named_cell_among_several(tmp_path):
    path = write_gds(TIE_AND_NPLUS, tmp_path / "case.gds", cells=("first", "second"), labels=GROUND)

    result, _ = run_check(path)
    assert result.returncode == 2
    assert "2 top cells" in result.stderr

    result, figures = run_check(path, "--cell", "second")
    assert result.returncode == 0
    assert figures["lu_b_max_um"] == pytest.approx(8, abs=0.002)


# ties joined to vss

def run_case(name, extra, tmp_path):
    case = read_case(CASE_DIR / name)
    return run_check(write_gds(case["shapes"] + extra, tmp_path / "case.gds", labels=case["labels"]))


def test_floating_tie_counts_once_joined(tmp_path):
    result, figures = run_case("lu_b_tie_floating.txt", [(19, 0, [31.405, 3.105, 31.595, 3.295])], tmp_path)
    assert result.returncode == 0, result.stdout
    assert figures["lu_b_max_um"] == pytest.approx(15, abs=0.002)
    assert figures["lu_b_beyond_um2"] == 0
    assert "not counted" not in result.stdout


def test_bare_tie_counts_once_contacted(tmp_path):
    result, figures = run_case("lu_b_tie_bare.txt", [(6, 0, [31.42, 0.42, 31.58, 0.58])], tmp_path)
    assert result.returncode == 0, result.stdout
    assert figures["lu_b_max_um"] == pytest.approx(15, abs=0.002)


def test_tie_joined_through_two_vias(tmp_path):
    stack = TIE + NPLUS + [(8, 0, [0.3, 0.3, 0.7, 0.7]), (19, 0, [0.405, 0.405, 0.595, 0.595]),
                           (10, 0, [0.3, 0.3, 0.7, 0.7]), (30, 0, [0.3, 0.3, 0.7, 0.7])]
    label = [(30, 25, "vss", 0.5, 0.5)]
    via2 = (29, 0, [0.405, 0.405, 0.595, 0.595])

    result, figures = run_check(write_gds(stack + [via2], tmp_path / "joined.gds", labels=label))
    assert result.returncode == 0, result.stdout
    assert figures["lu_b_max_um"] == pytest.approx(8, abs=0.002)

    result, figures = run_check(write_gds(stack, tmp_path / "open.gds", labels=label))
    assert result.returncode == 1, result.stdout
    assert "LU.b: no substrate tie joined to vss by metal" in result.stdout
    assert "lu_b_max_um" not in figures
    assert figures["lu_b_beyond_um2"] == pytest.approx(7, abs=0.001)


def test_missing_ground_label(tmp_path):
    labels = [(8, 25, "gnd", 0.5, 0.5)]
    result, _ = run_check(write_gds(TIE_AND_NPLUS, tmp_path / "case.gds", labels=labels))
    assert result.returncode == 2
    assert "no label vss on any metal" in result.stderr


def test_ground_labels_on_two_nets(tmp_path):
    stray = [(8, 0, [5, 3, 6, 3.26])]
    labels = GROUND + [(8, 25, "vss", 5.5, 3.13)]
    result, _ = run_check(write_gds(TIE_AND_NPLUS + stray, tmp_path / "case.gds", labels=labels))
    assert result.returncode == 2
    assert "not joined" in result.stderr
