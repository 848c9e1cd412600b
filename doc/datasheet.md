# gasket-lc datasheet

gasket-lc is a 2.4 GHz LC VCO for a Bluetooth Low Energy synthesizer on SKY130, with its own band calibration. A complementary cross-coupled pair drives a 2 nH tank with a 5-bit MIM bank for coarse steps and an AC-coupled inversion varactor for fine tuning. A self-biased buffer drives a TSPC divide-by-16, whose output lets the band search in `rtl/band_cal.sv` count the VCO against a 32 MHz reference and pick the band at power-up.

Only the core (pair, tail, bank and fixed capacitors) is drawn so far. The varactor, bias, buffer and divider are schematics. The tank inductor is a lumped model that will not be drawn, so your layout must provide a 2 nH differential inductor between outp and outn with a Q of about 10 at 2.44 GHz.

The analog IP is the subcircuit `vco` in `ip/vco.spice`. The power-up sequencer `vco_cal` in `rtl/vco_cal.sv` enables the VCO, runs the band search and reports the result, and is the block you connect to your digital side.

## Analog pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | supply | 0 V | |
| iref | input | 100 uA | The IP sinks the current into a diode-connected nfet_01v8, so feed it from a current source referred to vdd. |
| en | input | CMOS, vdd or vss | Asserted high. While en is low the tail is off and the bias filter is held on the reference. For about 1 us after en rises the tail gates are fed straight from the reference. |
| vmid | input | 0.9 V | Bank switch bias and the varactor replica's reference. The IP draws 0.4 to 1.6 uA from it at DC (cv bench, five corners), and the benches drive it through 1 kOhm. |
| vtune | input | 0.3 to 1.5 V | Fine tuning. Frequency rises with vtune up to about 1.2 V (see the open items). It must sit at 0.9 V while the band search runs. |
| b0 to b4 | input | CMOS, vdd or vss | Band code, b4 the most significant bit. Code 0 gives the highest frequency and code 31 the lowest. |
| outp, outn | output | about 1 V differential peak | Tank nodes, already loaded by the buffer. Any load you add joins the tank capacitance and moves the band down. |
| div16 | output | CMOS, vdd or vss | The VCO divided by 16 (137 to 165 MHz over the band at tt). The benches load it with one sky130_fd_sc_hd__inv_1. |

## Calibration logic

`vco_cal` contains `band_cal` and runs on the 32 MHz reference. After rst_n is released it asserts en, tune_hold and busy, waits BIAS_CYCLES reference cycles (a parameter, 48 by default) for the bias to settle, and then runs the band search. When the search ends it releases tune_hold and asserts done, with error set if a count was zero or saturated. A rising edge on start while the sequencer is idle runs the wait and the search again.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | input | 1 | 32 MHz reference clock |
| rst_n | input | 1 | Asynchronous reset, asserted low. It also resets the flops clocked by div_clk. |
| start | input | 1 | Rising edge starts a new calibration, synchronized inside |
| div_clk | input | 1 | div16 from the IP |
| window | input | 3 | Count window of 2^(window+3) reference cycles. Values 5 to 7 act as 4. |
| target | input | 10 | Expected count for the wanted frequency |
| en | output | 1 | To the IP's en |
| tune_hold | output | 1 | While high, you must hold vtune at vmid (0.9 V) outside the IP |
| band | output | 5 | Band code, band[k] to the IP's bk |
| done | output | 1 | The search has ended |
| busy | output | 1 | Power-up wait or search in progress |
| error | output | 1 | The last search saw a count of zero or a saturated count |

If you want to drive en and the tune yourself, you can use `band_cal` directly. It has the same ports without en and tune_hold. Start its search no sooner than 400 ns after en rises, as the whole-circuit benches do.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Process | tt, ss and ff, with high and low resistor and capacitor corners |
| Reference current iref | 100 uA |
| vmid | 0.9 V |
| Tune range vtune | 0.3 to 1.5 V |
| Reference clock | 32 MHz (31.25 ns) |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high res and cap), ss_hot (1.62 V, 85 C, high res and cap), ff_cold (1.98 V, -40 C, low res and cap) and ss_cold_lowcap (1.62 V, -40 C, low res and cap).

## Calibrating the band

Set target for the wanted frequency f as

target = floor(f x 2^(window+3) x 31.25 ns / 16)

Round down rather than to the nearest count, because the margin of the first decision assumes it. For 2.440 GHz, window 4 (128 cycles, 4 us) gives a target of 610 and window 0 (8 cycles, 250 ns) gives 38. One count is 4 MHz of VCO frequency at window 4 and 64 MHz at window 0, so use window 4 in silicon. The short window exists for the whole-circuit simulations.

