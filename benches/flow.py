"""Stock OpenROAD flow on the calibration logic"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNER_TIMING = ROOT / "flow" / "corner_timing.tcl"
PLATFORM = "sky130hd"

# Extraction rules of each corner
RC_RULES = {"slow": "rules.openrcx.sky130A.max.calibre", "fast": "rules.openrcx.sky130A.min.calibre"}


class FlowError(Exception):
    pass


def require_environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def config_value(pattern):
    match = re.search(pattern, CONFIG.read_text(), re.MULTILINE)
    if match is None:
        raise FlowError(f"no line in {CONFIG} matches {pattern}")
    return match[1]


def design_name():
    return config_value(r"^TOP\s*:?=\s*(\S+)\s*$")


def corner_liberty(corner):
    """The one Liberty file the flow was given for a corner"""
    return config_value(rf"^export {corner.upper()}_LIB_FILES\s*=\s*\$\(LIB_DIR\)/(\S+)\s*$")


def route_violations(log_text, report_text):
    """Final violation count of the detailed router, checked against its report"""
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    if "Complete detail routing" not in log_text:
        raise FlowError("the detailed route log does not show the routing completed")
    logged = int(counts[-1])
    reported = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if reported != logged:
        raise FlowError(f"the router logged {logged} violations but its report lists {reported}")
    return logged


def corner_figures(text):
    """Slacks and problems printed by corner_timing.tcl"""
    problems = [line for line in text.splitlines()
                if line.startswith(("check_setup:", "unannotated:", "Error"))
                or re.match(r"\[(WARNING|ERROR) ", line)]
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "unannotated_nets"):
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if match is None:
            raise FlowError(f"the timing session printed no {name}")
        try:
            value = float(match[1])
        except ValueError:
            raise FlowError(f"cannot read {name} = {match[1]}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} = {match[1]} means nothing was timed")
        figures[name] = value
    if figures["unannotated_nets"] > 0 or problems:
        raise FlowError("the timing session found problems:\n  " + "\n  ".join(problems))
    return figures


def run_logged(command, log_path, cwd, environment=None, stage_pattern=None):
    """Run a command into its log, echoing stage lines"""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            if stage_pattern is not None:
                match = stage_pattern.search(line)
                if match:
                    print(f"flow: stage {match[1]}", flush=True)
        return process.wait()


def tail(path, count=30):
    lines = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(lines[-count:])


def run_flow(work, flow_home):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    print(f"flow: {' '.join(command)}", flush=True)
    log_path = work / "flow.log"
    status = run_logged(command, log_path, work, stage_pattern=re.compile(r"^Running \S+, stage (\S+)"))
    if status != 0:
        raise FlowError(f"the flow exited with {status}; end of {log_path}:\n{tail(log_path)}")


def corner_timing(work, corner, results, pdk_root):
    liberty = corner_liberty(corner)
    rules = RC_RULES[corner]
    environment = dict(os.environ,
                       TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_LIBERTY=str(pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty),
                       TIMING_RC_RULES=str(pdk_root / "sky130A/libs.tech/openlane" / rules),
                       TIMING_SDC=str(SDC),
                       TIMING_SPEF=str(work / f"{corner}.spef"))
    for key in ("TIMING_ODB", "TIMING_LIBERTY", "TIMING_RC_RULES"):
        if not Path(environment[key]).is_file():
            raise FlowError(f"{environment[key]} is missing")
    log_path = work / f"timing_{corner}.log"
    print(f"flow: timing at {corner} with {liberty} and {rules}", flush=True)
    status = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(CORNER_TIMING)], log_path, work,
                        environment)
    text = log_path.read_text(errors="replace")
    if status != 0:
        raise FlowError(f"openroad exited with {status} at {corner}; end of {log_path}:\n{tail(log_path)}")
    return corner_figures(text)


def main():
    start = time.monotonic()
    signoff_dir = require_environment("SIGNOFF_DIR")
    flow_home = require_environment("FLOW_HOME")
    pdk_root = require_environment("PDK_ROOT")
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        raise FlowError("openroad or yosys is not on the path")

    # Start from an empty work folder
    # signoff run puts the run folder under build/, which holds no sources
    work = signoff_dir.resolve() / "orfs"
    inside_sources = work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build")
    if inside_sources or work.is_relative_to(flow_home.resolve()):
        raise FlowError(f"work folder {work} lies among the project's sources or inside the flow")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Run the stock flow
    design = design_name()
    print(f"flow: {design} on {PLATFORM} in {work}", flush=True)
    run_flow(work, flow_home)
    results = work / "results" / PLATFORM / design / "base"
    reports = work / "reports" / PLATFORM / design / "base"
    logs = work / "logs" / PLATFORM / design / "base"

    # Read the router's final count
    route_log = logs / "5_2_route.log"
    route_report = reports / "5_route_drc.rpt"
    for path in (route_log, route_report):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    violations = route_violations(route_log.read_text(errors="replace"), route_report.read_text(errors="replace"))
    print(f"route_violations = {violations}", flush=True)

    # Time each corner in its own session
    slacks = {}
    for corner in RC_RULES:
        figures = corner_timing(work, corner, results, pdk_root)
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.3f}")
        slacks[corner] = min(figures["setup_slack_ns"], figures["hold_slack_ns"])
    for corner, slack in slacks.items():
        print(f"slack_{corner}_ns = {slack:.3f}")

    # Report the cost
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"flow_wall_s = {time.monotonic() - start:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
