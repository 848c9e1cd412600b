"""Shared test fixtures"""

import os
import re
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def ngspice():
    command = os.environ.get("GASKET_NGSPICE", "ngspice")
    if shutil.which(command.split()[0]) is None:
        pytest.fail(f"ngspice command {command!r} not found")
    return command


@pytest.fixture(scope="session")
def case():
    return read_case


def read_case(name):
    text = (CASES / name).read_text()
    values = {}
    for key, value in re.findall(r"(\w+)=([0-9.eE+-]+[a-zA-Z]*)", " ".join(
            line for line in text.splitlines() if line.lower().startswith(".param"))):
        values[key] = spice_number(value)
    return text, values


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([0-9.eE+-]+?)(meg|[fpnumkg])?", text.lower())
    if match is None:
        raise ValueError(f"cannot read SPICE number {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)
