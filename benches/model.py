"""Model bench"""

import multiprocessing
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from gasket.bands import bit_points, gray_order, slot_starts  # noqa: E402
from gasket.model import (BAND_CAL, CODES, CODES_BENCH, MID_TUNE, MODEL, SEARCH_BENCH,  # noqa: E402
                          ModelError, code_amplitude, compile_bench, fit_parameters, nearest_code,
                          read_codes, read_parameters, read_search, run_bench, search_target,
                          tank_frequency, write_parameters)
from gasket.spice import SimulationError  # noqa: E402
from wholeip import environment, preamble, simulate  # noqa: E402

INDUCTANCE = 2e-9
WINDOW_CODE = 4
CHANNELS = (2.402e9, 2.440e9, 2.480e9)

# Records outside CI
RECORD_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
RECORD_CHANNELS = tuple(2.402e9 + 2e6 * index for index in range(40))
RECORD_TUNES = (0.6, 1.2)

# Slots
# Every pass starts from the enabled operating point with the kick, and each
# slot is read over 10 periods at its end. A step of b3 or b4 gets a long
# slot, because the frequency settles slowly after many units switch (see
# the block runs below). A pass that holds one code has no step to settle
# from and ends 10 ns after the start: read at 24 to 30 ns, code 31's tuning
# gains stayed within 0.7 MHz/V of a read at 34 to 40 ns at ss_hot (scratch
# runs, extracted core).
START = 20e-9
SLOT = 20e-9
LONG_SLOT = 40e-9
SINGLE_SLOT = 10e-9
WINDOW = 6e-9

# Step cap
# A 15 ps cap reads every transistor frequency about 0.25% lower than a
# 10 ps cap, and the fit follows it, so the rows hardly move: the worst
# model error read 0.025% against 0.027% at tt and 0.132% against 0.136% at
# ss_cold, and the search code error stayed 0 (signoff sim model at both
# caps, extracted core), for seven tenths of the CPU time. The planted MSB
# fault's search now misses by 8 codes at ss_hot and by none at tt, where
# 10 ps missed by 7 codes at both: which channels fall where its bands fold
# over hangs on a few MHz.
STEP = 15e-12

# Block runs
# A code step leaves the frequency high for a while, by about as much as the
# number of units switched. Stepping the codes in binary order, code 16 read
# 0.29 % and 0.105 % higher with 12 and 15 ns slots than with 20 ns at tt,
# and with 20 ns slots the model missed the codes above 16 by up to 0.35 %
# at ss_hot (signoff sim model, extracted core).
# Both runs therefore step one bit at a time where they can: the check run
# walks the codes in Gray order, and the fit run reaches each bit alone from
# a neighbour that differs in a smaller bit and ends on code 31. It starts
# at code 0, as the check run does, because the 25 us tail filter keeps the
# state of that start through a run.
BIT_PASS = (MID_TUNE, (0, 1, 3, 2, 6, 4, 12, 8, 24, 16, 31), True)
BIT_CODES = (0, 1, 2, 4, 8, 16)

# Tune passes
# Code 31, the lowest tuning gain, at every tune from 0.3 to 1.5 V in 0.1 V
# steps, each pass from its own operating point, so that the gain is read
# settled, as a loop that moves vtune slowly sees it. Stepping vtune every
# 10 ns in one run read the gain up to 5.4 MHz/V off at tt (scratch runs),
# because the varactor gates recover from each step through 20 kOhm and
# 1.6 pF.
TUNES = tuple(round(0.3 + 0.1 * step, 1) for step in range(13))
TUNE_CODE = 31
TUNE_CODES = (TUNE_CODE,)
FIT_PASSES = (BIT_PASS, *((tune, TUNE_CODES, False) for tune in TUNES))
CHECK_CODES = tuple(gray_order(CODES))

# Phase noise at 1 MHz from 2.44 GHz
# ISF estimates of the pnoise bench in the clean-clone CI run of commit
# 9cba182 (extracted core). That run's README gives tt and the worst corner,
# ss_cold, so the other corners take the worst figure.
PHASE_NOISE_DBC = {"tt": -115.9, "ss_cold": -114.3}
WORST_PHASE_NOISE_DBC = -114.3

