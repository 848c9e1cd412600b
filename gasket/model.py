"""Real-number model fit and runs"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "rtl" / "vco_model.sv"
SEARCH_BENCH = ROOT / "rtl" / "tb_model_search.sv"
CODES_BENCH = ROOT / "rtl" / "tb_model_codes.sv"
BAND_CAL = ROOT / "rtl" / "band_cal.sv"

CODES = 32
BITS = 5
MID_TUNE = 0.9
REFERENCE_PERIOD = 31.25e-9

# Order and names of rtl/vco_model.sv
PARAMETER_NAMES = (
    "tank_l_h", "tank_r_ohm", "c0_f", "c_bit0_f", "c_bit1_f", "c_bit2_f", "c_bit3_f", "c_bit4_f",
    "cvar_span_f", "cvar_inflection_v", "cvar_width_v",
    "amplitude0_v", "amplitude_bit0_v", "amplitude_bit1_v", "amplitude_bit2_v",
    "amplitude_bit3_v", "amplitude_bit4_v",
    "pn_1mhz_dbc", "startup_delay_s", "enable_offset_hz", "enable_tau_s",
    "code_offset_hz", "code_tau_s",
)

CODE_LINE = re.compile(r"^code (\d+) frequency_hz (\S+) model_hz (\S+) amplitude_v (\S+) edges (\d+)\s*$")
SEARCH_LINE = re.compile(r"^search target (\d+) window (\d+) vtune (\S+) band (\d+) done (\d) error (\d)"
                         r" cycles (\d+)\s*$")


class ModelError(RuntimeError):
    pass


# Largest series loss the fit looks at
LOSS_LIMIT = 100.0


def capacitance(frequency, inductance, loss=0.0):
    """Tank capacitance from w^2 = 1 / (L C) - (R / L)^2"""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return 1.0 / (inductance * (omega ** 2 + (loss / inductance) ** 2))


def frequency_of(capacitance_value, inductance, loss=0.0):
    capacitance_value = np.asarray(capacitance_value, dtype=float)
    return np.sqrt(1.0 / (inductance * capacitance_value) - (loss / inductance) ** 2) / (2 * math.pi)


def varactor(parameters, tune):
    tune = np.asarray(tune, dtype=float)
    return -0.5 * parameters["cvar_span_f"] * np.tanh(
        (tune - parameters["cvar_inflection_v"]) / parameters["cvar_width_v"])


def tank_frequency(parameters, code, tune=MID_TUNE):
    total = parameters["c0_f"] + varactor(parameters, tune)
    for bit in range(BITS):
        if code >> bit & 1:
            total = total + parameters[f"c_bit{bit}_f"]
    return frequency_of(total, parameters["tank_l_h"], parameters["tank_r_ohm"])


def code_amplitude(parameters, code):
    level = parameters["amplitude0_v"]
    for bit in range(BITS):
        if code >> bit & 1:
            level += parameters[f"amplitude_bit{bit}_v"]
    return level


def fit_varactor(tunes, frequencies, inductance, loss=0.0):
    """Common tanh C(V) under each code's own base, from {code: [f at each tune]}"""
    tunes = np.asarray(tunes, dtype=float)
    codes = sorted(frequencies)
    measured = {code: capacitance(frequencies[code], inductance, loss) for code in codes}
    if any(values.shape != tunes.shape for values in measured.values()):
        raise ModelError("every code needs a frequency at every tune voltage")
    if tunes.size < 4:
        raise ModelError(f"{tunes.size} tune voltages are too few for the C(V) fit")

    # Start from the mean slope across the range
    swing = np.mean([values[0] - values[-1] for values in measured.values()])
    start = [swing / math.tanh(1.0), MID_TUNE, 0.5 * (tunes[-1] - tunes[0]),
             *(np.mean(measured[code]) for code in codes)]

    def residuals(vector):
        span, inflection, width = vector[:3]
        shape = -0.5 * span * np.tanh((tunes - inflection) / width)
        return np.concatenate([(base + shape - measured[code]) * 1e15
                               for base, code in zip(vector[3:], codes)])

    # Scale each unknown to its size, because capacitances near 1e-13 F beside
    # volts near 1 stopped the solver on its step tolerance far from the fit
    lower = [0.0, tunes[0], 0.02, *([0.0] * len(codes))]
    upper = [np.inf, tunes[-1], 5.0, *([np.inf] * len(codes))]
    scale = [max(abs(swing), 1e-15), 0.1, 0.1, *(max(abs(value), 1e-15) for value in start[3:])]
    result = least_squares(residuals, start, bounds=(lower, upper), x_scale=scale)
    if not result.success:
        raise ModelError(f"C(V) fit did not converge: {result.message}")
    span, inflection, width = result.x[:3]
    return {"cvar_span_f": span, "cvar_inflection_v": inflection, "cvar_width_v": width,
            "residual_f": float(np.max(np.abs(result.fun))) * 1e-15}


