"""Co-simulation loading"""

import re
import shutil
from pathlib import Path

import pytest

from gasket.spice import SimulationError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
SMOKE = ROOT / "benches" / "cosim_smoke.sp"
IMAGE = ROOT / "build" / "logic" / "band_cal_cosim.vvp"


def smoke_deck(image):
    text = SMOKE.read_text()
    text, count = re.subn(r'sim_args=\["[^"]*"\]', f'sim_args=["{image}"]', text)
    assert count == 1, "the smoke deck has no single d_cosim image path"
    return text


@pytest.fixture()
def image():
    if not IMAGE.is_file():
        pytest.fail(f"{IMAGE} not found, run make logic first")
    return IMAGE


def test_image_by_relative_path_under_capitals(tmp_path, image, ngspice):
    run = tmp_path / "Clone With Capitals" / "Run"
    run.mkdir(parents=True)
    shutil.copyfile(image, run / "band_cal_cosim.vvp")
    log = run_ngspice(smoke_deck("band_cal_cosim.vvp"), run, "smoke", ngspice)
    assert "cosim smoke: pass" in log


def test_image_path_with_capitals_fails_clearly(tmp_path, image, ngspice):
    folder = tmp_path / "Logic"
    folder.mkdir()
    shutil.copyfile(image, folder / "band_cal_cosim.vvp")
    with pytest.raises(SimulationError, match="would not load in d_cosim"):
        run_ngspice(smoke_deck(folder / "band_cal_cosim.vvp"), tmp_path / "run", "smoke", ngspice)


def test_missing_image_fails_clearly(tmp_path, ngspice):
    with pytest.raises(SimulationError, match="would not load in d_cosim"):
        run_ngspice(smoke_deck(tmp_path / "none.vvp"), tmp_path / "run", "smoke", ngspice)