# Settling after enable and after a code change
# Start-up is the startup bench's t90 at ss_hot, the enable offset gives the
# first bench's settle_error at ff_cold (1.50 MHz) in the first count window
# 600 ns after enable, both from the same CI run. The code offset is the
# b4step bench's window error at tt (schematic core) and decays with the
# 25 us tail filter. The first bench has since read settle_error within one
# power-up run, at most 0.41 MHz (ss_cold) in the clean-clone CI run of
# b06b4f2. The larger offset is kept, a harsher power-up.
SETTLING = {
    "startup_delay_s": 70.4e-9,
    "enable_offset_hz": 8.8e6,
    "enable_tau_s": 300e-9,
    "code_offset_hz": -0.35e6,
    "code_tau_s": 25e-6,
}


def pass_starts(codes, settle):
    """Start of each slot of a pass and the end of the last"""
    slot = SINGLE_SLOT if len(codes) == 1 else SLOT
    return slot_starts(codes, START, slot, LONG_SLOT, settle)


def bit_levels(codes, settle, bit, high):
    """PWL points of one bit over a pass, high when set"""
    return [(moment, high if value else 0) for moment, value in bit_points(codes, pass_starts(codes, settle), bit)]


def deck(env, title, passes):
    """Body, control and figure names of one run of (tune, codes, settle) passes"""
    vdd = float(env["SIGNOFF_VDD"])
    body = preamble(env, title, settled=True, divider=False)
    body += ["", "* Tune", f"Vtune tune_source 0 {passes[0][0]}", "Rtune tune_source vtune 1k", "", "* Code steps"]
    for bit in range(5):
        text = " ".join(f"{moment:.7g} {level}" for moment, level in bit_levels(*passes[0][1:], bit, "{vdd}"))
        body += [f"Vb{bit} b{bit}_source 0 PWL({text})", f"Rb{bit} b{bit}_source b{bit} 1k"]

    # One transient a pass, each from the operating point
    control = ["save outp outn"]
    wanted = []
    for number, (tune, codes, settle) in enumerate(passes):
        control += ["", f"* Pass {number}: codes {' '.join(map(str, codes))} at vtune {tune} V"]
        if number:
            control.append(f"alter vtune dc = {tune}")
            for bit in range(5):
                text = " ".join(f"{moment:.7g} {level:.4g}" for moment, level in bit_levels(codes, settle, bit, vdd))
                control.append(f"alter @vb{bit}[pwl] = [ {text} ]")
        starts = pass_starts(codes, settle)
        control += [f"tran {STEP:.3g} {starts[-1]:.6g} 0 {STEP:.3g}", "let vdiff = v(outp) - v(outn)"]

        # Print kHz above 2 GHz, because echo keeps six digits
        for index in range(len(codes)):
            stop = starts[index + 1]
            begin = stop - WINDOW
            control += [
                f"meas tran first when vdiff=0 rise=1 from={begin:.6g}",
                f"meas tran last when vdiff=0 rise=11 from={begin:.6g}",
                f"meas tran top max vdiff from={begin:.6g} to={stop:.6g}",
                f"meas tran bottom min vdiff from={begin:.6g} to={stop:.6g}",
                "let offset = (10 / (last - first) - 2e9) / 1e3",
                "let swing = (top - bottom) / 2",
                f'echo "f_{number}_{index}_khz = $&offset"',
                f'echo "a_{number}_{index} = $&swing"',
            ]
            wanted += [f"f_{number}_{index}_khz", f"a_{number}_{index}"]
    return body, control, wanted


def reading_hz(values, number, index):
    return 2e9 + 1e3 * values[f"f_{number}_{index}_khz"]


def timed_simulation(env, name, body, control, wanted):
    # Runs in its own process, so that its children's CPU time is this run's
    started = time.monotonic()
    values = simulate(env, name, body, control, wanted)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return values, used.ru_utime + used.ru_stime, time.monotonic() - started


def block_runs(env, corner):
    fit_deck = deck(env, f"Model fit run at {corner}: each bit alone at mid-tune, code 31 over the tune range",
                    FIT_PASSES)
    check_deck = deck(env, f"Model check run at {corner}: every code at mid-tune in Gray order",
                      [(MID_TUNE, CHECK_CODES, True)])

    # Fit and check side by side, one thread each
    print(f"model: {corner}: fit run ({len(FIT_PASSES)} passes) and check run ({CODES} codes),"
          f" {SLOT * 1e9:.0f} and {LONG_SLOT * 1e9:.0f} ns slots, side by side", flush=True)
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=2, mp_context=context, max_tasks_per_child=1) as pool:
        fit_job = pool.submit(timed_simulation, env, "fit", *fit_deck)
        check_job = pool.submit(timed_simulation, env, "check", *check_deck)
        fit_values, fit_cpu, fit_wall = fit_job.result()
        check_values, check_cpu, check_wall = check_job.result()
    print(f"model: {corner}: fit run {fit_cpu:.1f} s of CPU ({fit_wall:.1f} s wall),"
          f" check run {check_cpu:.1f} s of CPU ({check_wall:.1f} s wall)", flush=True)

    # Readings of each pass in code order
    passes = [[(code, reading_hz(fit_values, number, index), fit_values[f"a_{number}_{index}"])
               for index, code in enumerate(codes)] for number, (_, codes, _) in enumerate(FIT_PASSES)]
    transistors = {code: (reading_hz(check_values, 0, index), check_values[f"a_0_{index}"])
                   for index, code in enumerate(CHECK_CODES)}
    return passes, transistors


