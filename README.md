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

RESULTS_TABLE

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


## Open items

What is not met or not built yet is listed in `signoff/pending`, with the best figure and the reason, and `make check` prints it.