def fit_loss(bits, full, inductance):
    """Series loss that makes the sum of the bits meet code 31, from mid-tune frequencies"""
    def miss(loss):
        base = capacitance(bits[0], inductance, loss)
        total = base + sum(capacitance(bits[1 << bit], inductance, loss) - base for bit in range(BITS))
        return float(frequency_of(total, inductance, loss)) / full - 1

    # The bits may also add up low, and a loss can't mend that
    if miss(0.0) <= 0:
        return 0.0, miss(0.0)
    if miss(LOSS_LIMIT) >= 0:
        raise ModelError(f"no series loss up to {LOSS_LIMIT} Ohm meets code 31 ({miss(0.0) * 100:+.3f} % without)")
    return brentq(miss, 0.0, LOSS_LIMIT, xtol=1e-6), miss(0.0)


def fit_parameters(bits, full, tunes, tune_frequencies, inductance, fixed):
    """Model parameters from the block runs

    bits: {code: (frequency, amplitude)} at mid-tune for code 0 and each bit alone
    full: frequency of code 31 at mid-tune, in the run of the bits
    tune_frequencies: {code: [frequency at each of tunes]}
    fixed: the parameters that no block run here sets
    """
    needed = [0, *(1 << bit for bit in range(BITS))]
    missing = [code for code in needed if code not in bits]
    if missing:
        raise ModelError(f"no mid-tune run of code {missing[0]}")
    loss, superposition = fit_loss({code: bits[code][0] for code in needed}, full, inductance)
    parameters = {"tank_l_h": inductance, "tank_r_ohm": loss}
    shape = fit_varactor(tunes, tune_frequencies, inductance, loss)
    parameters.update({name: shape[name] for name in ("cvar_span_f", "cvar_inflection_v", "cvar_width_v")})

    # Bank from each bit alone against code 0
    base = capacitance(bits[0][0], inductance, loss)
    parameters["c0_f"] = float(base - varactor(parameters, MID_TUNE))
    parameters["amplitude0_v"] = bits[0][1]
    for bit in range(BITS):
        frequency, amplitude = bits[1 << bit]
        parameters[f"c_bit{bit}_f"] = float(capacitance(frequency, inductance, loss) - base)
        parameters[f"amplitude_bit{bit}_v"] = amplitude - bits[0][1]

    parameters.update(fixed)
    unknown = [name for name in parameters if name not in PARAMETER_NAMES]
    absent = [name for name in PARAMETER_NAMES if name not in parameters]
    if unknown or absent:
        raise ModelError(f"parameter set is wrong: unknown {unknown}, missing {absent}")
    return parameters, {"residual_f": shape["residual_f"], "superposition": superposition}


def write_parameters(path, parameters, header):
    lines = [f"# {line}" for line in header]
    lines += [f"{name} {parameters[name]:.9g}" for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or fields[0] not in PARAMETER_NAMES:
            raise ModelError(f"{path}:{number}: cannot read {line!r}")
        parameters[fields[0]] = float(fields[1])
    absent = [name for name in PARAMETER_NAMES if name not in parameters]
    if absent:
        raise ModelError(f"{path}: missing {', '.join(absent)}")
    return parameters


def window_time(window):
    return (8 << min(window, 4)) * REFERENCE_PERIOD


def search_target(frequency, window=4):
    return math.floor(frequency * window_time(window) / 16)


def nearest_code(frequencies, wanted):
    """Code whose frequency lies nearest wanted, from {code: frequency}"""
    return min(frequencies, key=lambda code: abs(frequencies[code] - wanted))


def compile_bench(top, image, sources):
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *(str(path) for path in sources)]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {top}:\n{result.stdout}")
    return image


def run_bench(image, plusargs, workdir):
    command = ["vvp", "-n", str(image), *(f"+{name}={value}" for name, value in plusargs.items())]
    result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError(f"vvp {Path(image).name} failed ({result.returncode}):\n{result.stdout}")
    return result.stdout


def read_codes(text):
    """{code: (div_clk frequency x 16, model frequency, amplitude, edges)} from the codes bench"""
    found = {}
    for line in text.splitlines():
        if line.startswith("code "):
            match = CODE_LINE.match(line)
            if match is None:
                raise ModelError(f"unparsed codes line: {line!r}")
            if int(match[5]) < 3:
                raise ModelError(f"code {match[1]}: only {match[5]} div_clk edges in the window")
            found[int(match[1])] = (float(match[2]), float(match[3]), float(match[4]), int(match[5]))
    if sorted(found) != list(range(CODES)):
        raise ModelError(f"codes bench gave {len(found)} of {CODES} codes")
    return found


def read_search(text):
    lines = [line for line in text.splitlines() if line.startswith("search ")]
    if len(lines) != 1:
        raise ModelError(f"search bench printed {len(lines)} result lines:\n{text}")
    match = SEARCH_LINE.match(lines[0])
    if match is None:
        raise ModelError(f"unparsed search line: {lines[0]!r}")
    return {"target": int(match[1]), "window": int(match[2]), "vtune": float(match[3]),
            "band": int(match[4]), "done": int(match[5]), "error": int(match[6]), "cycles": int(match[7])}