def tune_readings(passes):
    """{code: frequency at each of TUNES} from the fit run's tune passes"""
    return {code: [next(frequency for reading_code, frequency, _ in readings if reading_code == code)
                   for readings in passes[1:]] for code in TUNE_CODES}


def fit(passes, corner):
    for (tune, _, _), readings in zip(FIT_PASSES, passes):
        for code, frequency, amplitude in readings:
            print(f"model: {corner}: fit run at {tune:.1f} V: code {code:2d}: {frequency / 1e9:.6f} GHz,"
                  f" {amplitude:.3f} V peak")
    bits = {code: (frequency, amplitude) for code, frequency, amplitude in passes[0] if code in BIT_CODES}
    full = next(frequency for code, frequency, _ in passes[0] if code == 31)
    tune_frequencies = tune_readings(passes)
    fixed = dict(SETTLING, pn_1mhz_dbc=PHASE_NOISE_DBC.get(corner, WORST_PHASE_NOISE_DBC))
    if corner not in PHASE_NOISE_DBC:
        print(f"model: {corner}: no phase noise figure of its own, the worst corner's"
              f" {WORST_PHASE_NOISE_DBC} dBc/Hz is taken")
    parameters, quality = fit_parameters(bits, full, TUNES, tune_frequencies, INDUCTANCE, fixed)

    # Print the fit
    print(f"model: {corner}: the bits alone add up to code 31 {quality['superposition'] * 100:+.3f} % off in"
          f" frequency, met by a series loss of {parameters['tank_r_ohm']:.2f} Ohm")
    print(f"model: {corner}: C(V) fit: span {parameters['cvar_span_f'] * 1e15:.2f} fF, inflection"
          f" {parameters['cvar_inflection_v']:.3f} V, width {parameters['cvar_width_v']:.3f} V,"
          f" worst residual {quality['residual_f'] * 1e15:.2f} fF")
    steps = ", ".join(f"{parameters[f'c_bit{bit}_f'] * 1e15:.2f}" for bit in range(5))
    print(f"model: {corner}: C0 {parameters['c0_f'] * 1e15:.1f} fF, bits 0 to 4: {steps} fF")
    for tune, measured in zip(TUNES, tune_frequencies[TUNE_CODE]):
        predicted = tank_frequency(parameters, TUNE_CODE, tune)
        print(f"model: {corner}: code {TUNE_CODE} at {tune:.1f} V: fit run {measured / 1e9:.6f} GHz, model"
              f" equations {predicted / 1e9:.6f} GHz ({(predicted / measured - 1) * 100:+.3f} %)")
    return parameters


def tuning_gains(passes, corner):
    """Least and largest tuning gain of code 31 between neighbouring tunes, in MHz/V"""
    readings = tune_readings(passes)[TUNE_CODE]
    gains = []
    for low, high, low_frequency, high_frequency in zip(TUNES, TUNES[1:], readings, readings[1:]):
        gains.append((high_frequency - low_frequency) / (high - low) / 1e6)
        print(f"model: {corner}: code {TUNE_CODE}, vtune {low:.1f} to {high:.1f} V: {gains[-1]:.2f} MHz/V")
    return min(gains), max(gains)


def agreement(parameters, transistors, corner, workdir):
    image = compile_bench("tb_model_codes", workdir / "tb_model_codes.vvp", [CODES_BENCH, MODEL])
    model = read_codes(run_bench(image, {"vco_params": "vco_params.txt", "vtune": MID_TUNE}, workdir))
    worst = 0.0
    for code in range(CODES):
        measured, swing = transistors[code]
        predicted, _, level, _ = model[code]
        error = (predicted / measured - 1) * 100
        worst = max(worst, abs(error))
        print(f"model: {corner}: code {code:2d}: transistors {measured / 1e9:.5f} GHz {swing:.3f} V,"
              f" model {predicted / 1e9:.5f} GHz {level:.3f} V, error {error:+.3f} %")

        # Hold the model's div_clk to its own equations
        expected = tank_frequency(parameters, code)
        if abs(predicted / expected - 1) > 1e-5 or abs(level - code_amplitude(parameters, code)) > 1e-3:
            raise ModelError(f"code {code}: the model reads {predicted:.6e} Hz and {level:.4f} V against"
                             f" {expected:.6e} Hz and {code_amplitude(parameters, code):.4f} V from its equations")
    return worst


