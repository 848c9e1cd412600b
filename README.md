# gasket-lc

gasket-lc is a self-calibrating 2.4 GHz LC VCO for a Bluetooth Low Energy synthesizer on SKY130. A complementary cross-coupled pair (nfet_01v8_lvt over pfet_01v8_lvt) drives a lumped 2 nH tank with a 5-bit MIM bank and an AC-coupled inversion varactor, whose gates are biased at the C(V) inflection so that the swing-averaged capacitance does not move with amplitude. A self-biased buffer drives a TSPC divide-by-16, and a successive-approximation band search in SystemVerilog finds the band at power-up from a 32 MHz reference.

```
 iref ─► bias ─(tail_bias, en)──────────────┐        vmid ─► bias ─► vgb
                                              ▼
   vdd ── pfet_01v8_lvt pair ═╦═ outp ═══ L 2 nH, Q 10 ═══ outn ═╦═ nfet_01v8_lvt pair ── tail (code-weighted) ── vss
                              ╠═ bank b[4:0]: MIM ─ nfet switch ─ MIM ═╣
                              ╚═ Cc ─ varactor (S/D on vtune, gate on vgb through Rb) ═╝
 outp/outn ─► buffer (inverters, Rf) ─► divider (TSPC ÷16) ─► div16 ─► band_cal ◄─ ref32, target, window
                                                                          └─► b[4:0], done, error
```

## Results

The core (pair, tail with its segments and dump switches, bank and fixed capacitors) is drawn in Magic from the kit's device generators by `layout/vco_core.tcl` and passes DRC and LVS. Every whole-circuit row below simulates its extracted netlist, with capacitance only, its parallel fingers merged by `scripts/merge_fingers.py`, and its couplings under 0.1 fF (498 of 1026 capacitors, 8 fF of 3.2 pF) moved to vss at both ends by `scripts/lump_couplings.py`, so that each net keeps its total capacitance. At tt that moved code 16 by +0.29 MHz and cut a 60 ns whole-IP run by 28% (scratch runs of the first bench's operating-point deck). The varactor, bias, buffer and divider are still schematics with estimated wire loads. The figures come from `signoff run` in one `.ci/run` in a clean clone of commit c878c35 (the run behind `make check`), whose stress bench also printed the split of the stress figure by cause that `signoff/pending` gives. Each row is judged at every corner it names: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high res and cap), ss_hot (1.62 V, 85 C, high res and cap), ff_cold (1.98 V, -40 C, low res and cap) and ss_cold_lowcap (1.62 V, -40 C, low res and cap). The worst corner is given. Phase noise is an estimate from the impulse sensitivity function and .noise densities, because ngspice has no periodic noise analysis.

