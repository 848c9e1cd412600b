# Benches and cost

Each bench is a plain ngspice deck or a Python command that `signoff` runs at the corners of its rows. This page gives how the benches start and step, and what each costs in CI.

## Extracted core

The core (pair, tail with its segments and dump switches, bank and fixed capacitors) is drawn in Magic from the kit's device generators by `layout/vco_core.tcl` and passes DRC and LVS. Every whole-circuit row simulates its extracted netlist, with capacitance only, its parallel fingers merged by `scripts/merge_fingers.py`, and its couplings under 0.1 fF (533 of 1061 capacitors, 8 fF of 3.35 pF, in the CI run of eee8232) moved to vss at both ends by `scripts/lump_couplings.py`, so that each net keeps its total capacitance. At tt that moved code 16 by +0.29 MHz and cut a 60 ns whole-IP run by 28% (scratch runs of the first bench's operating-point deck).

The core configuration's own row simulates the same netlist, which signoff holds to the schematic and to at least half of Magic's capacitance. `make extracted` writes Magic's netlist through `make/extract_core.toml`, a configuration that names no merged netlist, because `signoff extract` checks the netlist that a cell names. On the merged netlist the core bench at tt took 25 s against 49 s with every finger, and read 1.0447 against 1.0501 V (`signoff sim` of each, side by side).

## Start

The start-up bench, the top bench and the first bench's power-up run enable the VCO during the run, as a user's power-up does. The top bench's search starts 400 ns after enable, and the power-up run holds code 0 until the moment such a search sets code 16, reads it over the search's first count window, and reads it again once the start window has closed.

Two benches take the bias through the cases that the operating-point starts never reach. The restart bench starts from the enabled operating point on code 31 at vtune 0.3 V, takes en low for 150 ns once the tank has settled, and times the return to 90% of the amplitude before en fell, with a kick of the size of the tank's thermal noise as en rises again, at ss_hot and ss_cold. The powerup bench ramps vdd, iref, vmid and the tune from zero in 100 ns, raises en 200 ns later, as vco_cal raises it when its reset is released then, and reads code 16 at vtune 0.9 V at vco_cal's first count window, 56 reference cycles after en, at tt and ff_cold. It holds the amplitude as the window opens against that of a short run from the enabled operating point, the frequency over the window against the 300 periods after it, and tail_bias against the reference over the window. The frequency after the window is not the settled one at ff_cold, because the varactor gate bias is still charging there (see the pending list).

The other benches, the first bench's decision run among them, start from the enabled operating point with a strong kick that brings the tank near full amplitude within 20 ns. That start is not settled for the slow bias nodes: at the onset of oscillation the tail's gate-drain charge moves, and the 25 us tail filter holds the shift (at ss_cold_lowcap code 16 then reads 11.0 MHz low, first bench in the CI run of eee8232). After a power-up the start window takes that shift up on the reference. The first bench prints, as op_start_offset_mhz, how far the operating-point start reads from the settled power-up at each corner, and takes its settled value from the power-up. Its decision run sets one target 100 MHz below that settled value and one 100 MHz above it, and runs two band searches in one Icarus image from the operating point. The first sets the bank, and the second counts the same div_clk against the other target, so up to its first decision it sees exactly the VCO that it would have set itself. From the operating point the VCO runs up to 11.0 MHz low: the decision above the target is made 99.6 MHz from it at ss_cold, closer than the row's 100 MHz, and the one below 102.2 MHz or more from it (first bench, CI run of eee8232).

The benches that read nothing behind the buffer (bands, b4step, startup, tail, pnoise) load the buffer with the divider's clock load, `benches/divider_load.spice`, in place of the divider: at tt the bands bench read every code within 0.13 MHz of the whole divider at about six tenths of the CPU time.

## Solver

Every transient deck solves its matrix with KLU (`.options klu`), and the pnoise bench's ISF and oscillation runs did so before. KLU cannot run `.noise`, so the noise decks of `gasket/phase_noise.py` force Sparse. Side by side on one host, KLU ran the bands bench at tt 15% faster than Sparse, the startup bench at tt 11% and the b4step bench at ss_cold_lowcap 9% (plain `signoff sim` runs of each bench with each solver, started together). The bands and startup figures were the same to four digits, and b4step's 4 us reading moved from 2.303 to 2.308 mV, within the error stated in its deck.

## Step caps

