"""Real-number model and its fit"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gasket.model import (CODES, CODES_BENCH, MODEL, ModelError, compile_bench, fit_parameters, fit_varactor,
                          nearest_code, read_codes, read_parameters, run_bench, search_target,
                          tank_frequency, write_parameters)

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "model_known.txt"
TUNES = (0.3, 0.6, 0.9, 1.2, 1.5)
FIXED = {"pn_1mhz_dbc": -115.0, "startup_delay_s": 50e-9, "enable_offset_hz": 0.0, "enable_tau_s": 300e-9,
         "code_offset_hz": 0.0, "code_tau_s": 25e-6}


@pytest.fixture(scope="module")
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")


@pytest.fixture(scope="module")
def codes_image(icarus, tmp_path_factory):
    return compile_bench("tb_model_codes", tmp_path_factory.mktemp("codes") / "codes.vvp", [CODES_BENCH, MODEL])


def synthetic_runs(parameters):
    bits = {code: (float(tank_frequency(parameters, code)), 1.0) for code in (0, 1, 2, 4, 8, 16)}
    tune = {code: [float(tank_frequency(parameters, code, volts)) for volts in TUNES] for code in (0, 31)}
    return bits, float(tank_frequency(parameters, 31)), tune


@pytest.mark.parametrize("loss", [0.0, 12.0])
def test_fit_recovers_known_parameters(loss):
    print(f"model: fit of runs made from the known parameter set with {loss} Ohm of series loss")
    known = dict(read_parameters(KNOWN), tank_r_ohm=loss)
    bits, full, tune = synthetic_runs(known)
    fitted, quality = fit_parameters(bits, full, TUNES, tune, known["tank_l_h"], FIXED)
    assert quality["residual_f"] < 0.01e-15
    assert fitted["tank_r_ohm"] == pytest.approx(loss, abs=0.01)
    for name in ("c0_f", "c_bit0_f", "c_bit3_f", "c_bit4_f", "cvar_span_f"):
        assert fitted[name] == pytest.approx(known[name], rel=1e-4), name
    assert fitted["cvar_inflection_v"] == pytest.approx(0.9, abs=1e-3)
    assert fitted["cvar_width_v"] == pytest.approx(0.4, rel=1e-3)
    for code in range(CODES):
        assert tank_frequency(fitted, code) == pytest.approx(tank_frequency(known, code), rel=1e-6)


def test_fit_needs_every_bit():
    print("model: a fit without bit 2 fails")
    bits, full, tune = synthetic_runs(read_parameters(KNOWN))
    del bits[4]
    with pytest.raises(ModelError, match="code 4"):
        fit_parameters(bits, full, TUNES, tune, 2e-9, FIXED)


def test_parameter_file_round_trip(tmp_path):
    print("model: parameter file written and read back")
    known = read_parameters(KNOWN)
    path = tmp_path / "parameters.txt"
    write_parameters(path, known, ["round trip"])
    assert path.read_text().startswith("# round trip\n")
    assert read_parameters(path) == pytest.approx(known)


def test_targets_and_nearest_code():
    print("model: targets of the three channels with the 128-cycle window")
    assert [search_target(frequency) for frequency in (2.402e9, 2.440e9, 2.480e9)] == [600, 610, 620]
    assert search_target(2.44e9, window=0) == 38
    assert nearest_code({0: 2.50e9, 1: 2.49e9, 2: 2.48e9}, 2.486e9) == 1


def test_known_frequency_and_divided_clock(codes_image, tmp_path):
    print("model: every code of the known set in Icarus, div_clk against the equations")
    known = read_parameters(KNOWN)
    text = run_bench(codes_image, {"vco_params": KNOWN, "settle_ns": 200, "measure_ns": 400}, tmp_path)
    codes = read_codes(text)
    assert 1 / (2 * math.pi * math.sqrt(2e-9 * 2e-12)) == pytest.approx(2.51646e9, rel=1e-5)
    for code, (divided, frequency, amplitude, edges) in codes.items():
        expected = tank_frequency(known, code)
        assert frequency == pytest.approx(expected, rel=1e-9), code
        assert divided == pytest.approx(frequency, rel=2e-5), code
        assert edges == pytest.approx(frequency * 400e-9 / 16, abs=1), code
        assert amplitude == pytest.approx(1.1 - 0.001 * code, abs=1e-6), code


def test_default_is_the_tt_fit(codes_image, tmp_path):
    print("model: built-in values against the tt fit's parameter file")
    plain = read_codes(run_bench(codes_image, {"settle_ns": 200, "measure_ns": 200}, tmp_path))
    fitted = read_codes(run_bench(codes_image, {"vco_params": CASES / "model_tt.txt", "settle_ns": 200,
                                                "measure_ns": 200}, tmp_path))
    for code in range(CODES):
        assert plain[code][1] == pytest.approx(fitted[code][1], rel=1e-7), code


def test_no_output_while_disabled(icarus, tmp_path):
    print("model: en low, en high after the start-up delay, en low again")
    image = compile_bench("tb_model_enable", tmp_path / "enable.vvp", [CASES / "tb_model_enable.sv", MODEL])
    text = run_bench(image, {"vco_params": KNOWN}, tmp_path)
    low = re.search(r"^low edges (\d+) level (\S) amplitude (\S+)$", text, re.M)
    enabled = re.search(r"^enabled edges (\d+) first_after_ps (\S+)", text, re.M)
    dropped = re.search(r"^dropped edges (\d+) level (\S) amplitude (\S+)$", text, re.M)
    assert low and enabled and dropped, text
    assert low.groups() == ("0", "0", "0.000")
    assert dropped.groups() == ("0", "0", "0.000")

    # First rising edge after 50 ns and eight periods of code 0
    assert float(enabled[2]) == pytest.approx(50e3 + 8e12 / tank_frequency(read_parameters(KNOWN), 0), abs=1)
    assert int(enabled[1]) > 60


@pytest.mark.parametrize("edit, message", [
    (lambda text: text + "tank_q 10\n", "unknown parameter tank_q"),
    (lambda text: text.replace("c_bit2_f 80e-15\n", ""), "parameter c_bit2_f is missing"),
])
def test_bad_parameter_file_stops(codes_image, tmp_path, edit, message):
    print(f"model: a parameter file that must stop the model ({message})")
    path = tmp_path / "bad.txt"
    path.write_text(edit(KNOWN.read_text()))
    result = subprocess.run(["vvp", "-n", str(codes_image), f"+vco_params={path}"], cwd=tmp_path,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode != 0
    assert message in result.stdout


def test_varactor_fit_on_one_code_at_fine_steps():
    # Code 31 at 13 tunes 0.1 V apart from the model bench at ss_hot, where
    # an unscaled solver stopped at a 4.8 fF residual
    print("fitting the C(V) of code 31 at ss_hot from 13 tunes")
    tunes, frequencies = [], []
    for line in (CASES / "tune_ss_hot.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            tune, frequency = line.split()
            tunes.append(float(tune))
            frequencies.append(float(frequency) * 1e9)
    assert len(tunes) == 13
    shape = fit_varactor(tunes, {31: frequencies}, 2e-9, 13.16)
    assert shape["residual_f"] < 0.5e-15
    assert shape["cvar_span_f"] == pytest.approx(60.7e-15, rel=0.02)
    assert shape["cvar_inflection_v"] == pytest.approx(0.84, abs=0.01)
    assert shape["cvar_width_v"] == pytest.approx(0.335, rel=0.02)
