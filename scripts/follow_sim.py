#!/usr/bin/env python3
"""Progress of a signoff sim run"""

import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import number  # noqa: E402

INTERVAL = 30.0
TAIL_BYTES = 4096

# A batch ngspice writes the transient's time as "Reference value : t" and a
# carriage return about four times a second, unless its .spiceinit sets
# norefvalue. Only values followed by the return are complete.
REFERENCE = re.compile(r"Reference value\s*:\s*(\S+)\r")
TRAN = re.compile(r"(?im)^\s*\.?tran\s+\S+\s+(\S+)")


def tail(path):
    with path.open("rb") as stream:
        stream.seek(max(0, path.stat().st_size - TAIL_BYTES))
        return stream.read().decode(errors="replace")


def stop_time(deck):
    match = TRAN.search(deck.read_text(errors="replace")) if deck.is_file() else None
    try:
        return number(match[1]) if match else None
    except ValueError:
        return None


def state(run):
    logs = sorted(run.glob("*.log"), key=lambda path: path.stat().st_mtime)
    if not logs:
        return "started"

    # Report the transient time in the newest log
    newest = logs[-1]
    reached = REFERENCE.findall(tail(newest))
    if reached:
        text = f"{newest.stem} at {float(reached[-1]) * 1e6:.3f} us"
        stop = stop_time(newest.with_suffix(".sp"))
        if stop:
            text += f" of {stop * 1e6:.4g} us ({100 * float(reached[-1]) / stop:.0f}%)"
        return text

    # Report its last line otherwise
    lines = [line.strip() for line in re.split(r"[\r\n]", tail(newest)) if line.strip()]
    return f"{newest.name}: {lines[-1]}" if lines else f"{newest.name} is empty"


def report(out):
    # Each run folder is OUT/spec/BENCH/POINT
    runs = [run for run in sorted(out.glob("spec/*/*")) if run.is_dir()]
    return [f"{run.parent.name}/{run.name}: {state(run)}" for run in runs]


def out_folder(command):
    for at, word in enumerate(command):
        if word == "--out" and at + 1 < len(command):
            return Path(command[at + 1])
        if word.startswith("--out="):
            return Path(word.partition("=")[2])
    return None


def main(arguments):
    interval = INTERVAL
    if arguments[:1] == ["--every"] and len(arguments) > 1:
        interval = float(arguments[1])
        arguments = arguments[2:]
    out = out_folder(arguments)
    if out is None:
        print("usage: follow_sim.py [--every SECONDS] COMMAND ... --out FOLDER", file=sys.stderr)
        print("follow_sim: the command names no --out folder to follow", file=sys.stderr)
        return 2

    # Start the run and report on it until it exits
    print(f"follow_sim: running {' '.join(arguments)}, progress every {interval:g} s", flush=True)
    started = time.monotonic()
    try:
        process = subprocess.Popen(arguments)
    except OSError as error:
        print(f"follow_sim: {arguments[0]} did not start: {error}", file=sys.stderr)
        return 127
    try:
        while True:
            try:
                status = process.wait(interval)
                break
            except subprocess.TimeoutExpired:
                minutes = (time.monotonic() - started) / 60
                try:
                    lines = report(out) or [f"no run folder in {out} yet"]
                except OSError as error:
                    lines = [f"cannot read {out}: {error}"]
                for line in lines:
                    print(f"follow_sim: {minutes:.1f} min, {line}", flush=True)
    except KeyboardInterrupt:
        status = process.wait()

    # A run ended by a signal exits as a shell reports it
    return status if status >= 0 else 128 - status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
