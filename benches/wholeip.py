"""Whole-IP deck pieces for the search benches"""

import math
import os
import re
import shutil
from pathlib import Path

from gasket.spice import SimulationError, control_block, run_ngspice

ROOT = Path.cwd()
CELLS = ("vco_core", "varactor", "bias", "logic_supply", "buffer", "divider", "inductor")
REFERENCE_PERIOD = 31.25e-9
LOGIC = ROOT / "build" / "logic"
IMAGE = "band_cal_cosim.vvp"
PAIR_IMAGE = "band_cal_pair_cosim.vvp"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# A strong kick starts the settled runs near full amplitude within a few
# tens of nanoseconds, so they need no long start-up.
SETTLED_KICK = "Ikick outp outn pwl(0 0 1n 0 1.05n 2m 1.25n 2m 1.3n 0)"


def environment(bench):
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set, run through signoff")
    environment = {name: os.environ[name] for name in names}
    Path(environment["SIGNOFF_DIR"], ".spiceinit").write_text(SPICEINIT)
    return environment


def standard_cells(header):
    # Find the kit from the model includes of the header
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\.include\s+\"?(\S+?)/libs\.tech/", line.strip())
        if match:
            library = Path(match.group(1)) / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
            if library.is_file():
                return library
    raise SimulationError(f"no standard cell library found from {header}")


def logic_image(env, name=IMAGE):
    # Copy the Icarus image into the run folder and name it there by a
    # relative path, because ngspice lower-cases the paths of a netlist and
    # a folder with capitals would hide the image from d_cosim.
    built = LOGIC / name
    if not built.is_file():
        raise SimulationError(f"{built} not found, run make logic first")
    shutil.copyfile(built, Path(env["SIGNOFF_DIR"]) / name)
    return name


def preamble(env, title, settled, divider=True):
    # Without the divider, its clock load stands in for it
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], standard_cells(env["SIGNOFF_HEADER"]),
                ROOT / "ip" / "vco.spice"]
    if not divider:
        includes.append(ROOT / "benches" / "divider_load.spice")
    for path in includes:
        if not Path(path).is_file():
            raise SimulationError(f"{path} not found")
    lines = [title, *(f'.include "{path}"' for path in includes)]
    lines += ["", "* KLU runs these transients about a tenth faster than Sparse", ".options klu"]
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
    ]
    if settled:
        lines += ["* Enabled at the operating point", "Ven en_source 0 {vdd}", SETTLED_KICK]
    else:
        lines += ["* Enable after power-up and start kick", "Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd})",
                  "Ikick outp outn pwl(0 0 5n 0 5.05n 1u 5.15n 1u 5.2n 0)"]
    lines += ["Ren en_source en 50", ""]
    if divider:
        lines.append("Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16 vco")
    else:
        lines += ["Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn clk vco_analog",
                  "Xload vdd 0 clk divider_load"]
    return lines


def fixed_code(code, vtune):
    lines = ["", f"* Code {code} at vtune {vtune} V",
             f"Vtune tune_source 0 {vtune}", "Rtune tune_source vtune 1k"]
    for bit in range(5):
        lines.append(f"Rb{bit} {'tie_high' if code >> bit & 1 else '0'} b{bit} 1k")
    return lines


def target_bits(target):
    return " ".join("tie_high" if target >> bit & 1 else "0" for bit in reversed(range(10)))


def search_logic(target, image, start=400e-9, release=150e-9, watch_target=None):
    # With watch_target, a second search in the image counts the same div_clk
    # against that target, and its outputs reach only the watch_ nodes.
    outputs = ["band4", "band3", "band2", "band1", "band0", "done", "busy", "error"]
    target_nodes = [f"target{bit}" for bit in reversed(range(10))]
    logic_inputs = ["clk_ref_d rst_n_d start_d div_clk_d window2 window1 window0", " ".join(target_nodes)]
    logic_outputs = [f"{name}_d" for name in outputs]
    driven = [f"band{bit}_drive" for bit in reversed(range(5))] + ["done", "busy", "cal_error"]
    if watch_target is not None:
        watch_nodes = [f"watch_{node}" for node in target_nodes]
        logic_inputs.append(" ".join(watch_nodes))
        logic_outputs += [f"watch_{name}_d" for name in outputs]
        driven += [f"watch_{name}" for name in outputs]
    lines = f"""
* Tune held at mid-rail during the search
Vtune tune_source 0 0.9
Rtune tune_source vtune 1k

* Reference clock, reset and start
* Every clock corner sits on the 10 ps step grid. A falling edge that began
* half a step off the grid stalled the time step after enable. These drive
* only the logic's input bridges, so they need no standard-cell buffers,
* which cost 8% of a decision run.
Vclk clk_source 0 pulse(0 {{vdd}} 0 1n 1n 14.62n 31.25n)
Rclk clk_source clk_ref 50
Vrst rst_source 0 pwl(0 0 {release:.4g} 0 {release + 1e-9:.4g} {{vdd}})
Rrst rst_source rst_n 50
Vstart start_source 0 pwl(0 0 {start:.4g} 0 {start + 1e-9:.4g} {{vdd}} {start + 100e-9:.4g} {{vdd}} {start + 101e-9:.4g} 0)
Rstart start_source start 50
Xdiv_inv div16 0 0 vdd vdd div_clk sky130_fd_sc_hd__inv_1

* Bridges and logic, window 0 and target {target}
* The delay is off the picosecond grid of the logic's outputs to avoid a
* time step stall.
abridge_clk [clk_ref rst_n start div_clk] [clk_ref_d rst_n_d start_d div_clk_d] bridge_in
abridge_window [0 0 0] [window2 window1 window0] bridge_in
abridge_target [{target_bits(target)}]
+ [{" ".join(target_nodes)}] bridge_in
""".splitlines()
    if watch_target is not None:
        lines += [f"* Watching search, target {watch_target}",
                  f"abridge_watch_target [{target_bits(watch_target)}]",
                  f"+ [{' '.join(watch_nodes)}] bridge_in"]
    lines += [
        ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p",
        "aband_cal [" + "\n+ ".join(logic_inputs) + "]",
        f"+ [{' '.join(logic_outputs)}] band_cal_model",
        f'.model band_cal_model d_cosim simulation="ivlng" sim_args=["{image}"] delay=97.3p',
        f"abridge_out [{' '.join(logic_outputs)}]",
        f"+ [{' '.join(driven)}] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f"
        " t_rise=100p t_fall=100p",
        "",
        "* Band code into the IP",
    ]
    for bit in reversed(range(5)):
        lines += [f"Rband{bit} band{bit}_drive band{bit} 100",
                  f"Xband{bit}_buf band{bit} 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2"]
    return lines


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
