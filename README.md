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

Every figure below is from the schematic (no layout is drawn yet), from `signoff run signoff/vco.toml`, the run behind `make check`. Each row is judged at every corner it names: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C). The worst corner is given. Phase noise is an estimate from the impulse sensitivity function and .noise densities, because ngspice has no periodic noise analysis.

| Row | Limit | Worst figure | At |
|---|---|---|---|
| Phase noise at 1 MHz from 2.44 GHz (ISF estimate) | at most -112 dBc/Hz | -113.9 dBc/Hz | ss_cold |
| Phase noise at typical (stretch) | at most -118 dBc/Hz | -114.5 dBc/Hz, missed | tt |
| Lowest frequency, code 31 at vtune 0.3 V | at most 2.36 GHz | 2.3475 GHz | ff_cold |
| Highest frequency, code 0 at vtune 1.5 V | at least 2.52 GHz | 2.5981 GHz | ss_hot |
| Least overlap of adjacent bands | at least 0 MHz | 15.35 MHz | ss_hot |
| Least overlap as a share of the step, 8 mismatch samples | at least 0.3 | 1.53 | tt, sample 5 |
| Differential peak amplitude, code 31 | at least 0.8 V | 0.918 V | ss_hot |
| Start-up to 90% of final amplitude | at most 200 ns | 111 ns | ss_hot |
| Largest voltage across any device's terminals | at most 1.98 V | 2.29 V, missed | ff_cold |
| Tail saturation margin over the cycle | at least 0 V | 0.113 V | ss_cold |
| Supply power of the whole IP | at most 18 mW | 6.67 mW | tt |
| First search decision, VCO 100 MHz above and below target | correct | correct | every corner |
| Whole search on transistors, 8-cycle window | at most 80 MHz | 3.8 MHz (band 16, 2.4358 GHz, 2.6 us) | tt |
| Buffer phase margin | at least 45 deg | 60.3 deg | ss_cold |
| Buffer self-bias settling | at most 200 ns | 3.3 ns | ff_cold |
| div16 exactly a sixteenth at the top of the band | exact | exact | every corner |
| tail_bias step when b4 is set | at most 10 mV | 13.0 mV, missed | ss_cold |

![Bands at tt](doc/bands_tt.png)

The plot shows each code's tuning range at tt from the same run's bands bench, drawn by `scripts/plot_bands.py` from the bench's log.

The model, the logic bench and the OpenROAD flow are not built yet, so their rows are not measured. Every row that is missed or not measured stands in `signoff/pending` with its reason.

## Quick start

You need the tools listed under Requirements. On a fresh machine, this runs the whole-circuit band search on transistors at the typical corner:

```
make
```

This runs the unit tests, the logic testbench and the sign-off of every configuration in `signoff/`:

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
| SKY130 PDK (sky130A) under `$PDK_ROOT` | device models and sky130_fd_sc_hd cells |
| Python 3 with numpy, scipy, spicelib, pytest | the measurement package `gasket` and its tests |

## Blocks

| Block | File | Ports |
|---|---|---|
| Core: pair, tail, bank | `ip/vco_core.spice` | vdd vss vmid outp outn tail_bias b0 b1 b2 b3 b4 |
| Varactor pair | `ip/varactor.spice` | vdd vss outp outn vtune vgb |
| Bias | `ip/bias.spice` | vdd vss iref en vmid tail_bias vgb |
| Buffer | `ip/buffer.spice` | vdd vss inp inn outp outn |
| Divider | `ip/divider.spice` | vdd vss clk div16 |
| Inductor model | `ip/inductor.spice` | a b loss |
| Top | `ip/vco.spice` | vdd vss iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16 |
| Band search | `rtl/band_cal.sv` | clk_ref rst_n start div_clk window[2:0] target[9:0] band[4:0] done busy error |

Code 0 has every bank switch off and gives the highest frequency. Code 31 gives the lowest. Set target to floor(f x window time / 16) for a wanted frequency f, where the window is 2^(window+3) reference cycles.

## Benches and cost

The cost of a simulation was measured before the long benches were written, at tt with the 5 ps maximum step that frequency accuracy needs (the trapezoidal rule lowers an LC frequency by about (wh)^2/12). In plain ngspice, 20 ns of the core with its bias and inductor took 2.5 s, taken as the difference of a 20 ns and a 120 ns run. The whole IP, with the buffer and divider, runs at about 0.21 s per simulated nanosecond in the sign-off runs (the startup bench, 620 ns in 128 s). Every bench runs in CI. The minutes below are one run's CPU time on this machine, from `signoff sim` at the corner named, while the machine carried other runs.

| Bench | What it runs | Runs in CI | CPU minutes per run |
|---|---|---|---|
| bands | three tune passes (0.3, 0.9, 1.5 V), each stepping all 32 codes, whole top | 4 corners and 8 mismatch samples at tt | 9 (tt) |
| startup | code 31 at vtune 0.3 V, enable after a settled bias | 4 corners, and 4 more for each of two planted faults | 2.1 (tt) |
| stress | codes 0, 15, 16 and 31 at vtune 0.3 and 1.5 V, every terminal pair | ff_cold | 3 |
| tail | tail Vds against a replica's Vdsat, codes 0, 15, 16 and 31 | ss_cold | 2 |
| power | supply power of the whole IP on code 31 | tt | 1.5 |
| buffer | loop gain in AC and self-bias after a supply ramp | 4 corners | 0.3 |
| pnoise | code and tune search to 2.44 GHz, then the ISF estimate | 4 corners | 6 (tt) |
| first | divider at the top of the band, then two searches up to the first decision | 4 corners | 12 (tt) |
| top | whole IP with band_cal in d_cosim, whole search with the 8-cycle window | tt | 20 (tt, loaded machine) |

A whole `.ci/run` in a clean clone took about 51 minutes of wall time on 8 cores, 39 of them in the spec rows and 9 in the planted faults.


## Open items

What is not met or not built yet is listed in `signoff/pending`, with the best figure and the reason, and `make check` prints it.