def searches(transistors, corner, workdir):
    image = compile_bench("tb_model_search", workdir / "tb_model_search.vvp", [SEARCH_BENCH, BAND_CAL, MODEL])
    frequencies = {code: transistors[code][0] for code in range(CODES)}
    worst = 0
    for channel in CHANNELS:
        target = search_target(channel, WINDOW_CODE)
        result = read_search(run_bench(image, {"vco_params": "vco_params.txt", "target": target,
                                               "window": WINDOW_CODE, "vtune": MID_TUNE}, workdir))
        nearest = nearest_code(frequencies, channel)
        if result["done"] != 1 or result["error"] != 0:
            print(f"model: {corner}: {channel / 1e9:.3f} GHz: the search ended with error set")
            distance = CODES
        else:
            distance = abs(result["band"] - nearest)
        worst = max(worst, distance)
        print(f"model: {corner}: {channel / 1e9:.3f} GHz, target {target}: search code {result['band']}"
              f" ({frequencies[result['band']] / 1e9:.5f} GHz on transistors), nearest code {nearest}"
              f" ({frequencies[nearest] / 1e9:.5f} GHz), {distance} codes apart,"
              f" {result['cycles']} reference cycles", flush=True)
    return worst


def read_transistor_codes(path):
    frequencies = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            code, frequency = line.split()
            frequencies[int(code)] = float(frequency)
    if sorted(frequencies) != list(range(CODES)):
        raise ModelError(f"{path}: {len(frequencies)} of {CODES} codes")
    return frequencies


def record_search(image, workdir, parameters_path, channel, tune):
    target = search_target(channel, WINDOW_CODE)
    return target, read_search(run_bench(image, {"vco_params": parameters_path.resolve(), "target": target,
                                                 "window": WINDOW_CODE, "vtune": tune}, workdir))


def write_record(path, header, columns, rows):
    missed = sum(1 for row in rows if row[-1] != "pass")
    worst = max(row[-2] for row in rows)
    widths = [max(len(str(item)) for item in column) for column in zip(columns, *rows)]
    lines = [f"# {line}" for line in header]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip()
              for row in (columns, *rows)]
    lines.append(f"# {len(rows)} searches, {missed} missed, worst code error {worst}")
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"model records: wrote {path}: {len(rows)} searches, {missed} missed, worst code error {worst}", flush=True)
    return missed


def clean_commit():
    """Short hash of HEAD, or None while tracked files differ from it"""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, stdout=subprocess.PIPE,
                            text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             stdout=subprocess.PIPE, text=True).stdout
    return commit if commit and not changed.strip() else None


