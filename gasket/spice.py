"""ngspice batch runner"""

import os
import re
import shlex
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


FAILURE = re.compile(
    r"^\s*(error\b|.*\baborted\b|.*timestep too small|.*singular matrix"
    r"|.*no such vector|.*is not available or has zero length"
    r"|.*could not find a valid modelname|.*unknown subckt)", re.IGNORECASE)

# An image that d_cosim cannot open only warns, and the instance then runs with
# no logic or, at times, hangs. ngspice lower-cases the image's path first.
COSIM_IMAGE = re.compile(r'sim_args\s*=\s*\[\s*"([^"]+)"', re.IGNORECASE)
COSIM_MISSING = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator (input|output) counts")


def control_block(lines):
    body = ["set num_threads=1", *lines]
    return ".control\n" + "\n".join(body) + "\n.endc\n"


def run_ngspice(deck, workdir, name, ngspice="ngspice"):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)

    # stop before a co-simulation whose image ngspice will not find
    for image in COSIM_IMAGE.findall(deck):
        read_as = workdir / image.lower()
        if not read_as.is_file():
            raise SimulationError(f"{deck_path}: the logic would not load in d_cosim, because ngspice"
                                  f" reads its image as {read_as}, which does not exist")

    # run in batch on one thread
    # The output goes straight into the log, so that the transient time that
    # ngspice writes there can be followed during a long run.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = [*shlex.split(ngspice), "-b", deck_path.name]
    print(f"gasket: running {' '.join(command)} in {workdir}", flush=True)
    with log_path.open("w") as log:
        result = subprocess.run(command, cwd=workdir, env=environment, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)
    output = log_path.read_text()

    # fail on exit status or any error line
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with {result.returncode}, see {log_path}")
    unloaded = [line.strip() for line in output.splitlines() if COSIM_MISSING.search(line)]
    if unloaded:
        raise SimulationError(f"{deck_path}: the logic would not load in d_cosim ({unloaded[0]!r}),"
                              f" so the search ran without it, see {log_path}")
    bad = [line.strip() for line in output.splitlines() if FAILURE.match(line)]
    if bad:
        raise SimulationError(f"{deck_path}: ngspice reported {bad[0]!r}, see {log_path}")
    return output
