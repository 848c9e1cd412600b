"""Raw file reader tests"""

import numpy as np
import pytest

from gasket.frequency import measure
from gasket.raw import RawError, read_raw
from gasket.spice import SimulationError, control_block, run_ngspice


@pytest.fixture(scope="module")
def tank_raw(tmp_path_factory, ngspice, case):
    netlist, values = case("ideal_tank.cir")
    folder = tmp_path_factory.mktemp("raw")
    deck = ("* raw reader tank\n" + netlist
            + control_block(["tran 2p 5n 0 2p uic", "write tank.raw v(outp) v(outn)"]) + ".end\n")
    run_ngspice(deck, folder, "tank", ngspice)
    return folder / "tank.raw", values


def test_reads_time_and_traces(tank_raw):
    path, values = tank_raw
    waves = read_raw(path)
    difference = waves["v(outp)"] - waves["V(OUTN)"]
    result = measure(waves.time, difference, settle=1e-9)
    expected = 1 / (2 * np.pi * np.sqrt(values["ltank"] * values["ctank"]))
    print(f"tank at {result.frequency:.6e} Hz, expected {expected:.6e} Hz")
    assert result.frequency == pytest.approx(expected, rel=1e-3)
    assert result.amplitude == pytest.approx(values["vstart"], rel=1e-3)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawError, match="not found"):
        read_raw(tmp_path / "absent.raw")


def test_missing_trace_raises(tank_raw):
    path, _ = tank_raw
    with pytest.raises(RawError, match="missing traces"):
        read_raw(path, ["v(outp)", "v(tail)"])
    with pytest.raises(RawError, match="no trace"):
        read_raw(path)["v(tail)"]


def test_truncated_file_raises(tank_raw, tmp_path):
    path, _ = tank_raw
    data = path.read_bytes()
    broken = tmp_path / "truncated.raw"
    broken.write_bytes(data[: len(data) // 2])
    with pytest.raises(RawError):
        read_raw(broken)


def test_garbled_file_raises(tmp_path):
    broken = tmp_path / "garbled.raw"
    broken.write_bytes(b"not a raw file\n" * 20)
    with pytest.raises(RawError, match="cannot parse"):
        read_raw(broken)


def test_empty_file_raises(tmp_path):
    broken = tmp_path / "empty.raw"
    broken.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(broken)


def test_failed_simulation_raises(tmp_path, ngspice):
    deck = ("* broken deck\nX1 a 0 no_such_cell\nR1 a 0 1k\n"
            + control_block(["op"]) + ".end\n")
    with pytest.raises(SimulationError):
        run_ngspice(deck, tmp_path, "broken", ngspice)
