# gasket-lc

gasket-lc is a self-calibrating 2.4 GHz LC VCO for a Bluetooth Low Energy synthesizer on SKY130. A complementary cross-coupled pair (nfet_01v8_lvt over pfet_01v8_lvt) drives a lumped 2 nH tank with a 5-bit MIM bank and an AC-coupled inversion varactor, whose gates are biased at the C(V) inflection so that the swing-averaged capacitance does not move with amplitude, and whose body is held at half of vmid so that the frequency rises with vtune over the whole tune range. A self-biased buffer drives a TSPC divide-by-16, each on a logic supply regulated to 1.625 V from vmid, and a successive-approximation band search in SystemVerilog finds the band at power-up from a 32 MHz reference.

```
 iref ─► bias ─(tail_bias, en)──────────────┐        vmid ─► bias ─► vgb, vbody
                                              ▼
   vdd ── pfet_01v8_lvt pair ═╦═ outp ═══ L 2 nH, Q 10 ═══ outn ═╦═ nfet_01v8_lvt pair ── tail (code-weighted) ── vss
                              ╠═ bank b[4:0]: MIM ─ nfet switch ─ MIM ═╣
                              ╚═ Cc ─ varactor (S/D on vtune, body on vbody, gate on vgb through Rb) ═╝
 outp/outn ─► buffer (inverters, Rf) ─► divider (TSPC ÷16) ─► div16 ─► band_cal ◄─ ref32, target, window
                                                                          └─► b[4:0], done, error
```

## Results

The figures come from `signoff run` in one `.ci/run` in a clean clone of commit ba8ce07 (the run behind `make check`). Each row is judged at every corner it names: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high res and cap), ss_hot (1.62 V, 85 C, high res and cap), ff_cold (1.98 V, -40 C, low res and cap) and ss_cold_lowcap (1.62 V, -40 C, low res and cap), and the worst corner is given. Whole-circuit rows simulate the drawn core's extracted netlist with the varactor, bias, logic supplies, buffer and divider as schematics. Phase noise is an estimate from the impulse sensitivity function and .noise densities, because ngspice has no periodic noise analysis. Every row that is missed stands in `signoff/pending` with its reason, and [Benches and cost](doc/benches.md) gives how each bench runs, its errors and its CPU time.

