"""Whole search on transistors"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from gasket.spice import SimulationError  # noqa: E402
from wholeip import REFERENCE_PERIOD, environment, logic_image, preamble, search_logic, simulate  # noqa: E402

TARGET = 38
WINDOW_CYCLES = 8


def main():
    env = environment("top")
    image = logic_image(env)
    f_target = TARGET * 16 / (WINDOW_CYCLES * REFERENCE_PERIOD)
    print(f"top: {env['SIGNOFF_CORNER']}: whole search, window 0, target {TARGET}"
          f" ({f_target / 1e9:.4f} GHz)", flush=True)
    body = preamble(env, f"Whole IP band search, target {TARGET}", settled=False)
    body += search_logic(TARGET, image)

    # Run the search and hold the final band
    # The 10 ps step cap lowers an LC frequency by about 5 MHz, small against
    # the 64 MHz of one count with the 8-cycle window. The search ends 3.0 us
    # in (done at 2.60 us after its start at tt), and the final frequency is
    # read 70 ns later, when a one-unit step has settled to about 0.5 MHz.
    control = [
        "save outp outn done cal_error b4 b3 b2 b1 b0",
        "tran 10p 3.1u 0 10p",
        "meas tran done_level find v(done) at=3.06u",
        "meas tran error_level find v(cal_error) at=3.06u",
        "meas tran done_at when v(done)=0.8 rise=1",
        *[f"meas tran b{bit}_level find v(b{bit}) at=3.06u" for bit in range(5)],
        "let final_band = 16 * (b4_level gt 0.8) + 8 * (b3_level gt 0.8) + 4 * (b2_level gt 0.8)"
        " + 2 * (b1_level gt 0.8) + (b0_level gt 0.8)",
        "let vd = v(outp) - v(outn)",
        "meas tran forty_periods trig vd val=0 rise=1 td=3.07u targ vd val=0 rise=41 td=3.07u",
        "let f_final = 40 / forty_periods",
        "let done = done_level gt 0.8",
        "let search_error = error_level gt 0.8",
        "let search_us = (done_at - 400e-9) * 1e6",
        'echo "done = $&done"',
        'echo "search_error = $&search_error"',
        'echo "final_band = $&final_band"',
        'echo "f_final = $&f_final"',
        'echo "search_us = $&search_us"',
    ]
    result = simulate(env, "search", body, control, ["done", "search_error", "final_band", "f_final", "search_us"])
    print(f"final_band = {result['final_band']:.0f}")
    print(f"f_final_ghz = {result['f_final'] / 1e9:.4f}")
    print(f"search_us = {result['search_us']:.3f}")
    if result["done"] < 0.5 or result["search_error"] > 0.5:
        raise SimulationError(f"search ended with done {result['done']:.0f} and error {result['search_error']:.0f},"
                              " so no frequency error is reported")
    print(f"freq_error_mhz = {abs(result['f_final'] - f_target) / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"top: {error}", file=sys.stderr)
        sys.exit(1)
