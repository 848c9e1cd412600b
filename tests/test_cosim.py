"""Co-simulation loading"""

import re
import shutil
from pathlib import Path

import pytest

from gasket.spice import SimulationError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
SMOKE = ROOT / "benches" / "cosim_smoke.sp"
IMAGE = ROOT / "build" / "logic" / "band_cal_cosim.vvp"
PAIR_IMAGE = ROOT / "build" / "logic" / "band_cal_pair_cosim.vvp"
PAIR_DECK = Path(__file__).parent / "cases" / "cosim_pair.sp"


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


def target_bits(target):
    return " ".join("high" if target >> bit & 1 else "0" for bit in reversed(range(10)))


@pytest.mark.parametrize("drive, watch", [(30, 45), (45, 30)])
def test_pair_searches_decide_on_their_own_targets(tmp_path, ngspice, drive, watch):
    # Count 38.2 on code 16: a target of 30 keeps b4 (code 24), 45 drops it (code 8)
    if not PAIR_IMAGE.is_file():
        pytest.fail(f"{PAIR_IMAGE} not found, run make logic first")
    shutil.copyfile(PAIR_IMAGE, tmp_path / PAIR_IMAGE.name)
    deck = PAIR_DECK.read_text().replace("DRIVE_BITS", target_bits(drive)).replace("WATCH_BITS", target_bits(watch))
    print(f"pair search: driving target {drive}, watching target {watch}")
    log = run_ngspice(deck, tmp_path, "pair", ngspice)
    codes = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}
    expected = {30: 24, 45: 8}
    assert round(codes["trial_drive"]) == 16 and round(codes["trial_watch"]) == 16
    assert round(codes["first_drive"]) == expected[drive]
    assert round(codes["first_watch"]) == expected[watch]
