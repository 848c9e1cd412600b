"""First search decision, settling and divider ratio"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from gasket.frequency import WaveformError, rising_crossings  # noqa: E402
from gasket.raw import RawError, read_raw  # noqa: E402
from gasket.spice import SimulationError  # noqa: E402
from wholeip import (PAIR_IMAGE, REFERENCE_PERIOD, environment, fixed_code, logic_image,  # noqa: E402
                     preamble, search_logic, simulate)

WINDOW_CYCLES = 8
OFFSET = 100e6
# A search after a power-up starts 400 ns after enable; the start window
# closes 0.55 to 1.11 us after enable over the corners.
SEARCH_START = 400e-9
SETTLED_FROM = 1.3e-6
# The search's first count is read from this long after its start, over
# this many periods, in the search runs and in the power-up run alike
COUNT_DELAY = 200e-9
COUNT_PERIODS = 500
# The decision run starts from the enabled operating point, where the strong
# kick brings the tank near full amplitude within 20 ns. Both first decisions
# fall on the reference edge 566 ns after start, so the run ends 14 ns later.
DECISION_START = 30e-9
DECISION_STOP = 580e-9
RESET_RELEASE = 20e-9
# band_cal holds code 0 until start and sets code 16 on the third reference
# edge after start rises (468.75 ns); in a search run after a power-up at
# tt, b4 crossed mid-supply at 471.0 ns (a scratch run of the first bench's
# earlier power-up search deck). The power-up run steps b4 there.
SEARCH_B4_AT = 470.5e-9


def divider_top(env):
    body = preamble(env, "Divider ratio at the top of the band", settled=True) + fixed_code(0, 1.5)
    control = ["save outp outn div16", "tran 5p 60n 0 5p", "write divider.raw outp outn div16",
               'echo "divider_run = 1"']
    simulate(env, "divider", body, control, ["divider_run"])
    waves = read_raw(Path(env["SIGNOFF_DIR"]) / "divider.raw", ["v(outp)", "v(outn)", "v(div16)"])
    keep = waves.time >= 20e-9
    time = waves.time[keep]
    vco = rising_crossings(time, waves["v(outp)"][keep] - waves["v(outn)"][keep])
    divided = rising_crossings(time, waves["v(div16)"][keep], level=0.5 * float(env["SIGNOFF_VDD"]))
    if divided.size < 3 or vco.size < 32:
        raise SimulationError(f"divider: {vco.size} VCO and {divided.size} div16 edges in 20 to 60 ns")

    # Count VCO cycles between the first and last divided edges
    cycles = np.count_nonzero((vco > divided[0]) & (vco <= divided[-1]))
    ratio = cycles / (divided.size - 1)
    f_top = (vco.size - 1) / (vco[-1] - vco[0])
    return ratio, f_top


def powered_code16(env):
    # The first trial code after a power-up, read in the first count window
    # of a search that starts 400 ns after enable and again once settled, in
    # one run with one 10 ps step, so that the step error cancels. As in the
    # search, code 0 is held until the search sets code 16, so the window
    # reads the settling after enable and after that step together. The
    # whole search after a power-up runs in the top bench at tt. The operating
    # point is not a settled start here: the onset of oscillation moves the
    # tail gates through the tail's gate-drain charge, and the 25 us filter
    # holds that shift (7.8 mV and 10 MHz at ss_cold_lowcap), where the start
    # window after a power-up takes it up on the reference. The settled value
    # is read after the start window, the first window where the search
    # reads it. The divider's clock load stands in for the divider, which
    # moves no frequency by more than 0.1 MHz.
    body = preamble(env, "Code 16 at mid-tune after a power-up, set as the search sets it", settled=False,
                    divider=False)
    body += [line for line in fixed_code(0, 0.9) if not line.startswith("Rb4 ")]
    body += ["* b4 set as the search sets it",
             f"Vb4 b4_step 0 pwl(0 0 {SEARCH_B4_AT:.5g} 0 {SEARCH_B4_AT + 100e-12:.5g} {{vdd}})",
             "Rb4 b4_step b4 1k"]
    first_from = SEARCH_START + COUNT_DELAY
    control = [
        "save outp outn xvco.xbias.late",
        f"tran 10p {SETTLED_FROM + 150e-9:.4g} 0 10p",
        "let vd = v(outp) - v(outn)",
        f"meas tran first_periods trig vd val=0 rise=1 td={first_from:.4g}"
        f" targ vd val=0 rise={COUNT_PERIODS + 1} td={first_from:.4g}",
        f"meas tran settled_periods trig vd val=0 rise=1 td={SETTLED_FROM:.4g}"
        f" targ vd val=0 rise=301 td={SETTLED_FROM:.4g}",
        f"meas tran late_level find v(xvco.xbias.late) at={SETTLED_FROM:.4g}",
        f"let f_first = {COUNT_PERIODS} / first_periods",
        "let f_settled = 300 / settled_periods",
        f"let window_closed = late_level gt {0.5 * float(env['SIGNOFF_VDD']):.4g}",
        'echo "f_first = $&f_first"',
        'echo "f_settled = $&f_settled"',
        'echo "window_closed = $&window_closed"',
    ]
    result = simulate(env, "powered", body, control, ["f_first", "f_settled", "window_closed"])
    if result["window_closed"] < 0.5:
        raise SimulationError(f"powered: the start window is still open {SETTLED_FROM * 1e6:.2f} us after enable")
    return result


def op_start_code16(env):
    # The same code from the enabled operating point with the strong kick, as
    # the benches of the tank start, to print how far that start reads off
    body = preamble(env, "Code 16 at mid-tune from the enabled operating point", settled=True, divider=False)
    body += fixed_code(16, 0.9)
    control = [
        "save outp outn",
        "tran 10p 60n 0 10p",
        "let vd = v(outp) - v(outn)",
        "meas tran periods trig vd val=0 rise=1 td=25n targ vd val=0 rise=71 td=25n",
        "let f_op_start = 70 / periods",
        'echo "f_op_start = $&f_op_start"',
    ]
    return simulate(env, "op_start", body, control, ["f_op_start"])["f_op_start"]


def first_decisions(env, above_target, below_target, image):
    # One run makes both decisions. The search whose target lies below the
    # VCO sets the bank, and a second search in the same image counts the
    # same div_clk against the target above it. Both set code 16 on the same
    # reference edge and decide on the same edge, so up to its decision the
    # second search sees exactly the VCO that it would have set itself.
    # From the enabled operating point the search starts at once. The first
    # window after a power-up reads within settle_error of the settled
    # frequency (powered_code16), far inside the 100 MHz offset.
    start = DECISION_START
    title = f"First search decisions, targets {above_target} and {below_target}, from the operating point"
    body = preamble(env, title, settled=True)
    body += search_logic(above_target, image, start, RESET_RELEASE, watch_target=below_target)

    # Read the first count 31 reference cycles in, when bit 3 is tried
    # Keep the 10 ps step cap: with the divider and the logic a 15 ps cap
    # rejected more steps and ran slower. Its frequency error of a few MHz
    # is small against the 100 MHz offset of the targets.
    control = [
        "save outp outn b4 b3 done cal_error watch_band4 watch_band3 watch_done watch_error",
        f"tran 10p {start + DECISION_STOP:.4g} 0 10p",
        "let vd = v(outp) - v(outn)",
        f"meas tran count_periods trig vd val=0 rise=1 td={start + COUNT_DELAY:.4g}"
        f" targ vd val=0 rise={COUNT_PERIODS + 1} td={start + COUNT_DELAY:.4g}",
        f"let f_count = {COUNT_PERIODS} / count_periods",
        'echo "f_count = $&f_count"',
    ]
    wanted = ["f_count"]
    nodes = {"above": ("b4", "b3", "done", "cal_error"),
             "below": ("watch_band4", "watch_band3", "watch_done", "watch_error")}
    for side, (band4, band3, done, error) in nodes.items():
        control += [
            f"meas tran decide_at_{side} when v({band3})=0.8 rise=1",
            f"let read_at = decide_at_{side} + 2n",
            f"meas tran b4_level_{side} find v({band4}) at=$&read_at",
            f"meas tran b4_before_{side} find v({band4}) at={start + 400e-9:.4g}",
            f"meas tran error_level_{side} find v({error}) at=$&read_at",
            f"meas tran done_level_{side} find v({done}) at=$&read_at",
            f"let kept_{side} = b4_level_{side} gt 0.8",
            f"let clean_{side} = (b4_before_{side} gt 0.8) and (error_level_{side} lt 0.8)"
            f" and (done_level_{side} lt 0.8)",
            f"let decide_after_{side} = decide_at_{side} - {start:.4g}",
            f'echo "decide_after_{side} = $&decide_after_{side}"',
            f'echo "kept_{side} = $&kept_{side}"',
            f'echo "clean_{side} = $&clean_{side}"',
        ]
        wanted += [f"decide_after_{side}", f"kept_{side}", f"clean_{side}"]
    values = simulate(env, "decisions", body, control, wanted)
    return {side: {key: values[f"{key}_{side}"] for key in ("decide_after", "kept", "clean")}
            | {"f_count": values["f_count"]} for side in ("above", "below")}


def main():
    env = environment("first")
    image = logic_image(env, PAIR_IMAGE)
    corner = env["SIGNOFF_CORNER"]
    gate = WINDOW_CYCLES * REFERENCE_PERIOD / 16

    # Check the divider at the top of the band
    print(f"first: {corner}: code 0 at tune 1.5 V from the enabled operating point", flush=True)
    ratio, f_top = divider_top(env)
    print(f"f_top_ghz = {f_top / 1e9:.4f}")
    print(f"div_ratio_top = {ratio:.3f}")
    print(f"divider_ok = {int(ratio == 16.0)}")

    # Measure the first trial code after a power-up, settled and in the first window
    print(f"first: {corner}: code 16 at tune 0.9 V after a power-up", flush=True)
    powered = powered_code16(env)
    f_code16 = powered["f_settled"]
    print(f"f_code16_ghz = {f_code16 / 1e9:.4f}")
    print(f"f_code16_first_window_ghz = {powered['f_first'] / 1e9:.4f}")
    f_op_start = op_start_code16(env)
    print(f"op_start_offset_mhz = {(f_op_start - f_code16) / 1e6:.2f}")

    # Run both searches to their first decisions, one on each side of the VCO
    targets = {"above": math.floor((f_code16 - OFFSET) * gate), "below": math.ceil((f_code16 + OFFSET) * gate)}
    print(f"first: {corner}: searches with targets {targets['above']} (VCO above) and {targets['below']}"
          " (VCO below)", flush=True)
    results = first_decisions(env, targets["above"], targets["below"], image)
    for side, target in targets.items():
        offset = results[side]["f_count"] - target / gate
        if side == "below":
            offset = -offset
        print(f"target_{side} = {target}")
        print(f"offset_{side}_mhz = {offset / 1e6:.1f}")
        print(f"decide_{side}_us = {results[side]['decide_after'] * 1e6:.4f}")

    # Compare the first count window after power-up with the settled code
    print(f"settle_error_mhz = {abs(powered['f_first'] - f_code16) / 1e6:.3f}")

    # Keep bit 4 when the VCO is above the target, drop it when below
    above, below = results["above"], results["below"]
    correct_above = int(above["clean"] > 0.5 and above["kept"] > 0.5)
    correct_below = int(below["clean"] > 0.5 and below["kept"] < 0.5)
    print(f"correct_above = {correct_above}")
    print(f"correct_below = {correct_below}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, RawError, WaveformError) as error:
        print(f"first: {error}", file=sys.stderr)
        sys.exit(1)
