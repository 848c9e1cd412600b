# Benches and cost

Each bench is a plain ngspice deck or a Python command that `signoff` runs at the corners of its rows. This page gives how the benches start and step, and what each costs in CI.

## Extracted core

The core (pair, tail with its segments and dump switches, bank and fixed capacitors) is drawn in Magic from the kit's device generators by `layout/vco_core.tcl` and passes DRC and LVS. Every whole-circuit row simulates its extracted netlist, with capacitance only, its parallel fingers merged by `scripts/merge_fingers.py`, and its couplings under 0.1 fF (533 of 1061 capacitors, 8 fF of 3.35 pF, in the CI run of eee8232) moved to vss at both ends by `scripts/lump_couplings.py`, so that each net keeps its total capacitance. At tt that moved code 16 by +0.29 MHz and cut a 60 ns whole-IP run by 28% (scratch runs of the first bench's operating-point deck).

## Start

The start-up bench, the top bench and the first bench's power-up run enable the VCO during the run, as a user's power-up does. The top bench's search starts 400 ns after enable, and the power-up run holds code 0 until the moment such a search sets code 16, reads it over the search's first count window, and reads it again once the start window has closed.

The other benches, the first bench's decision run among them, start from the enabled operating point with a strong kick that brings the tank near full amplitude within 20 ns. That start is not settled for the slow bias nodes: at the onset of oscillation the tail's gate-drain charge moves, and the 25 us tail filter holds the shift (at ss_cold_lowcap code 16 then reads 11.0 MHz low, first bench in the CI run of eee8232). After a power-up the start window takes that shift up on the reference. The first bench prints, as op_start_offset_mhz, how far the operating-point start reads from the settled power-up at each corner, and takes its settled value from the power-up. Its decision run sets one target 100 MHz below that settled value and one 100 MHz above it, and runs two band searches in one Icarus image from the operating point. The first sets the bank, and the second counts the same div_clk against the other target, so up to its first decision it sees exactly the VCO that it would have set itself. From the operating point the VCO runs up to 11.0 MHz low: the decision above the target is made 99.6 MHz from it at ss_cold, closer than the row's 100 MHz, and the one below 102.2 MHz or more from it (first bench, CI run of eee8232).

The benches that read nothing behind the buffer (bands, b4step, startup, tail, pnoise) load the buffer with the divider's clock load, `benches/divider_load.spice`, in place of the divider: at tt the bands bench read every code within 0.13 MHz of the whole divider at about six tenths of the CPU time.

## Solver

Every transient deck solves its matrix with KLU (`.options klu`), and the pnoise bench's ISF and oscillation runs did so before. KLU cannot run `.noise`, so the noise decks of `gasket/phase_noise.py` force Sparse. Side by side on one host, KLU ran the bands bench at tt 15% faster than Sparse, the startup bench at tt 11% and the b4step bench at ss_cold_lowcap 9% (plain `signoff sim` runs of each bench with each solver, started together). The bands and startup figures were the same to four digits, and b4step's 4 us reading moved from 2.303 to 2.308 mV, within the error stated in its deck.

## Step caps

