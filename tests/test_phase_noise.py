"""Phase noise estimate tests"""

import numpy as np
import pytest

from gasket.isf import extract_isf, simulate_oscillation
from gasket.netlist import flatten, parse_subcircuits
from gasket.phase_noise import (Estimate, NoiseSource, SlowSource, StaticSource, attach_probe,
                                estimate, mos_noise, node_noise, parse_values, report,
                                resistor_noise, resistor_voltage_noise, static_path,
                                transfer_functions, worst)
from gasket.spice import SimulationError

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
OFFSET = 1e6


@pytest.fixture(scope="module")
def lossy(tmp_path_factory, ngspice, case):
    netlist, values = case("lossy_tank.cir")
    frequency = 1 / (2 * np.pi * np.sqrt(values["ltank"] * values["ctank"]))
    charge = 1e-2 * values["ctank"] * values["vstart"]
    ports = {"resistor": ("loss", "0"), "tank": ("t", "0")}
    result = extract_isf("", netlist, ports, frequency, settle=3e-9,
                         workdir=tmp_path_factory.mktemp("lossy"), charge=charge,
                         output=("t", "0"), tran_options="uic", runs=2,
                         ngspice=ngspice, jobs=2)
    return result, values


def tank_formula(result, values):
    # Rs in series with L looks like Rp = (wL)^2 / Rs across the tank near resonance.
    # With q_max = C V0 and rms ISF squared of 1/2, the Hajimiri result becomes
    # L(dw) = (1/2) (4kT/Rp) / (2 C^2 V0^2 dw^2) = kT / (Rp C^2 V0^2 dw^2).
    omega = 2 * np.pi * result.frequency
    parallel = (omega * values["ltank"]) ** 2 / values["rseries"]
    delta = 2 * np.pi * OFFSET
    return 10 * np.log10(BOLTZMANN * KELVIN
                         / (parallel * values["ctank"] ** 2 * result.amplitude ** 2 * delta ** 2))


def test_lossy_tank_matches_formula(lossy, capsys):
    result, values = lossy
    density = 4 * BOLTZMANN * KELVIN / values["rseries"]
    source = NoiseSource("r1", result.h["resistor"], density, density)
    found = estimate([source], OFFSET)
    expected = tank_formula(result, values)
    with capsys.disabled():
        report(found)
        print(f"tank formula {expected:.2f} dBc/Hz")
    assert abs(found.dbc - expected) < 1.0


def test_noise_at_tank_node_overstates_by_q_squared(lossy):
    result, values = lossy

    # inject the series resistor noise across the tank instead of across the resistor
    density = 4 * BOLTZMANN * KELVIN / values["rseries"]
    right = estimate([NoiseSource("r1", result.h["resistor"], density, density)], OFFSET)
    wrong = estimate([NoiseSource("r1", result.h["tank"], density, density)], OFFSET)
    quality = 2 * np.pi * result.frequency * values["ltank"] / values["rseries"]
    print(f"right {right.dbc:.2f}, wrong {wrong.dbc:.2f}, Q^2 {20 * np.log10(quality):.2f} dB")
    assert wrong.dbc - right.dbc == pytest.approx(20 * np.log10(quality), abs=1.5)


def test_white_noise_uses_rms_isf():
    phases = 2 * np.pi * np.arange(32) / 32
    h = 3e11 * np.cos(phases)
    found = estimate([NoiseSource("white", h, 1e-22, 1e-22)], OFFSET)
    expected = 10 * np.log10(0.5 * 9e22 * 1e-22 / (2 * np.pi * OFFSET) ** 2 / 2)
    assert found.dbc == pytest.approx(expected, abs=1e-9)


def test_flicker_uses_mean_isf():
    phases = 2 * np.pi * np.arange(32) / 32
    h = 1e11 * (0.2 + np.cos(phases))
    white, flicker = 1e-22, 9e-22
    found = estimate([NoiseSource("flicker", h, white + flicker, white)], OFFSET)
    slow = (0.2e11) ** 2 * (white + flicker)
    fast = np.mean(h ** 2) * white - (0.2e11) ** 2 * white
    expected = 10 * np.log10((slow + fast) / (2 * np.pi * OFFSET) ** 2 / 2)
    assert found.dbc == pytest.approx(expected, abs=1e-9)