| Row | Limit | Worst figure | At | From |
|---|---|---|---|---|
| Phase noise at 1 MHz from 2.44 GHz (ISF estimate) | at most -112 dBc/Hz | -114.3 dBc/Hz | ss_cold | extracted core |
| Phase noise at typical (stretch) | at most -118 dBc/Hz | -115.9 dBc/Hz, missed | tt | extracted core |
| Lowest frequency, code 31 at vtune 0.3 V | at most 2.36 GHz | 2.2921 GHz | ss_cold_lowcap | extracted core |
| Highest frequency, code 0 at vtune 1.5 V | at least 2.52 GHz | 2.5616 GHz | ss_hot | extracted core |
| Least overlap of adjacent bands | at least 0 MHz | 13.06 MHz | ss_hot | extracted core |
| Least overlap as a share of the step, 8 mismatch samples | at least 0.3 | 1.386 | tt, sample 2 | extracted core with mismatch |
| Differential peak amplitude, code 31 | at least 0.8 V | 0.902 V | ss_hot | extracted core |
| Start-up to 90% of final amplitude | at most 200 ns | 69.5 ns | ss_hot | extracted core |
| Largest voltage across any device's terminals | at most 1.98 V | 2.43 V, missed | ff_cold | extracted core |
| Tail saturation margin over the cycle | at least 0 V | 0.098 V | ss_cold | extracted core |
| Supply power of the whole IP | at most 18 mW | 7.13 mW | tt | extracted core |
| First search decision, VCO 100 MHz above and below target | correct | correct | every corner | extracted core |
| Whole search on transistors, 8-cycle window | at most 80 MHz | 43.9 MHz | tt | extracted core |
| Buffer phase margin | at least 45 deg | 57.2 deg | ss_cold_lowcap | schematic |
| Buffer self-bias settling | at most 200 ns | 3.3 ns | ff_cold | schematic |
| div16 exactly a sixteenth at the top of the band | exact | exact | every corner | extracted core |
| div16 exactly a sixteenth at 2.9 GHz, 0.4 V a side | exact | exact | every corner | schematic |
| First count window after power-up against the settled code | at most 2 MHz | 0.41 MHz | ss_cold | extracted core |
| Varactor inflection from vtune 0.9 V | at most 60 mV | 27 mV | ss_hot | schematic |
| Varactor replica current | 24.8 to 30.3 uA | 26.25 uA | ss_cold | schematic |
| Replica source headroom over its Vdsat | at least 0 V | 0.089 V | ss_cold_lowcap | schematic |
| vdd minus vgb | at least 0.2 V | 0.164 V, missed | ss_cold_lowcap | schematic |
| tail_bias step when b4 is set, 125 ns and 4 us after | at most 10 mV | 2.11 mV | ss_cold_lowcap | extracted core |
| Core alone, differential peak on code 31 | at least 0.8 V | 0.931 V | ss_hot | extracted core (core configuration) |
| Model frequency against the transistors at mid-tune, every code | at most 0.5% | 0.132% | ss_cold | model against extracted core |
| Band search on the model, 128-cycle window, 2.402, 2.440 and 2.480 GHz | at most 1 code | 0 codes | every corner | model |
| Logic testbench failures around the model | 0 | 0 | | RTL in Icarus |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus |
| Routing violations after the stock OpenROAD flow | 0 | 0 | | routed logic, sky130_fd_sc_hd |
| Worst slack at the slow corner, 5% derate | at least 0 ns | 0.491 ns (hold) | ss, -40 C, 1.60 V | routed logic |
| Worst slack at the fast corner, 5% derate | at least 0 ns | 0.157 ns (hold) | ff, -40 C, 1.95 V | routed logic |