| Row | Limit | Worst figure | At | From |
|---|---|---|---|---|
| Phase noise at 1 MHz from 2.44 GHz (ISF estimate) | at most -112 dBc/Hz | -113.7 dBc/Hz | ss_cold_lowcap | extracted core |
| Phase noise at typical (stretch) | at most -118 dBc/Hz | -115.8 dBc/Hz, missed | tt | extracted core |
| Lowest frequency, code 31 at vtune 0.3 V | at most 2.36 GHz | 2.2908 GHz | ss_cold_lowcap | extracted core |
| Highest frequency, code 0 at vtune 1.5 V | at least 2.52 GHz | 2.5740 GHz | ss_hot | extracted core |
| Least overlap of adjacent bands | at least 0 MHz | 21.73 MHz | ss_hot | extracted core |
| Least overlap as a share of the step, 8 mismatch samples | at least 0.3 | 2.153 | tt, sample 8 | extracted core with mismatch |
| Differential peak amplitude, code 31 | at least 0.8 V | 0.901 V | ss_hot | extracted core |
| Start-up to 90% of final amplitude | at most 200 ns | 69.9 ns | ss_hot | extracted core |
| Largest voltage across any device's terminals | at most 1.98 V | 2.12 V, missed | ff_cold | extracted core |
| Tail saturation margin over the cycle | at least 0 V | 0.098 V | ss_cold | extracted core |
| Supply power of the whole IP | at most 18 mW | 7.22 mW | tt | extracted core |
| First search decision, VCO 100 MHz above and below target | correct | correct | every corner | extracted core |
| Whole search on transistors, 8-cycle window | at most 80 MHz | 30.3 MHz | tt | extracted core |
| Buffer phase margin | at least 45 deg | 57.2 deg | ss_cold_lowcap | schematic |
| Buffer self-bias settling after its supply | at most 200 ns | 11.5 ns | ss_cold | schematic |
| div16 exactly a sixteenth at the top of the band | exact | exact | every corner | extracted core |
| div16 exactly a sixteenth at 2.9 GHz, 0.4 V a side | exact | exact | every corner | schematic |
| First count window after power-up against the settled code | at most 2 MHz | 0.97 MHz | tt | extracted core |
| Restart to 90% of the amplitude after en was low for 150 ns | at most 200 ns | 70.7 ns | ss_hot | extracted core |
| Amplitude as vco_cal's first count window opens after a 100 ns supply ramp, against steady | at least 0.9 | 0.995 | tt | extracted core |
| Frequency over that window against the 300 periods after it | at most 2 MHz | 0.39 MHz | ff_cold | extracted core |
| tail_bias against the reference over that window | at most 2 mV | 0.47 mV | ff_cold | extracted core |
| Varactor inflection from vtune 0.9 V | at most 60 mV | 23 mV | ss_hot | schematic |
| Varactor replica current | 24.8 to 30.3 uA | 25.30 uA | ss_cold | schematic |
| Replica source headroom over its Vdsat | at least 0 V | 0.027 V | ss_cold | schematic |
| vdd minus vgb | at least 0.2 V | 0.086 V, missed | ss_cold | schematic |
| tail_bias step when b4 is set, 125 ns and 4 us after | at most 10 mV | 2.37 mV | ss_cold_lowcap | extracted core |
| Least tuning gain of code 31 between tunes 0.1 V apart, 0.3 to 1.5 V | at least 2 MHz/V | 4.14 MHz/V | ss_hot | extracted core |
| Varactor C(V) climb back over the gate swing | at most 0.5 fF | 0.0001 fF | ss_cold | schematic |
| Logic supply loop phase margin | at least 45 deg | 62.0 deg | tt | schematic |
| Core alone, differential peak on code 31 | at least 0.8 V | 0.924 V | ss_hot | extracted core (core configuration) |
| Model frequency against the transistors at mid-tune, every code | at most 0.5% | 0.142% | ss_cold | model against extracted core |
| Band search on the model, 128-cycle window, 2.402, 2.440 and 2.480 GHz | at most 1 code | 1 code | ss_cold | model |
| Logic testbench failures around the model | 0 | 0 | | RTL in Icarus |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus |
| Routing violations after the stock OpenROAD flow | 0 | 0 | | routed logic, sky130_fd_sc_hd |
| Worst slack at the slow corner, 5% derate | at least 0 ns | 0.491 ns (hold) | ss, -40 C, 1.60 V | routed logic |
| Worst slack at the fast corner, 5% derate | at least 0 ns | 0.157 ns (hold) | ff, -40 C, 1.95 V | routed logic |

## Quick start

You need the tools listed under Requirements. In a fresh clone, this builds what the benches read and runs the whole-circuit band search on transistors at the typical corner:

```
make
```

It compiles the band search into the Icarus images under `build/logic/`, regenerates the scripted bands deck, draws the core into `build/layout/` and extracts it into `build/extracted/`, and then runs the top bench through `signoff sim` into `build/calibrate/`. The search takes a quarter to half an hour, depending on the host. Because `signoff sim` prints nothing until it ends, `make` reports every 30 s how far the transient has got in simulated time (for example `top/tt: search at 1.234 us of 3.1 us (40%)`), and it exits with the status of `signoff sim`. The other `make` commands that run benches also build what their benches read before they start them.

This runs the unit tests and the sign-off of every configuration in `signoff/`, whose logic bench runs the logic's testbenches:

```
make check
```

`.ci/run` installs the packages and runs `make check`.

## Requirements

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE `d_cosim` | every bench |
| Icarus Verilog | the band search in the whole-IP benches and its testbench |
| Magic and Netgen | the core's layout, extraction and LVS |
| KLayout with its Python module (`$PYTHON_EXE`) | DRC, and the layout picture |
| SKY130 PDK (sky130A) under `$PDK_ROOT` | device models, generators and sky130_fd_sc_hd cells |
| Python 3 with numpy, scipy, spicelib, matplotlib, pytest | the measurement package `gasket` and its tests |

## Blocks