def test_static_sensitivity_path():
    found = estimate([], OFFSET, static=[StaticSource("tail_bias", 1e8, 1e-16)])
    assert found.dbc == pytest.approx(10 * np.log10(1e16 * 1e-16 / (2 * OFFSET ** 2)), abs=1e-9)


def test_static_path_known_answer(tmp_path, ngspice, case):
    # The tank capacitance is ctank (1 + tune v(ctl)), so at v(ctl) = 0
    #   df/dv = -f0 tune / 2 = -2.3994 GHz * 0.1 / 2 = -120.0 MHz/V.
    # The oscillation runs 0.6 % below f0 and the series loss steepens the slope
    # by about 1 %, both well inside the tolerance.
    # Each resistor's noise is a series voltage 4kTR = 1.6576e-15 V^2/Hz (100 kOhm,
    # 300.15 K). The far section is R1 = 100 kOhm with C1 = 10 pF, the near one
    # R2 = 100 kOhm with C2 = 1 pF on ctl.
    # With a = R1 C1 + R1 C2 + R2 C2 = 1.2 us and b = R1 R2 C1 C2 = 1e-13 s^2,
    # the ladder's denominator at 1 MHz is D = 1 - w^2 b + j w a = -2.948 + 7.540j,
    # |D|^2 = 65.54. At ctl:
    #   far resistor  H = 1 / D,                |H|^2 = 0.015258
    #   near resistor H = (1 + j w R1 C1) / D,  |H|^2 = 40.478 / 65.54 = 0.61763
    # L = (df/dv)^2 4kTR |H|^2 / (2 fm^2) gives
    #   far  1.4392e16 * 1.6576e-15 * 0.015258 / 2e12 = 1.820e-13, -127.40 dBc/Hz
    #   near 1.4392e16 * 1.6576e-15 * 0.61763  / 2e12 = 7.368e-12, -111.33 dBc/Hz
    text, _ = case("tuned_tank.cir")
    flat = flatten(parse_subcircuits(text), "control", ["set", "ctl"], "xcontrol")
    sources = [attach_probe(flat, "far", "r.xcontrol.rfar", "resistor", "probe_far"),
               attach_probe(flat, "near", "r.xcontrol.rnear", "resistor", "probe_near")]

    # measure the frequency with one probe stepped at a time
    def frequency_of(source, step):
        steps = {} if source is None else {source.probe: step}
        name = "base" if source is None else source.name
        oscillation, _ = simulate_oscillation("", text + flat.text(steps), 15e-9, 25e-9 + 1.3e-12,
                                              tmp_path, 4e-12, output=("t", "0"), name=name,
                                              ngspice=ngspice)
        return oscillation.frequency

    base = frequency_of(None, 0.0)
    transfers = transfer_functions("", text + flat.text(), [source.probe for source in sources],
                                   ["ctl"], [1.0, OFFSET], tmp_path, ngspice=ngspice)
    parameters = "\n".join(line for line in text.splitlines() if line.startswith(".param"))
    densities = {}
    for source in sources:
        instance = flat.element(source.element).line("Rdevice", ["a", "b"])
        densities[source.name] = resistor_voltage_noise(parameters, instance, {"a": 0.0, "b": 0.0},
                                                        [OFFSET], tmp_path,
                                                        name=f"density_{source.name}",
                                                        ngspice=ngspice)[0, 0]
    static = static_path(sources, base, frequency_of, transfers, densities, OFFSET)
    found = estimate([], OFFSET, static)
    report(found)
    expected = {"far": -127.40, "near": -111.33}
    for name, value in expected.items():
        assert 10 * np.log10(found.contributions[name] / 2) == pytest.approx(value, abs=0.5)
    assert found.dbc == pytest.approx(10 * np.log10(10 ** -12.740 + 10 ** -11.133), abs=0.5)


