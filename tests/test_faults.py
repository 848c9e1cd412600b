"""Planted fault checks"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = {
    "isf_swapped_edge": ["tests/test_frequency.py::test_crossings_are_rising_edges",
                         "tests/test_isf.py::test_ideal_tank_isf_is_cosine"],
    "isf_factor2": ["tests/test_isf.py::test_ideal_tank_isf_is_cosine",
                    "tests/test_phase_noise.py::test_lossy_tank_matches_formula"],
    "isf_wrong_node": ["tests/test_isf.py::test_ideal_tank_isf_is_cosine"],
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_is_caught(fault, tmp_path):
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("patch command not found")

    # copy the package and tests, then plant the fault
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "gasket", copy / "gasket")
    shutil.copytree(ROOT / "tests", copy / "tests")
    shutil.copy(ROOT / "pyproject.toml", copy / "pyproject.toml")
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)],
                             cwd=copy, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # run the suite on the faulty copy, leaving out this file
    print(f"running the suite with {fault} planted", flush=True)
    result = subprocess.run(
        [sys.executable, "-m", "pytest", "tests", "-q", "-rf", "-p", "no:cacheprovider",
         "--ignore", "tests/test_faults.py"],
        cwd=copy, capture_output=True, text=True)
    failed = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("FAILED ")]
    print(f"{fault}: exit {result.returncode}, failed {failed}")
    assert result.returncode == 1
    for name in FAULTS[fault]:
        assert name in failed
