"""Raw file reader"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(RuntimeError):
    pass


@dataclass
class Waveforms:
    path: Path
    time: np.ndarray
    traces: dict

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.traces:
            raise RawError(f"{self.path}: no trace {name!r} (have {sorted(self.traces)})")
        return self.traces[key]


def read_raw(path, names=None):
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: raw file not found")
    if path.stat().st_size == 0:
        raise RawError(f"{path}: raw file is empty")

    # parse header and data
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:
        raise RawError(f"{path}: cannot parse raw file ({error})") from error
    if "time" not in available:
        raise RawError(f"{path}: no time axis, not a transient raw file")

    wanted = [name.lower() for name in names] if names is not None else [
        name for name in available if name != "time"]
    missing = [name for name in wanted if name not in available]
    if missing:
        raise RawError(f"{path}: missing traces {missing} (have {sorted(available)})")

    # copy traces out as real arrays
    try:
        time = np.real(np.asarray(raw.get_trace(available["time"]).get_wave(), dtype=float))
        traces = {name: np.real(np.asarray(raw.get_trace(available[name]).get_wave()))
                  for name in wanted}
    except Exception as error:
        raise RawError(f"{path}: cannot read traces ({error})") from error

    # reject truncated or corrupt data
    if time.size < 2:
        raise RawError(f"{path}: only {time.size} time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise RawError(f"{path}: time axis is not finite and increasing")
    for name, wave in traces.items():
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise RawError(f"{path}: trace {name!r} is truncated or not finite")
    return Waveforms(path, time, traces)