def test_static_path_models_sources_below_margin():
    # one control node, moved fully by the anchor and a thousandth as much by the weak source
    sources = [SlowSource("anchor", "r.a", "resistor", "vanchor", ["a", "0"]),
               SlowSource("weak", "r.b", "resistor", "vweak", ["b", "0"])]
    transfers = {"vanchor": np.array([[1.0, 0.5]]), "vweak": np.array([[1e-3, 5e-4]])}
    densities = {"anchor": 1e-15, "weak": 1e-15}
    stepped = []

    def frequency_of(source, step):
        stepped.append(source.name)
        return 2.4e9 + 1e8 * step * transfers[source.probe][0, 0]

    for margin, expected in ((20, ["anchor"]), (None, ["anchor", "weak"])):
        stepped.clear()
        static = static_path(sources, 2.4e9, frequency_of, transfers, densities, OFFSET,
                             margin=margin)
        print(f"margin {margin}: stepped {stepped}")
        assert stepped == expected
        assert [source.stepped for source in static] == [True, margin is None]
        assert static[1].sensitivity == pytest.approx(1e8 * 5e-4, rel=1e-6)


def test_resistor_voltage_noise_is_4ktr(tmp_path, ngspice):
    density = resistor_voltage_noise("", "R1 a b 10k", {"a": 0.4, "b": 0.4}, [OFFSET, 1e9],
                                     tmp_path, ngspice=ngspice)
    print(f"resistor voltage noise {density[0, 0]:.4e} V^2/Hz")
    assert np.allclose(density, 4 * BOLTZMANN * KELVIN * 1e4, rtol=1e-4)


def test_contributions_add():
    phases = 2 * np.pi * np.arange(32) / 32
    source = NoiseSource("a", 1e11 * np.cos(phases), 1e-22, 1e-22)
    single = estimate([source], OFFSET)
    double = estimate([source, NoiseSource("b", source.h, 1e-22, 1e-22)], OFFSET)
    assert double.dbc - single.dbc == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_worst_picks_highest_in_either_order():
    low, high = Estimate(OFFSET, -121.0), Estimate(OFFSET, -117.5)
    assert worst([low, high]) is high
    assert worst([high, low]) is high


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        estimate([], OFFSET)
    with pytest.raises(ValueError):
        estimate([NoiseSource("nan", np.array([1.0, np.nan]), 1e-22, 1e-22)], OFFSET)
    with pytest.raises(ValueError):
        worst([])


def test_report_labels_estimate(capsys):
    report(Estimate(OFFSET, -118.34, {"r1": 2 * 10 ** -11.834}))
    lines = capsys.readouterr().out.splitlines()
    assert "ISF estimate" in lines[0]
    assert lines[-1] == "pn_1mhz_dbc = -118.3"


def test_resistor_noise_is_thermal(tmp_path, ngspice):
    density = resistor_noise("", "R1 a b 1k", {"a": [0.0, 1.2], "b": [0.0, 0.3]},
                             [OFFSET, 1e9], tmp_path, ngspice=ngspice)
    print(f"resistor current noise {density[0, 0]:.4e} A^2/Hz")
    assert density.shape == (2, 2)
    assert np.allclose(density, 4 * BOLTZMANN * KELVIN / 1e3, rtol=1e-4)


def test_mos_noise_follows_bias(tmp_path, ngspice):
    model = ".model nch nmos level=1 vto=0.5 kp=100u\n"
    gates = np.array([0.8, 1.0, 1.3])
    density = mos_noise(model, "M1 d g s b nch w=10u l=1u",
                        {"g": gates, "d": 1.5, "s": 0.0, "b": 0.0}, [1e9], tmp_path,
                        ngspice=ngspice)
    transconductance = 100e-6 * 10 * (gates - 0.5)
    expected = 8 / 3 * BOLTZMANN * KELVIN * transconductance
    print(f"drain noise {density[:, 0]} A^2/Hz, expected {expected}")
    assert np.allclose(density[:, 0], expected, rtol=1e-3)


def test_node_noise_of_rc(tmp_path, ngspice):
    density = node_noise("", "R1 x 0 1k\nC1 x 0 1p", "x", [OFFSET, 1e9], tmp_path,
                         ngspice=ngspice)
    pole = 1 / (2 * np.pi * 1e3 * 1e-12)
    expected = 4 * BOLTZMANN * KELVIN * 1e3 / (1 + (np.array([OFFSET, 1e9]) / pole) ** 2)
    assert np.allclose(density, expected, rtol=1e-3)


def test_missing_noise_line_raises():
    log = "gasket_noise 0 0 1.0E-11\ngasket_noise 1 0 1.2E-11\n"
    with pytest.raises(SimulationError, match="missing"):
        parse_values(log, "gasket_noise", (3, 1))