The search sets the bits from b4 down. Each trial waits 4 reference cycles for the bank and the tail to settle, counts div16 over the window, and drains the count for 4 cycles. A final step keeps whichever of the last two codes counted nearer target, so the search lands on the band nearest mid-tune. If no bit was kept, code 0 is measured as a sixth trial. A target beyond either end of the band ends on code 0 or 31 without error. A stopped div16 or a saturated count sets error.

| Window | Window length | Search |
|---|---|---|
| 0 | 8 cycles, 0.25 us | 84 cycles, 2.6 us |
| 2 | 32 cycles, 1 us | 204 cycles, 6.4 us |
| 4 | 128 cycles, 4 us | 684 cycles, 21.4 us |

The search times are the reference cycles from start to done in the band search testbench `rtl/tb_band_cal.sv`. When the sixth trial runs, the search at window 4 takes 821 cycles (25.7 us). The sequencer adds its bias wait and a start synchronizer, as measured in its testbench `rtl/tb_vco_cal.sv` (logic bench, BIAS_CYCLES of 48).

| Sequencer figure | Value |
|---|---|
| rst_n release to en | the first rising edge of clk_ref |
| Reset release or start to the first count window | 57 to 61 cycles (1.8 to 1.9 us) |
| Start to done, window 0 | 135 cycles (4.2 us) |
| Reset release to done, window 4 | 734 cycles (22.9 us) |

## Performance

The figures below come from `signoff run` in the clean-clone CI run of commit c878c35, except where noted. Each is the worst over the corners it is judged at. "Extracted core" means the drawn core's extracted netlist with capacitance only, its couplings under 0.1 fF moved to ground at both ends, with the varactor, bias, buffer and divider still schematics with estimated wire loads. Limits are the specification's, except the rows marked as the project's own. Phase noise is an estimate from the impulse sensitivity function and .noise densities, because ngspice has no periodic noise analysis.