| Block | File | Ports |
|---|---|---|
| Core: pair, tail, bank (drawn in `layout/vco_core.tcl`) | `ip/vco_core.spice` | vdd vss vmid outp outn tail_bias b0 b1 b2 b3 b4 |
| Varactor pair | `ip/varactor.spice` | vdd vss outp outn vtune vgb vbody |
| Bias | `ip/bias.spice` | vdd vss iref en vmid tail_bias vgb vbody |
| Logic supply for the buffer and the divider, one each | `ip/logic_supply.spice` | vdd vss vmid supply |
| Buffer | `ip/buffer.spice` | vdd vss inp inn outp outn |
| Divider | `ip/divider.spice` | vdd vss clk div16 |
| Inductor model | `ip/inductor.spice` | a b loss |
| Top: the analog part (`vco_analog`) and the divider (`vco`) | `ip/vco.spice` | vdd vss iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16 (`vco_analog` ends in clk) |
| Band search | `rtl/band_cal.sv` | clk_ref rst_n start div_clk window[2:0] target[9:0] band[4:0] done busy error |
| Power-up sequencer around the band search | `rtl/vco_cal.sv` | clk_ref rst_n start div_clk window[2:0] target[9:0] en tune_hold band[4:0] done busy error |
| Real-number model of the VCO and divider | `rtl/vco_model.sv` | band[4:0] vtune (real) en div_clk |

Code 0 has every bank switch off and gives the highest frequency. Code 31 gives the lowest. Set target to floor(f x window time / 16) for a wanted frequency f, where the window is 2^(window+3) reference cycles.

`vco_cal` is the logic you connect: after reset it asserts en and tune_hold, waits BIAS_CYCLES reference cycles (48 by default) for the bias, runs the band search, and then releases tune_hold and asserts done, with error set on a count of zero or a saturated count. A rising edge on start repeats it. `doc/datasheet.md` gives the pins, the calibration timing and the results for a designer who integrates the IP.

The model computes the tank frequency as sqrt(1/(LC) - (R/L)^2) / 2 pi with C = C0 + the sum of b_k C_k + a tanh C(V) of vtune. The series term R is fitted on code 31, because the bits measured alone add up to a code 31 that reads 0.16 to 0.7% high without it. It adds a per-code amplitude, a per-cycle jitter from the phase-noise estimate, a start-up delay and a decaying offset after en rises, and a decaying offset after a code change. No run measures the decay after en on its own, so its 300 ns time constant is chosen to leave 1.50 MHz 600 ns after en, the first bench's settle_error at ff_cold in the CI run of 9cba182, when that row compared a search run with the divider against the power-up run. Within the power-up run the row now reads at most 0.97 MHz (tt, in the CI run of ba8ce07), and the model keeps the larger offset, a harsher power-up for the logic bench. The model bench fits these at each corner from runs of the whole analog IP and checks the model against a separate run of every code. `make model-sim` runs that bench at its four corners, and `make model-records` then runs the search at every BLE channel and with the tune at 0.6 and 1.2 V, into `doc/records/`. Both refuse a tree with uncommitted changes, and each record names the commit that it ran on. On eee8232 each of the 160 searches at mid-tune and the 320 at 0.6 and 1.2 V landed within one code of its nearest code. The flow bench runs the stock OpenROAD flow on `vco_cal` for sky130_fd_sc_hd from `flow/`, and times the routed logic at the slow and fast library corners with a 5% derate. The count that band_cal reads across the clock domains without a synchronizer is a written exception in `flow/constraint.sdc`.

## Layout

The core configuration passes DRC (KLayout's deck and Magic's rules) and LVS, and its layout is 230 by 274 um. Its extracted wiring holds 3.36 pF in all (figure vco_core.wiring_fF in the same CI run), about 0.4 pF on each tank side. Before the fixed MIMs were made smaller to make up for it, extraction moved code 31 at tt from 2.263 to 2.158 GHz (a plain ngspice run of the core bench). Every row that is missed stands in `signoff/pending` with its reason.

![Layout of the core](doc/layout.png)

The picture is drawn from the built GDS by `scripts/plot_layout.py` (`make layout-png`). The bank's 31 units sit in three rows above the tank lines, the cross-coupled pair below them, and the select row, tail row and source resistors at the bottom, with the DC bus on the left. In each bank row vss tracks run between b3 and b4 and between b4 and the bias lines, so that a falling or rising bit does not drag its neighbour past a rail.

## Open items

What is not met or not built yet is listed in `signoff/pending`, with the best figure and the reason, and `make check` prints it.
