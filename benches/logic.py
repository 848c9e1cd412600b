"""Logic bench: the calibration logic in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)$")

# Testbenches, their top, parameters and sources
# band_cal's own bench also runs with a lengthened settle wait.
BENCHES = {
    "tb_vco_cal": ("tb_vco_cal", [], ["rtl/tb_vco_cal.sv", "rtl/vco_cal.sv", "rtl/band_cal.sv", "rtl/vco_model.sv"]),
    "tb_band_cal": ("tb_band_cal", [], ["rtl/tb_band_cal.sv", "rtl/band_cal.sv"]),
    "tb_band_cal_settle": ("tb_band_cal", ["-Ptb_band_cal.SETTLE_CYCLES=12"], ["rtl/tb_band_cal.sv", "rtl/band_cal.sv"]),
}


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"logic: {' '.join(command[:2])} failed, exit {result.returncode}")
    return result.stdout


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run-logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    totals = {"failures": 0, "unknown_outputs": 0}

    for name, (top, parameters, sources) in BENCHES.items():
        # Compile and run one testbench
        # Its lines are prefixed, so that only the totals below read as figures.
        print(f"logic: {name}", flush=True)
        image = workdir / f"{name}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", top, *parameters, "-o", str(image),
             *(str(ROOT / source) for source in sources)], workdir / f"{name}.compile.log")
        output = run(["vvp", "-n", str(image)], workdir / f"{name}.log")
        for line in output.splitlines():
            print(f"{name}: {line}")

        # Read its two counts
        found = {}
        for line in output.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = int(match.group(2))
        for key in totals:
            if key not in found:
                raise SystemExit(f"logic: {name} printed no {key}")
            totals[key] += found[key]

    # Figures for the logic rows
    for key, value in totals.items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    main()