| Figure | Limit | Worst figure | At | Netlist | Run |
|---|---|---|---|---|---|
| Phase noise at 1 MHz from 2.44 GHz (ISF estimate) | at most -112 dBc/Hz | -114.3 dBc/Hz | ss_cold | extracted core | CI run |
| Phase noise at tt (stretch) | at most -118 dBc/Hz | -115.9 dBc/Hz, missed | tt | extracted core | CI run |
| Lowest frequency, code 31 at vtune 0.3 V | at most 2.36 GHz | 2.2921 GHz | ss_cold_lowcap | extracted core | CI run |
| Highest frequency, code 0 at vtune 1.5 V | at least 2.52 GHz | 2.5616 GHz | ss_hot | extracted core | CI run |
| Least overlap of adjacent bands | at least 0 MHz | 13.06 MHz | ss_hot | extracted core | CI run |
| Least overlap as a share of the step, 8 mismatch samples | at least 0.3 | 1.386 | tt, sample 2 | extracted core with mismatch | CI run |
| Differential peak amplitude, code 31 | at least 0.8 V | 0.902 V | ss_hot | extracted core | CI run |
| Start-up to 90% of final amplitude | at most 200 ns | 69.5 ns | ss_hot | extracted core | CI run |
| Largest voltage across any device's terminals | at most 1.98 V | 2.43 V, missed | ff_cold | extracted core | CI run |
| Tail saturation margin over the cycle | at least 0 V | 0.098 V | ss_cold | extracted core | CI run |
| Supply power of the whole IP | at most 18 mW | 7.13 mW | tt | extracted core | CI run |
| First search decision, VCO 100 MHz above and below target | correct | correct | every corner | extracted core | CI run |
| Whole search on transistors, 8-cycle window | at most 80 MHz | 43.9 MHz | tt | extracted core | CI run |
| Buffer phase margin | at least 45 deg | 57.2 deg | ss_cold_lowcap | schematic | CI run |
| Buffer self-bias settling | at most 200 ns | 3.3 ns | ff_cold | schematic | CI run |
| div16 a sixteenth at the top of the band (project's own) | exact | exact | every corner | extracted core | CI run |
| div16 a sixteenth at 2.9 GHz, 0.4 V a side (project's own) | exact | exact | every corner | schematic | CI run |
| First count window after power-up against the settled code (project's own) | at most 2 MHz | 0.41 MHz | ss_cold | extracted core | CI run |
| Varactor inflection from vtune 0.9 V (project's own) | at most 60 mV | 27 mV | ss_hot | schematic | CI run |
| Varactor replica current (project's own) | 24.8 to 30.3 uA | 26.25 uA | ss_cold | schematic | CI run |
| Replica source headroom over its Vdsat (project's own) | at least 0 V | 0.089 V | ss_cold_lowcap | schematic | CI run |
| vdd minus vgb (project's own) | at least 0.2 V | 0.164 V, missed | ss_cold_lowcap | schematic | CI run |
| tail_bias step when b4 is set (project's own) | at most 10 mV | 2.11 mV | ss_cold_lowcap | extracted core | CI run |
| Core alone, differential peak on code 31 | at least 0.8 V | 0.931 V | ss_hot | extracted core | CI run, core configuration |
| Model search, worst code error at 2.402, 2.440 and 2.480 GHz | at most 1 code | 0 codes | every corner | model | CI run |
| Model frequency against the transistors, every code | at most 0.5% | 0.132% | ss_cold | model against extracted core | CI run |
| Logic bench failures around the model | 0 | 0 | | RTL in Icarus | CI run |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus | CI run |
| Routing violations after the OpenROAD flow | 0 | 0 | | routed netlist | CI run |
| Worst slack, slow corner, 5% derate | at least 0 ns | 0.491 ns (hold) | ss, -40 C, 1.60 V | routed netlist | CI run |
| Worst slack, fast corner, 5% derate | at least 0 ns | 0.157 ns (hold) | ff, -40 C, 1.95 V | routed netlist | CI run |

The bands bench steps its transient at up to 15 ps, which reads every frequency 0.3 to 0.4% low against 5 ps, and starts from the enabled operating point, which reads 1.7 to 10.9 MHz low against a settled power-up. Both make the lowest frequency look better and the highest look worse than they are. The bottom of the band at ss_cold_lowcap would still sit near 2.31 GHz, inside its limit.

## Limits and open items

These items are not met or not built yet. Each is listed in the project's pending list with its best figure.

- Device stress. At ff_cold some devices see up to 2.43 V against the specification's 1.98 V limit. In steady oscillation the tank devices stay within 1.973 V. The excess comes from bank-code changes, where a bank bias line on the drawn core is coupled to the b4 line and swings to -0.45 V, which puts 2.43 V across a bank select pfet, and from the divider and buffer, whose clock edges overshoot the rails (2.29 V). The stress bench printed this split at ff_cold on the extracted core in the same CI run. This is the third attempt at this row, and the layout's coupling is not mended yet. Expect the worst stress at 1.98 V and cold while the band code changes.
- Varactor bias headroom. At the slow, cold corners vgb sits 0.164 V below the 1.62 V supply, short of the 0.2 V that the project asks for. The replica's current source still keeps 89 mV over its Vdsat.
- Varactor C(V) at the top of the tune range. The varactor starts to accumulate at vtune 1.22 to 1.29 V at every corner, so its capacitance stops falling there and rises again above it (see the C(V) plot). The tuning gain between about 1.2 and 1.5 V has not been measured, so your PLL should not rely on it. A change of the varactor's structure is needed to mend it.
- CI time. Clean-clone runs of the sign-off took 138.0 to 158.2 CPU-minutes and 25.2 to 28.2 minutes of wall time on 8 cores with the same decks, against a budget of 150 CPU-minutes and 30 minutes, so a run on a slow host can miss it.
- Phase noise stretch. The estimate at tt is -115.9 dBc/Hz against the stretch goal of -118 dBc/Hz. The tail mirror device is the largest single source (see the noise plot).

## Plots

![Band map at tt](bands_tt.png)

The band map shows each code's frequency at vtune 0.3 and 1.5 V at tt. It spans 2.192 to 2.634 GHz with at least 15.8 MHz of overlap between neighbouring codes. It comes from the bands bench at tt in the CI run on the extracted core, with a 15 ps step, drawn by `scripts/plot_bands.py`.

![Varactor C(V) over the corners](cv_corners.png)

The varactor pair's capacitance across the tank at 2.44 GHz, as biased by the replica, is drawn against vtune at the five corners. The curves cross near 0.9 V, where the inflection sits, and reach their minimum at 1.22 to 1.29 V. It comes from `signoff sim signoff/vco.toml cv` at the five corners on the schematic (0.5 CPU-minutes in all), drawn by `scripts/plot_cv.py`.

![Phase-noise contributions at tt](noise_tt.png)

The largest contributions to the phase noise at 1 MHz, at 2.440 GHz on code 12 at vtune 0.72 V, put the tail mirror device on top, about 3 dB below the -115.9 dBc/Hz total. It is an ISF estimate from the pnoise bench at tt in the CI run on the extracted core (3.0 CPU-minutes), drawn by `scripts/plot_noise.py`.

![Start-up at tt](startup_tt.png)

The start-up shows the differential peak on code 31 at vtune 0.3 V after en rises at 20 ns. It reaches 90% of its final 1.02 V 59 ns after enable. It comes from the startup bench at tt in the CI run on the extracted core, with a 10 ps step (0.7 CPU-minutes), drawn by `scripts/plot_startup.py`.

![Layout of the core](layout.png)

The drawn core (pair, tail, bank and fixed capacitors) is 230 by 274 um and passes DRC and LVS. The picture is drawn from the built GDS by `scripts/plot_layout.py` (`make layout-png`).

`make datasheet-plots` runs these benches into `build/plots/` and redraws every plot.