The bands bench reads every frequency low from its 15 ps step cap, 0.12 to 0.17% against 5 ps from a 10 ps cap and 4.3 to 6.9 MHz more from 15 ps (the deck states the errors at each row's worst corner), and, from its start at the enabled operating point, as the first bench's op_start_offset_mhz shows at code 16: 1.7 to 2.2 MHz low at tt, ss_hot and ff_cold, 9.8 MHz at ss_cold and 10.9 MHz at ss_cold_lowcap. Both are optimistic for the lowest frequency and pessimistic for the highest; the lowest frequency at ss_cold_lowcap would still sit near 2.31 GHz, 49 MHz inside its limit. The overlaps are differences of neighbouring codes in one run, which both offsets leave within a fraction of a MHz.

The core configuration passes DRC (KLayout's deck and Magic's rules) and LVS, and its layout is 230 by 274 um. Its extracted wiring holds 3.25 pF in all (figure vco_core.wiring_fF), about 0.4 pF on each tank side. Before the fixed MIMs were made smaller to make up for it, extraction moved code 31 at tt from 2.263 to 2.158 GHz (a plain ngspice run of the core bench). Every row that is missed stands in `signoff/pending` with its reason.

![Layout of the core](doc/layout.png)

The picture is drawn from the built GDS by `scripts/plot_layout.py` (`make layout-png`). The bank's 31 units sit in three rows above the tank lines, the cross-coupled pair below them, and the select row, tail row and source resistors at the bottom, with the DC bus on the left.

## Quick start

You need the tools listed under Requirements. In a fresh clone, this builds what the benches read and runs the whole-circuit band search on transistors at the typical corner:

```
make
```

It compiles the band search into the Icarus images under `build/logic/`, regenerates the scripted bands deck, draws the core into `build/layout/` and extracts it into `build/extracted/`, and then runs the top bench through `signoff sim` into `build/calibrate/`. The search takes about a quarter of an hour. Because `signoff sim` prints nothing until it ends, `make` reports every 30 s how far the transient has got in simulated time (for example `top/tt: search at 1.234 us of 3.1 us (40%)`), and it exits with the status of `signoff sim`. The other `make` commands that run benches also build what their benches read before they start them.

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
| Varactor pair | `ip/varactor.spice` | vdd vss outp outn vtune vgb |
| Bias | `ip/bias.spice` | vdd vss iref en vmid tail_bias vgb |
| Buffer | `ip/buffer.spice` | vdd vss inp inn outp outn |
| Divider | `ip/divider.spice` | vdd vss clk div16 |
| Inductor model | `ip/inductor.spice` | a b loss |
| Top: the analog part (`vco_analog`) and the divider (`vco`) | `ip/vco.spice` | vdd vss iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16 (`vco_analog` ends in clk) |
| Band search | `rtl/band_cal.sv` | clk_ref rst_n start div_clk window[2:0] target[9:0] band[4:0] done busy error |
| Power-up sequencer around the band search | `rtl/vco_cal.sv` | clk_ref rst_n start div_clk window[2:0] target[9:0] en tune_hold band[4:0] done busy error |
| Real-number model of the VCO and divider | `rtl/vco_model.sv` | band[4:0] vtune (real) en div_clk |

Code 0 has every bank switch off and gives the highest frequency. Code 31 gives the lowest. Set target to floor(f x window time / 16) for a wanted frequency f, where the window is 2^(window+3) reference cycles.

`vco_cal` is the logic you connect: after reset it asserts en and tune_hold, waits BIAS_CYCLES reference cycles (48 by default) for the bias, runs the band search, and then releases tune_hold and asserts done, with error set on a count of zero or a saturated count. A rising edge on start repeats it. `doc/datasheet.md` gives the pins, the calibration timing and the results for a designer who integrates the IP.

The model computes the tank frequency as sqrt(1/(LC) - (R/L)^2) / 2 pi with C = C0 + the sum of b_k C_k + a tanh C(V) of vtune. The series term R is fitted on code 31, because the bits measured alone add up to a code 31 that reads 0.16 to 0.7% high without it. It adds a per-code amplitude, a per-cycle jitter from the phase-noise estimate, a start-up delay and a decaying offset after en rises, and a decaying offset after a code change. No run measures the decay after en on its own, so its 300 ns time constant is chosen to leave 1.50 MHz 600 ns after en, the first bench's settle_error at ff_cold in the CI run of 9cba182, when that row compared a search run with the divider against the power-up run. Within the power-up run the row now reads at most 0.41 MHz (ss_cold), and the model keeps the larger offset, a harsher power-up for the logic bench. The model bench fits these at each corner from runs of the whole analog IP and checks the model against a separate run of every code. `make model-sim` runs that bench at its four corners, and `make model-records` then runs the search at every BLE channel and with the tune at 0.6 and 1.2 V, into `doc/records/`. The flow bench runs the stock OpenROAD flow on `vco_cal` for sky130_fd_sc_hd from `flow/`, and times the routed logic at the slow and fast library corners with a 5% derate. The count that band_cal reads across the clock domains without a synchronizer is a written exception in `flow/constraint.sdc`.

## Benches and cost

The start-up bench, the top bench and the first bench's power-up run enable the VCO during the run, as a user's power-up does. The top bench's search starts 400 ns after enable, and the power-up run holds code 0 until the moment such a search sets code 16, reads it over the search's first count window, and reads it again once the start window has closed. The other benches, the first bench's decision run among them, start from the enabled operating point with a strong kick that brings the tank near full amplitude within 20 ns. That start is not settled for the slow bias nodes: at the onset of oscillation the tail's gate-drain charge moves, and the 25 us tail filter holds the shift (7.8 mV on tail_bias and 13 mV on vgb at ss_cold_lowcap, where code 16 then reads 10 MHz low). After a power-up the start window takes that shift up on the reference. The first bench prints, as op_start_offset_mhz, how far the operating-point start reads from the settled power-up at each corner, and takes its settled value from the power-up. Its decision run sets one target 100 MHz below that settled value and one 100 MHz above it, and runs two band searches in one Icarus image from the operating point. The first sets the bank, and the second counts the same div_clk against the other target, so up to its first decision it sees exactly the VCO that it would have set itself. From the operating point the VCO runs up to 10.9 MHz low: the decision above the target is made 97.9 MHz from it at ss_cold, closer than the row's 100 MHz, and the one below 104.5 MHz or more from it. The benches that read nothing behind the buffer (bands, b4step, startup, tail, pnoise) load the buffer with the divider's clock load, `benches/divider_load.spice`, in place of the divider: at tt the bands bench read every code within 0.13 MHz of the whole divider at about six tenths of the CPU time. Benches use a 4 or 5 ps step cap where a waveform's shape or peak is read (pnoise, stress, tail, power, the core bench and the divider checks; the buffer's supply ramp uses 50 ps), 10 ps for the startup and search runs, 15 ps for the bands and model runs, and 25 ps for the 4 us read of the b4step bench. Each deck that steps above 10 ps states its figures' error against finer runs at tt and at each row's worst corner (for b4step, runs with a tighter Newton tolerance, because its 4 us reading follows that tolerance more than the cap), and a 15 ps cap made the search runs slower, not faster. `.ci/run` prints the whole run's wall and CPU time at its end.

