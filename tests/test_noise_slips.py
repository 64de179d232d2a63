import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SLIPS = ROOT / "tests" / "cases" / "noise_slips"
NOISE_TESTS = ["tests/test_stage1_noise.py", "tests/test_flicker.py", "tests/test_model_fit.py"]


def copy_of_project(folder):
    for part in ("measure", "model", "tests"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def noise_tests(folder):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *NOISE_TESTS],
                          cwd=folder, capture_output=True, text=True, timeout=300)


def test_every_slip_is_listed():
    assert sorted(path.stem for path in SLIPS.glob("*.patch")) == [
        "degeneration_halved", "flicker_sign", "load_halved", "model_flicker_sign", "pair_halved"]


def test_the_copy_passes_without_a_slip(tmp_path):
    result = noise_tests(copy_of_project(tmp_path))
    assert result.returncode == 0, result.stdout[-2000:]


@pytest.mark.parametrize("slip", sorted(path.name for path in SLIPS.glob("*.patch")))
def test_each_slip_fails_a_noise_test(tmp_path, slip):
    folder = copy_of_project(tmp_path)
    applied = subprocess.run(["git", "apply", "--unsafe-paths", str(SLIPS / slip)], cwd=folder,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    result = noise_tests(folder)
    assert result.returncode == 1, result.stdout[-2000:]
    assert "failed" in result.stdout