def records(source, out):
    source, out = Path(source), Path(out)

    # Both the model-sim run and the searches must be of the committed tree
    commit = clean_commit()
    if commit is None:
        raise ModelError("the tree has uncommitted changes; commit them, then run make model-sim and"
                         " make model-records")
    stamp = source / "commit"
    simulated = stamp.read_text().strip() if stamp.is_file() else None
    if simulated != commit:
        raise ModelError(f"{source} holds no make model-sim run of commit {commit}"
                         f" ({'none' if simulated is None else simulated} found); run make model-sim first")
    workdir = ROOT / "build" / "model-records"
    workdir.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    image = compile_bench("tb_model_search", workdir / "tb_model_search.vvp", [SEARCH_BENCH, BAND_CAL, MODEL])

    # Copy each corner's parameters next to the records
    copies = {}
    transistors = {}
    for corner in RECORD_CORNERS:
        folder = source / "spec" / "model" / corner
        if not (folder / "vco_params.txt").is_file() or not (folder / "transistor_codes.txt").is_file():
            raise ModelError(f"{folder} holds no parameter files of the model bench, run make model-sim first")
        copies[corner] = out / f"model_params_{corner}.txt"
        copies[corner].write_text(f"# Copied by make model-records from the make model-sim run of commit {commit}\n"
                                  + (folder / "vco_params.txt").read_text())
        read_parameters(copies[corner])
        transistors[corner] = read_transistor_codes(folder / "transistor_codes.txt")

    # Every channel at mid-tune against the transistors' nearest code
    jobs = [(corner, channel) for corner in RECORD_CORNERS for channel in RECORD_CHANNELS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: record_search(image, workdir, copies[job[0]], job[1], MID_TUNE), jobs))
    rows = []
    for (corner, channel), (target, result) in zip(jobs, results):
        parameters = read_parameters(copies[corner])
        model_nearest = nearest_code({code: tank_frequency(parameters, code) for code in range(CODES)}, channel)
        nearest = nearest_code(transistors[corner], channel)
        error = CODES if result["error"] else abs(result["band"] - nearest)
        rows.append((corner, f"{channel / 1e6:.0f}", target, result["band"], model_nearest, nearest, error,
                     "pass" if error <= 1 else "miss"))
    header = [
        "Band search on the model at every BLE channel, vtune 0.9 V, 128-cycle window",
        f"Written by benches/model.py (make model-records) from the files of make model-sim, both run on"
        f" commit {commit}.",
        "The parameters are the copies model_params_CORNER.txt beside this record.",
        "A search passes when it lands within one code of the code whose transistor frequency at",
        "mid-tune (the bench's check run, extracted core) lies nearest the channel.",
    ]
    columns = ("corner", "channel_mhz", "target", "band", "model_nearest", "transistor_nearest", "code_error",
               "result")
    missed = write_record(out / "model_channels.txt", header, columns, rows)

    # Every channel with the tune away from mid-rail against the model's own nearest code
    jobs = [(corner, tune, channel) for corner in RECORD_CORNERS for tune in RECORD_TUNES
            for channel in RECORD_CHANNELS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: record_search(image, workdir, copies[job[0]], job[2], job[1]), jobs))
    rows = []
    for (corner, tune, channel), (target, result) in zip(jobs, results):
        parameters = read_parameters(copies[corner])
        frequencies = {code: float(tank_frequency(parameters, code, tune)) for code in range(CODES)}
        nearest = nearest_code(frequencies, channel)
        error = CODES if result["error"] else abs(result["band"] - nearest)
        rows.append((corner, f"{tune:.1f}", f"{channel / 1e6:.0f}", target, result["band"],
                     f"{frequencies[result['band']] / 1e6:.1f}", nearest, error, "pass" if error <= 1 else "miss"))
    header = [
        "Band search on the model at every BLE channel with vtune held at 0.6 and 1.2 V, 128-cycle window",
        f"Written by benches/model.py (make model-records) from the files of make model-sim, both run on"
        f" commit {commit}.",
        "The parameters are the copies model_params_CORNER.txt beside this record. Off mid-tune the",
        "model's C(V) fit is the only reference, so a search passes when it lands within one code of",
        "the code whose model frequency at that tune lies nearest the channel.",
    ]
    columns = ("corner", "vtune_v", "channel_mhz", "target", "band", "band_mhz", "model_nearest", "code_error",
               "result")
    missed += write_record(out / "model_tune.txt", header, columns, rows)
    return missed


def main():
    env = environment("model")
    corner = env["SIGNOFF_CORNER"]
    workdir = Path(env["SIGNOFF_DIR"])

    # Block runs and fit
    passes, transistors = block_runs(env, corner)
    parameters = fit(passes, corner)
    write_parameters(workdir / "vco_params.txt", parameters, [
        f"Model parameters at {corner}, written by benches/model.py from its fit run",
        "on the whole analog IP (vco_analog with the divider's clock load)"])
    lines = [f"# Transistor frequency at vtune {MID_TUNE} V at {corner}, written by benches/model.py from"
             " its check run", *(f"{code} {transistors[code][0]:.9e}" for code in range(CODES))]
    (workdir / "transistor_codes.txt").write_text("\n".join(lines) + "\n")

    least, largest = tuning_gains(passes, corner)
    print(f"tune_gain_min_mhz_per_v = {least:.2f}")
    print(f"tune_gain_max_mhz_per_v = {largest:.2f}", flush=True)

    # Model against the transistors, then the search
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    worst_error = agreement(parameters, transistors, corner, workdir)
    print(f"freq_error_pct = {worst_error:.3f}", flush=True)
    code_error = searches(transistors, corner, workdir)
    print(f"search_code_error = {code_error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {corner}: Icarus runs {used.ru_utime - started.ru_utime:.1f} s of CPU")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["records"]:
            if len(sys.argv) != 4:
                raise SystemExit("usage: benches/model.py records SIGNOFF_SIM_FOLDER RECORD_FOLDER")
            sys.exit(1 if records(sys.argv[2], sys.argv[3]) else 0)
        main()
    except (SimulationError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