| Bench | What it runs | Runs in CI | CPU minutes per run |
|---|---|---|---|
| bands | two tune passes (0.3 and 1.5 V) from the operating point, each stepping all 32 codes in Gray order, 15 ps step cap, divider's clock load | 5 corners and 8 mismatch samples at tt | 1.9 to 2.3 |
| startup | code 31 at vtune 0.3 V, enable after a settled bias, 10 ps step cap, divider's clock load | 4 corners | 0.7 |
| stress | codes 0, 15, 16 and 31 at vtune 0.3 and 1.5 V, every terminal pair, whole IP, with the worst pair also split into steady oscillation, bank-code changes, and buffer and divider | ff_cold | 1.5 |
| tail | tail Vds against a replica's Vdsat, codes 0, 15, 16 and 31, divider's clock load | ss_cold | 0.5 |
| power | supply power of the whole IP on code 31 | tt | 0.4 |
| buffer | loop gain in AC and self-bias after a supply ramp | 5 corners | 0.1 |
| divider | buffer and divider driven at 2.9 GHz with 0.4 V on each side | 5 corners | 0.1 to 0.2 |
| cv | varactor C(V) as biased, and the replica's current and headroom | 5 corners | 0.1 |
| b4step | the search's first b4 step, tail_bias 125 ns and 4 us after it and the next window's frequency, one 4 us run with a 25 ps step cap, divider's clock load | 5 corners | 4.0 to 5.0 |
| pnoise | code and tune search to 2.44 GHz, then the ISF estimate, divider's clock load | 4 corners | 2.6 to 3.0 |
| first | divider at the top of the band, code 16 after a power-up, set when a search would set it (1.45 us), and from the operating point, then one run of two searches from the operating point with the divider and the logic up to their first decisions (0.66 us) | 5 corners | 6.4 to 8.0 |
| top | whole IP with band_cal in d_cosim, whole search with the 8-cycle window (3.1 us) | tt | 13.3 |
| core | the drawn core alone with the inductor, code 31, 80 ns after a strong kick (core configuration, Magic's extraction with every finger) | 4 corners and two planted faults | 0.5 |
| model | a fit run (each bit alone, tune sweeps at codes 0 and 31) and a check run (every code at mid-tune in Gray order) side by side, 15 ps step cap, then the search on the model in Icarus | 4 corners and the MSB fault | 2.0 to 2.1, 1.7 in the fault |
| logic | the sequencer's and band search's testbenches in Icarus | once | 0.1 |
| flow | the stock OpenROAD flow on vco_cal and timing at the slow and fast corners | once | 3.0 of wall time on two cores |

Each figure is one run's time in the clean-clone `.ci/run` of commit c878c35, behind the results, from its run folders (first to last file written; every run is one ngspice at a time, 8 runs at once), except model, which prints the CPU time of its two runs side by side. That run took 25.2 minutes of wall time and 140.6 CPU-minutes on 8 cores, within 30 minutes and 150 CPU-minutes, and the clean-clone runs of e614b3d and d24f462, whose decks are the same, took 25.4 and 26.0 minutes and 138.0 and 146.9 CPU-minutes with the same figures. A fifth run, of b64c2b4 with the same decks, took 28.2 minutes and 158.2 CPU-minutes, over the budget, with every bench 10 to 30% longer than in the run of e614b3d on the same host. The CPU time varies that much with the host's load, so the budget stands in `signoff/pending` with these runs. By bench the sums were first 36, bands 28, b4step 23, top 13, pnoise 11, model 8.5 and its MSB fault 6.6, and the core configuration about 6 CPU-minutes. The whole IP's runs took 18.9 minutes, where top started 5.5 minutes in and ended at 18.8 minutes; its faults took 4.1 minutes, and the core configuration followed in 1.5 minutes. On two cores signoff runs two simulations at a time, so the same run needs at least 70 minutes there.

Outside CI, `make crossings` runs each block's shortest bench at the corner crossings, and `doc/crossings.md` records what it gave.

## Open items

What is not met or not built yet is listed in `signoff/pending`, with the best figure and the reason, and `make check` prints it.
