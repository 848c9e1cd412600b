"""Band coverage tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gasket.bands import BandError, bit_points, coverage, gray_order, read_bands, slot_starts


def log_text(table, tunes=(0.3, 1.5)):
    lines = ["Circuit: bands", "some ngspice chatter"]
    for code, row in enumerate(table):
        for tune, value in zip(tunes, row):
            lines.append(f"band code {code} vtune {tune} f_ghz {value}")
    return "\n".join(lines)


def ladder(codes=32, top=2.62, step=0.010, tune=0.025):
    middle = top - step * np.arange(codes)
    return np.column_stack([middle - tune / 2, middle + tune / 2])


def test_known_ladder():
    print("bands: uniform 10 MHz steps with 25 MHz of tuning")
    figures = coverage(read_bands(log_text(ladder())))
    assert figures["f_high_ghz"] == pytest.approx(2.6325)
    assert figures["f_low_ghz"] == pytest.approx(2.62 - 0.31 - 0.0125)
    assert figures["overlap_min_mhz"] == pytest.approx(15.0)
    assert figures["overlap_frac"] == pytest.approx(1.5)


@pytest.mark.parametrize("position", [3, 27])
def test_worst_step_found_anywhere(position):
    print(f"bands: one wide step after code {position}")
    table = ladder()
    table[position + 1:] -= 0.012
    figures = coverage(read_bands(log_text(table)))
    assert figures["worst_code"] == position
    assert figures["overlap_min_mhz"] == pytest.approx(3.0)
    assert figures["overlap_frac"] == pytest.approx(3.0 / 22.0)


def test_tune_direction_matters():
    table = ladder()[:, ::-1]
    with pytest.raises(BandError):
        coverage(read_bands(log_text(table)))


def test_missing_code_fails():
    text = "\n".join(line for line in log_text(ladder()).splitlines() if "code 17 vtune 1.5" not in line)
    with pytest.raises(BandError, match="code 17"):
        read_bands(text)


def test_failed_measure_fails():
    text = log_text(ladder()).replace("band code 5 vtune 1.5 f_ghz", "band code 5 vtune 1.5 f_ghz nan x")
    with pytest.raises(BandError):
        read_bands(text)


def test_empty_frequency_fails():
    lines = log_text(ladder()).splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0] + " "
    with pytest.raises(BandError):
        read_bands("\n".join(lines))


@pytest.mark.parametrize("low_shift, high_shift, overlap", [(0.016, 0.008, 7.0), (0.008, 0.016, -1.0)])
def test_step_is_mean_of_both_tune_ends(low_shift, high_shift, overlap):
    print(f"bands: step of {low_shift * 1e3:.0f} and {high_shift * 1e3:.0f} MHz more at the two tune ends")
    table = ladder()
    table[12:, 0] -= low_shift
    table[12:, 1] -= high_shift
    figures = coverage(read_bands(log_text(table)))
    assert figures["worst_code"] == 11
    assert figures["overlap_min_mhz"] == pytest.approx(overlap)
    assert figures["overlap_frac"] == pytest.approx(overlap / 22.0)


def test_gray_steps_get_long_slots_for_b3_and_b4():
    print("bands: Gray order, a long slot after each b3 or b4 step")
    codes = gray_order(32)
    assert sorted(codes) == list(range(32))
    assert all(bin(code ^ before).count("1") == 1 for before, code in zip(codes, codes[1:]))
    starts = slot_starts(codes, 20e-9, 20e-9, 40e-9)
    lengths = [round((after - before) * 1e9) for before, after in zip(starts, starts[1:])]
    long_after = [codes[index - 1] ^ codes[index] for index, length in enumerate(lengths) if length == 40]
    assert sorted(long_after) == [8, 8, 16]
    assert starts[-1] == pytest.approx(20e-9 + 29 * 20e-9 + 3 * 40e-9)

    # b4 rises once, at the start of code 24's slot, after one 100 ps edge
    points = bit_points(codes, starts, 4)
    rise = starts[codes.index(24)]
    assert points == [(0.0, 0), (rise, 0), (pytest.approx(rise + 100e-12), 1)]


def test_committed_deck_is_the_generators_output():
    print("bands: benches/bands.sp is what scripts/make_bands_deck.py writes")
    root = Path(__file__).resolve().parents[1]
    written = subprocess.run([sys.executable, str(root / "scripts" / "make_bands_deck.py")], check=True,
                             capture_output=True, text=True).stdout
    assert written == (root / "benches" / "bands.sp").read_text()
