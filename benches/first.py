"""First search decision and divider ratio"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gasket.frequency import WaveformError, rising_crossings  # noqa: E402
from gasket.raw import RawError, read_raw  # noqa: E402
from gasket.spice import SimulationError, control_block, run_ngspice  # noqa: E402

ROOT = Path.cwd()
LEAF_CELLS = ["varactor", "bias", "buffer", "divider", "inductor"]
REFERENCE_PERIOD = 31.25e-9
WINDOW_CYCLES = 8
OFFSET = 100e6
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"first: {', '.join(missing)} not set, run through signoff")
    return {name: os.environ[name] for name in names}


def standard_cells(header):
    # Find the kit from the model includes of the header
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\.include\s+\"?(\S+?)/libs\.tech/", line.strip())
        if match:
            library = Path(match.group(1)) / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
            if library.is_file():
                return library
    raise SystemExit(f"first: no standard cell library found from {header}")


def preamble(env, title):
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]]
    includes += [ROOT / "ip" / f"{cell}.spice" for cell in LEAF_CELLS]
    includes += [standard_cells(env["SIGNOFF_HEADER"]), ROOT / "ip" / "vco.spice"]
    for path in includes:
        if not Path(path).is_file():
            raise SystemExit(f"first: {path} not found")
    lines = [title, *(f'.include "{path}"' for path in includes)]
    lines += [
        "",
        "* Supplies and references",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 100u",
        "Rref vdd iref 1meg",
        "Vmid mid_source 0 0.9",
        "Rmid mid_source vmid 1k",
        "Rtie vdd tie_high 1k",
        "",
        "* Enable and start kick",
        "Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd})",
        "Ren en_source en 50",
        "Ikick outp outn pwl(0 0 5n 0 5.05n 1u 5.15n 1u 5.2n 0)",
        "",
        "Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16 vco",
    ]
    return lines


def static_code():
    # Code 0 at the top of the tune range, then code 16 at mid-rail
    lines = ["", "* Code and tune steps at 400 ns"]
    lines += ["Vtune tune_source 0 pwl(0 1.5 400n 1.5 400.1n 0.9)", "Rtune tune_source vtune 1k"]
    lines += ["Vb4 b4_source 0 pwl(0 0 400n 0 400.1n {vdd})", "Rb4 b4_source b4 1k"]
    for bit in range(4):
        lines += [f"Rb{bit} 0 b{bit} 1k"]
    return lines


def search_logic(target, image):
    bits = " ".join("tie_high" if target >> bit & 1 else "0" for bit in reversed(range(10)))
    return f"""
* Tune held at mid-rail during the search
Vtune tune_source 0 0.9
Rtune tune_source vtune 1k

* Reference clock, reset and start
Vclk clk_source 0 pulse(0 {{vdd}} 0 1n 1n 14.625n 31.25n)
Rclk clk_source clk_pad 50
Xclk_buf clk_pad 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_2
Vrst rst_source 0 pwl(0 0 150n 0 151n {{vdd}})
Rrst rst_source rst_pad 50
Xrst_buf rst_pad 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Vstart start_source 0 pwl(0 0 400n 0 401n {{vdd}} 500n {{vdd}} 501n 0)
Rstart start_source start_pad 50
Xstart_buf start_pad 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
Xdiv_inv div16 0 0 vdd vdd div_clk sky130_fd_sc_hd__inv_1

* Bridges and logic, window 0 and target {target}
* The delay is off the picosecond grid of the logic's outputs to avoid a
* time step stall.
abridge_clk [clk_ref rst_n start div_clk] [clk_ref_d rst_n_d start_d div_clk_d] bridge_in
abridge_window [0 0 0] [window2 window1 window0] bridge_in
abridge_target [{bits}]
+ [target9 target8 target7 target6 target5 target4 target3 target2 target1 target0] bridge_in
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=100p fall_delay=100p
aband_cal [clk_ref_d rst_n_d start_d div_clk_d window2 window1 window0
+ target9 target8 target7 target6 target5 target4 target3 target2 target1 target0]
+ [band4_d band3_d band2_d band1_d band0_d done_d busy_d error_d] band_cal_model
.model band_cal_model d_cosim simulation="ivlng" sim_args=["{image}"] delay=97.3p
abridge_out [band4_d band3_d band2_d band1_d band0_d done_d busy_d error_d]
+ [band4_drive band3_drive band2_drive band1_drive band0_drive done busy cal_error] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=100p t_fall=100p