Benches use a 4 or 5 ps step cap where a waveform's shape or peak is read (pnoise, stress, tail, power, the core bench and the divider checks; the buffer's supply ramp uses 50 ps), 10 ps for the startup and search runs, 15 ps for the bands and model runs (20 ps for the bands bench's mismatch samples), and 25 ps for the 4 us read of the b4step bench. Each deck that steps above 10 ps states its figures' error against finer runs at tt and at each row's worst corner (for b4step, runs with a tighter Newton tolerance, because its 4 us reading follows that tolerance more than the cap), and a 15 ps cap made the search runs slower, not faster. `.ci/run` prints the whole run's wall and CPU time at its end.

The bands bench reads every frequency low from its 15 ps step cap, 0.12 to 0.17% against 5 ps from a 10 ps cap and 4.3 to 6.9 MHz more from 15 ps (the deck states the errors at each row's worst corner), and, from its start at the enabled operating point, as the first bench's op_start_offset_mhz shows at code 16: 1.4 to 2.5 MHz low at tt, ss_hot and ff_cold, 9.6 MHz at ss_cold and 11.0 MHz at ss_cold_lowcap. Both are optimistic for the lowest frequency and pessimistic for the highest; the lowest frequency at ss_cold_lowcap would still sit near 2.31 GHz, 50 MHz inside its limit. The overlaps are differences of neighbouring codes in one run, which both offsets leave within a fraction of a MHz.

## Cost in CI

| Bench | What it runs | Runs in CI | CPU minutes per run |
|---|---|---|---|
| bands | two tune passes (0.3 and 1.5 V) from the operating point, each stepping all 32 codes in Gray order, 15 ps step cap, divider's clock load | 5 corners and 8 mismatch samples at tt, which step at 20 ps | 4.2 to 5.8, 4.2 to 5.1 a sample |
| startup | code 31 at vtune 0.3 V, enable after a settled bias, 10 ps step cap, divider's clock load | 4 corners | 1.7 to 2.0 |
| stress | codes 0, 15, 16 and 31 at vtune 0.3 and 1.5 V, every terminal pair, whole IP, with the worst pair also split into steady oscillation, bank-code changes, and buffer and divider | ff_cold | 3.9 |
| tail | tail Vds against a replica's Vdsat, codes 0, 15, 16 and 31, divider's clock load | ss_cold | 1.2 |
| power | supply power of the whole IP on code 31 | tt | 1.0 |
| buffer | loop gain of the buffer and of both logic supplies in AC, and self-bias after a supply ramp | 5 corners | 0.1 to 0.2 |
| divider | buffer and divider driven at 2.9 GHz with 0.4 V on each side | 5 corners | 0.2 to 0.4 |
| cv | varactor C(V) as biased, its fold over the gate swing, and the replica's current and headroom | 5 corners | 0.2 |
| b4step | the search's first b4 step, tail_bias 125 ns and 4 us after it and the next window's frequency, one 4 us run with a 25 ps step cap, divider's clock load | 5 corners | 6.7 to 8.5 |
| pnoise | code and tune search to 2.44 GHz, then the ISF estimate, divider's clock load | 5 corners | 6.9 to 10.5 |
| first | divider at the top of the band, code 16 after a power-up, set when a search would set it (1.45 us), and from the operating point, then one run of two searches from the operating point with the divider and the logic up to their first decisions (0.66 us) | 5 corners | 13.8 to 16.6 |
| top | whole IP with band_cal in d_cosim, whole search with the 8-cycle window (3.1 us) | tt | 27.5 |
| core | the drawn core alone with the inductor, code 31, 80 ns after a strong kick (core configuration, Magic's extraction with every finger) | 4 corners and two planted faults | 1.1 |
| model | a fit run (each bit alone at mid-tune, then code 31 at 13 tunes 0.1 V apart, each from its operating point) and a check run (every code at mid-tune in Gray order) side by side, 15 ps step cap, then the search on the model in Icarus | 4 corners and the MSB fault | 3.7 to 5.2 |
| logic | the sequencer's and band search's testbenches in Icarus | once | 0.1 |
| flow | the stock OpenROAD flow on vco_cal and timing at the slow and fast corners | once | 6.3 of wall time on two cores |

Each figure is one run's time in the clean-clone `.ci/run` of commit b6966af, behind the results, from its run folders (first to last file written; every run is one ngspice at a time, 8 runs at once), except model, which prints the CPU time of its two runs side by side. That run took 54.9 minutes of wall time and 311.8 CPU-minutes on 8 cores, against the budget of 30 minutes and 150 CPU-minutes. By bench the sums were first 77, bands 61, pnoise 42, b4step 39, top 27.5 and model 12 CPU-minutes. The host of that run is slower than the one behind the earlier figures: a clean-clone `.ci/run` of c6d85b6, the commit before the logic supplies were regulated, the fifth phase-noise corner was added and the benches moved to KLU, took 306.0 CPU-minutes on the same host, run just after it (289.8 for the whole IP's configuration, whose lock check stopped `make check` before the core configuration, and 16.2 for the core configuration run on its own, 53.5 and 4.5 minutes of wall time), where the same decks had taken 25.3 and 138.2 on the earlier host and 36.3 and 194.9 on a third host of the review of this change. Between the two runs on this host single runs of the same deck differed by up to 20% (the pnoise bench's own CPU figure at matching corners), so a difference of a few percent between whole runs is within the host's spread. Side-by-side runs are the measure of a change here: KLU ran the transient benches 5 to 15% faster (see Solver), and the regulated logic supply ran level with the old one (250 ns of the startup deck at tt, 74.0 against 75.6 s of CPU). The run of b6966af therefore took 5.8 CPU-minutes (1.9%) more than that of c6d85b6 while it added a fifth phase-noise run of about 8 CPU-minutes. On two cores signoff runs two simulations at a time, so on a host like this one a run would need about 160 minutes, over CI's 120. The pending list keeps the budget open.

Outside CI, `make crossings` runs each block's shortest bench at the corner crossings, and `doc/crossings.md` records what it gave.
