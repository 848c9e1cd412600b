"""Power-up after a fast supply ramp"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from gasket.spice import SimulationError  # noqa: E402
from wholeip import REFERENCE_PERIOD, environment, fixed_code, preamble, simulate  # noqa: E402

RAMP = 100e-9
# vco_cal raises en on the first reference edge after its reset is released,
# here 200 ns after the supplies, and opens its first count window 56
# reference cycles later.
ENABLE = 300e-9
WINDOW_OPEN = ENABLE + 56 * REFERENCE_PERIOD
WINDOW = 8 * REFERENCE_PERIOD
COUNT_PERIODS = 500
SETTLED_PERIODS = 300
# Against a 10 ps step cap at tt and ff_cold, 20 ps read both frequencies of
# the ramp run 0.5% low, the amplitude ratio within 0.0005, the frequency
# change within 0.06 MHz and the bias offset within 0.2 mV (signoff sim of
# this bench with each cap, extracted core), for two thirds of the CPU time.
STEP = 20e-12


def steady_amplitude(env):
    # The same code from the enabled operating point with the strong kick.
    # Its tail gates sit a few millivolts above their settled value, so it
    # reads the amplitude slightly high.
    body = preamble(env, "Code 16 at mid-tune from the enabled operating point", settled=True, divider=False)
    body += fixed_code(16, 0.9)
    control = [
        "save outp outn",
        f"tran {STEP:.3g} 80n 0 {STEP:.3g}",
        "let vd = v(outp) - v(outn)",
        "meas tran steady max vd from=60n to=80n",
        'echo "steady = $&steady"',
    ]
    return simulate(env, "steady", body, control, ["steady"])["steady"]


def ramped(env):
    # Supplies, reference current, vmid and tune rise together from zero, and
    # en rises 200 ns after them, with a kick the size of the tank's thermal
    # noise
    title = "Power-up: supplies ramped in 100 ns, en 200 ns later, code 16 at vtune 0.9 V"
    lines = preamble(env, title, settled=False, divider=False)
    lines = lines[:lines.index("* Supplies and references")]
    lines += [
        "* Supplies and references from zero",
        f"Vdd vdd 0 pwl(0 0 {RAMP:.4g} {{vdd}})",
        f"Iref vdd iref pwl(0 0 {RAMP:.4g} 100u)",
        "Rref vdd iref 1meg",
        f"Vmid mid_source 0 pwl(0 0 {RAMP:.4g} 0.9)",
        "Rmid mid_source vmid 1k",
        f"Vtune tune_source 0 pwl(0 0 {RAMP:.4g} 0.9)",
        "Rtune tune_source vtune 1k",
        "",
        "* Code 16",
        "Rb4 vdd b4 1k",
        *[f"Rb{bit} 0 b{bit} 1k" for bit in range(4)],
        "",
        "* Enable and start kick",
        f"Ven en_source 0 pwl(0 0 {ENABLE:.4g} 0 {ENABLE + 0.1e-9:.4g} {{vdd}})",
        "Ren en_source en 50",
        f"Ikick outp outn pwl(0 0 {ENABLE:.4g} 0 {ENABLE + 0.05e-9:.4g} 1u {ENABLE + 0.1e-9:.4g} 0)",
        "",
        "Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn clk vco_analog",
        "Xload vdd 0 clk divider_load",
    ]
    close = WINDOW_OPEN + WINDOW
    control = [
        "save outp outn xvco.tail_bias iref",
        f"tran {STEP:.3g} {close + 140e-9:.4g} 0 {STEP:.3g}",
        "let vd = v(outp) - v(outn)",
        "",
        "* Amplitude as the window opens",
        f"meas tran opening max vd from={WINDOW_OPEN - 10e-9:.4g} to={WINDOW_OPEN:.4g}",
        'echo "opening = $&opening"',
        "",
        "* Frequency over the window and after it, where the tank runs",
        "if opening > 0.1",
        f"meas tran window_periods trig vd val=0 rise=1 td={WINDOW_OPEN:.4g}"
        f" targ vd val=0 rise={COUNT_PERIODS + 1} td={WINDOW_OPEN:.4g}",
        f"meas tran settled_periods trig vd val=0 rise=1 td={close:.4g}"
        f" targ vd val=0 rise={SETTLED_PERIODS + 1} td={close:.4g}",
        f"let f_window = {COUNT_PERIODS} / window_periods",
        f"let f_settled = {SETTLED_PERIODS} / settled_periods",
        'echo "f_window = $&f_window"',
        'echo "f_settled = $&f_settled"',
        "end",
        "",
        "* Tail gates against the reference over the window",
        f"meas tran tail_mean avg v(xvco.tail_bias) from={WINDOW_OPEN:.4g} to={close:.4g}",
        f"meas tran reference_mean avg v(iref) from={WINDOW_OPEN:.4g} to={close:.4g}",
        "let offset = (tail_mean - reference_mean) * 1000",
        'echo "offset = $&offset"',
    ]
    return simulate(env, "ramped", lines, control, ["opening", "offset"])


def main():
    env = environment("powerup")
    corner = env["SIGNOFF_CORNER"]

    print(f"powerup: {corner}: code 16 at tune 0.9 V from the enabled operating point", flush=True)
    steady = steady_amplitude(env)
    print(f"steady_amplitude_v = {steady:.4f}")

    print(f"powerup: {corner}: supplies ramped in 100 ns, en 200 ns later", flush=True)
    run = ramped(env)
    print(f"window_amplitude_v = {run['opening']:.4g}")
    print(f"powerup_amplitude_ratio = {run['opening'] / steady:.4g}")
    print(f"powerup_bias_offset_mv = {abs(run['offset']):.3f}")

    # A tank that does not run as the window opens has no frequency, and the
    # settling row then has no figure
    if "f_window" in run:
        print(f"f_window_ghz = {run['f_window'] / 1e9:.5f}")
        print(f"f_settled_ghz = {run['f_settled'] / 1e9:.5f}")
        print(f"powerup_settle_error_mhz = {abs(run['f_window'] - run['f_settled']) / 1e6:.3f}")
    else:
        print(f"powerup: {corner}: the tank is not running as the window opens", flush=True)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)
