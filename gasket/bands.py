"""Band coverage figures."""
import re

import numpy as np

LINE = re.compile(r"^band code (\d+) vtune ([0-9.]+) f_ghz (\S+)\s*$")


class BandError(ValueError):
    pass


# Code steps of the bands and model decks
# After a step of many bank units the frequency reads high for tens of
# nanoseconds, so the decks step one bit at a time where they can and give
# a step of LONG_STEP units or more a long slot.
LONG_STEP = 8
EDGE = 100e-12


def gray_order(codes=32):
    """Codes in Gray order, one bit changing at each step"""
    return [index ^ (index >> 1) for index in range(codes)]


def slot_starts(codes, start, slot, long_slot, settle=True):
    """Start of each code's slot and the end of the last"""
    starts = [start]
    for index, code in enumerate(codes):
        step = code ^ codes[index - 1] if index else 0
        starts.append(starts[-1] + (long_slot if settle and step >= LONG_STEP else slot))
    return starts


def bit_points(codes, starts, bit):
    """PWL points (time, 0 or 1) of one code bit, stepping at each slot start"""
    level = codes[0] >> bit & 1
    points = [(0.0, level)]
    for index, code in enumerate(codes[1:], 1):
        new = code >> bit & 1
        if new != level:
            points += [(starts[index], level), (starts[index] + EDGE, new)]
            level = new
    return points


def read_bands(text, codes=32, tunes=(0.3, 1.5)):
    """Frequency table [code, tune] in GHz from a bands log."""
    table = np.full((codes, len(tunes)), np.nan)
    for line in text.splitlines():
        if not line.startswith("band code"):
            continue
        match = LINE.match(line)
        if match is None:
            raise BandError(f"unparsed band line: {line!r}")
        code, tune, value = int(match[1]), float(match[2]), match[3]
        try:
            frequency = float(value)
        except ValueError:
            raise BandError(f"no frequency for code {code} at {tune} V: {value!r}") from None
        column = [abs(tune - t) < 1e-6 for t in tunes]
        if code >= codes or not any(column):
            raise BandError(f"code or tune out of range: {line!r}")
        table[code, column.index(True)] = frequency
    missing = np.argwhere(np.isnan(table))
    if missing.size:
        code, column = missing[0]
        raise BandError(f"no frequency for code {code} at {tunes[column]} V")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise BandError("a frequency is not a positive number")
    return table


def coverage(table):
    """Band edges and the least overlap of adjacent codes.

    Columns are the low and the high tune. A higher code holds more
    capacitance, so code k + 1 lies below code k. A code's step is the mean
    of its steps at the two ends of the tune range.
    """
    low, high = table[:, 0], table[:, -1]
    if np.any(high <= low):
        raise BandError("frequency does not rise with vtune on every code")
    overlap = high[1:] - low[:-1]
    step = ((low[:-1] - low[1:]) + (high[:-1] - high[1:])) / 2
    if np.any(step <= 0):
        raise BandError("frequency does not fall with every code step")
    share = overlap / step
    return {
        "f_low_ghz": float(low[-1]),
        "f_high_ghz": float(high[0]),
        "overlap_min_mhz": float(np.min(overlap) * 1e3),
        "overlap_frac": float(np.min(share)),
        "worst_code": int(np.argmin(share)),
        "step_max_mhz": float(np.max(step) * 1e3),
        "tune_range_min_mhz": float(np.min(high - low) * 1e3),
    }