* Band code into the IP
""".splitlines() + [
        line for bit in reversed(range(5)) for line in (
            f"Rband{bit} band{bit}_drive band{bit} 100",
            f"Xband{bit}_buf band{bit} 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2")]


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def simulate(env, name, body, control, wanted):
    deck = "\n".join(body) + "\n\n" + control_block(control) + "\n.end\n"
    log = run_ngspice(deck, env["SIGNOFF_DIR"], name)
    values = figures(log)
    missing = [key for key in wanted if key not in values or not math.isfinite(values[key])]
    if missing:
        raise SimulationError(f"{name}: no figure {missing[0]!r} in {name}.log")
    return values


def divider_and_code16(env):
    body = preamble(env, "Divider ratio at the top of the band, then code 16") + static_code()
    control = [
        "save outp outn div16",
        "tran 5p 530n 0 5p",
        "let vd = v(outp) - v(outn)",
        "meas tran forty_periods trig vd val=0 rise=1 td=500n targ vd val=0 rise=41 td=500n",
        "let f_code16 = 40 / forty_periods",
        'echo "f_code16 = $&f_code16"',
        "write divider.raw outp outn div16",
    ]
    f_code16 = simulate(env, "divider", body, control, ["f_code16"])["f_code16"]
    waves = read_raw(Path(env["SIGNOFF_DIR"]) / "divider.raw", ["v(outp)", "v(outn)", "v(div16)"])
    keep = (waves.time >= 320e-9) & (waves.time <= 400e-9)
    time = waves.time[keep]
    vco = rising_crossings(time, waves["v(outp)"][keep] - waves["v(outn)"][keep])
    divided = rising_crossings(time, waves["v(div16)"][keep], level=0.5 * float(env["SIGNOFF_VDD"]))
    if divided.size < 3 or vco.size < 32:
        raise SimulationError(f"divider: {vco.size} VCO and {divided.size} div16 edges in 320 to 400 ns")

    # Count VCO cycles between the first and last divided edges
    cycles = np.count_nonzero((vco > divided[0]) & (vco <= divided[-1]))
    ratio = cycles / (divided.size - 1)
    f_top = (vco.size - 1) / (vco[-1] - vco[0])
    return f_code16, ratio, f_top


def first_decision(env, name, target, image):
    body = preamble(env, f"First search decision, target {target}") + search_logic(target, image)

    # Read the first count 31 reference cycles in, when bit 3 is tried
    # A 10 ps step cap keeps these runs short. Its frequency error of a few
    # MHz is small against the 100 MHz offset of the target.
    control = [
        "save outp outn b4 b3 done cal_error",
        "tran 10p 1u 0 10p",
        "meas tran decide_at when v(b3)=0.8 rise=1",
        "let read_at = decide_at + 2n",
        "meas tran b4_level find v(b4) at=$&read_at",
        "meas tran b4_before find v(b4) at=800n",
        "meas tran error_level find v(cal_error) at=$&read_at",
        "meas tran done_level find v(done) at=$&read_at",
        "let vd = v(outp) - v(outn)",
        "meas tran count_periods trig vd val=0 rise=1 td=600n targ vd val=0 rise=501 td=600n",
        "let f_count = 500 / count_periods",
        "let kept = b4_level gt 0.8",
        "let clean = (b4_before gt 0.8) and (error_level lt 0.8) and (done_level lt 0.8)",
        'echo "decide_at = $&decide_at"',
        'echo "kept = $&kept"',
        'echo "clean = $&clean"',
        'echo "f_count = $&f_count"',
    ]
    return simulate(env, name, body, control, ["decide_at", "kept", "clean", "f_count"])


def main():
    env = environment()
    image = ROOT / "build" / "logic" / "band_cal_cosim.vvp"
    Path(env["SIGNOFF_DIR"], ".spiceinit").write_text(SPICEINIT)
    if not image.is_file():
        raise SystemExit(f"first: {image} not found, run make logic first")
    corner = env["SIGNOFF_CORNER"]
    gate = WINDOW_CYCLES * REFERENCE_PERIOD / 16

    # Check the divider and measure the first trial code
    print(f"first: {corner}: code 0 at tune 1.5 V, then code 16 at 0.9 V", flush=True)
    f_code16, ratio, f_top = divider_and_code16(env)
    print(f"f_top_ghz = {f_top / 1e9:.4f}")
    print(f"div_ratio_top = {ratio:.3f}")
    print(f"divider_ok = {int(ratio == 16.0)}")
    print(f"f_code16_ghz = {f_code16 / 1e9:.4f}")

    # Run the search to its first decision on each side of the VCO
    above_target = math.floor((f_code16 - OFFSET) * gate)
    below_target = math.ceil((f_code16 + OFFSET) * gate)
    results = {}
    for side, target in (("above", above_target), ("below", below_target)):
        print(f"first: {corner}: search with target {target}, VCO {side} it", flush=True)
        results[side] = first_decision(env, f"decision_{side}", target, image)
        offset = results[side]["f_count"] - target / gate
        if side == "below":
            offset = -offset
        print(f"target_{side} = {target}")
        print(f"offset_{side}_mhz = {offset / 1e6:.1f}")
        print(f"decide_{side}_us = {results[side]['decide_at'] * 1e6:.4f}")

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