Benches use a 4 or 5 ps step cap where a waveform's shape or peak is read (pnoise, stress, tail, power, the core bench and the divider checks; the buffer's supply ramp uses 50 ps), 10 ps for the startup and search runs, 15 ps for the bands and model runs (20 ps for the bands bench's mismatch samples), 20 ps for the restart and powerup benches, and 25 ps for the 4 us read of the b4step bench. Each deck that steps above 10 ps states its figures' error against finer runs at tt and at each row's worst corner (for b4step, runs with a tighter Newton tolerance, because its 4 us reading follows that tolerance more than the cap), and a 15 ps cap made the search runs slower, not faster. `.ci/run` prints the whole run's wall and CPU time at its end.

The bands bench reads every frequency low from its 15 ps step cap, 0.12 to 0.17% against 5 ps from a 10 ps cap and 4.3 to 6.9 MHz more from 15 ps (the deck states the errors at each row's worst corner), and, from its start at the enabled operating point, as the first bench's op_start_offset_mhz shows at code 16: 0.6 to 1.3 MHz low at tt, ss_hot and ff_cold, 8.6 MHz at ss_cold and 8.3 MHz at ss_cold_lowcap (CI run of ba8ce07). Both are optimistic for the lowest frequency and pessimistic for the highest; the lowest frequency at ss_cold_lowcap would still sit near 2.31 GHz, 50 MHz inside its limit. The overlaps are differences of neighbouring codes in one run, which both offsets leave within a fraction of a MHz.

## Cost in CI

| Bench | What it runs | Runs in CI | CPU minutes per run |
|---|---|---|---|
| bands | two tune passes (0.3 and 1.5 V) from the operating point, each stepping all 32 codes in Gray order, 15 ps step cap, divider's clock load | 5 corners and 8 mismatch samples at tt, which step at 20 ps | 3.7 to 4.1, 2.7 to 3.0 a sample |
| startup | code 31 at vtune 0.3 V, enable after a settled bias, 10 ps step cap, divider's clock load | 4 corners | 1.1 to 1.2 |
| restart | code 31 at vtune 0.3 V from the enabled operating point, en low for 150 ns, 20 ps step cap, divider's clock load | ss_hot, ss_cold | 0.7 to 0.9 |
| stress | codes 0, 15, 16 and 31 at vtune 0.3 and 1.5 V, every terminal pair, whole IP, with the worst pair also split into steady oscillation, bank-code changes, and buffer and divider | ff_cold | 2.6 |
| tail | tail Vds against a replica's Vdsat, codes 0, 15, 16 and 31, divider's clock load | ss_cold | 0.9 |
| power | supply power of the whole IP on code 31 | tt | 0.6 |
| buffer | loop gain of the buffer and of both logic supplies in AC, and self-bias after a supply ramp | 5 corners | 0.1 |
| divider | buffer and divider driven at 2.9 GHz with 0.4 V on each side | 5 corners | 0.3 to 0.4 |
| cv | varactor C(V) as biased, its fold over the gate swing, and the replica's current and headroom | 5 corners | 0.3 to 0.4 |
| b4step | the search's first b4 step, tail_bias 125 ns and 4 us after it and the next window's frequency, one 4 us run with a 25 ps step cap, divider's clock load | 5 corners | 7.7 to 10.1 |
| pnoise | code and tune search to 2.44 GHz, then the ISF estimate, divider's clock load | 5 corners | 6.0 to 7.8 |
| powerup | code 16 at vtune 0.9 V from the enabled operating point (80 ns), then a 100 ns supply ramp with en 200 ns later, read to 140 ns after vco_cal's first count window (2.44 us), 20 ps step cap, divider's clock load | tt, ff_cold | 5.4 to 6.2 |
| first | divider at the top of the band, code 16 after a power-up, set when a search would set it (1.45 us), and from the operating point, then one run of two searches from the operating point with the divider and the logic up to their first decisions (0.61 us) | 5 corners | 11.6 to 13.3 |
| top | whole IP with band_cal in d_cosim, whole search with the 8-cycle window (3.1 us) | tt | 25.3 |
| core | the drawn core alone with the inductor, code 31, 80 ns after a strong kick (core configuration, the merged extraction) | 4 corners and two planted faults | 0.3 to 0.4 |
| model | a fit run (each bit alone at mid-tune, then code 31 at 13 tunes 0.1 V apart, each from its operating point) and a check run (every code at mid-tune in Gray order) side by side, 15 ps step cap, then the search on the model in Icarus | 4 corners and the MSB fault | 3.7 to 4.1 |
| logic | the sequencer's and band search's testbenches in Icarus | once | 0.2 |
| flow | the stock OpenROAD flow on vco_cal and timing at the slow and fast corners | once | 5.7 of wall time on two cores |

Each figure is one run's time in the clean-clone `.ci/run` of commit ba8ce07, behind the results, from its run folders (first to last file written; every run is one ngspice at a time, 8 runs at once), except model, which prints the CPU time of its two runs side by side. That run took 46.6 minutes of wall time and 270.6 CPU-minutes on 8 cores, against the budget of 30 minutes and 150 CPU-minutes. By bench the sums were first 63, b4step 44, bands 42, pnoise 33, top 25 and powerup 11.5 CPU-minutes.

A clean-clone `.ci/run` of f786582, the commit before the restart and powerup benches, ran on the same host right after it and took 40.3 minutes and 212.2 CPU-minutes. The host was not steady between the two runs. The benches that this change leaves alone took 1.26 times as long in the first run as in the second (173.0 against 137.8 CPU-minutes summed over bands, b4step, top, pnoise, model, startup, stress, tail, power, buffer, divider, cv, logic and flow), and the flow bench, which runs no analog circuit, 1.36 times as long. Scaled by 1.26, the run of ba8ce07 comes to about 215 CPU-minutes, about 3 (1.6%) more than f786582, which is within that spread and not shown either way. The new benches took 13 CPU-minutes in the run of ba8ce07. Against that, the core configuration's bench and faults took 3.3 CPU-minutes on the merged extraction against 8.0 with every finger in the run of f786582, and the first bench's decision run is 50 ns shorter. Side-by-side runs are the measure of a single change here: the startup bench at tt took 104 s with the new bias block against 103 s with the old one, and the pnoise bench at tt 411 against 379 s, one pair each. On two cores signoff runs two simulations at a time, so on a host like this one a run would need 105 to 135 minutes, against CI's 120. The pending list keeps the budget open.

Outside CI, `make crossings` runs each block's shortest bench at the corner crossings, and `doc/crossings.md` records what it gave.
