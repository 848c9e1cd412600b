# gasket-lc datasheet

gasket-lc is a 2.4 GHz LC VCO for a Bluetooth Low Energy synthesizer on SKY130, with its own band calibration. A complementary cross-coupled pair drives a 2 nH tank with a 5-bit MIM bank for coarse steps and an AC-coupled inversion varactor for fine tuning. A self-biased buffer drives a TSPC divide-by-16, whose output lets the band search in `rtl/band_cal.sv` count the VCO against a 32 MHz reference and pick the band at power-up.

Only the core (pair, tail, bank and fixed capacitors) is drawn so far. The varactor, bias, logic supplies, buffer and divider are schematics. The tank inductor is a lumped model that will not be drawn, so your layout must provide a 2 nH differential inductor between outp and outn with a Q of about 10 at 2.44 GHz.

The analog IP is the subcircuit `vco` in `ip/vco.spice`. The power-up sequencer `vco_cal` in `rtl/vco_cal.sv` enables the VCO, runs the band search and reports the result, and is the block you connect to your digital side.

## Analog pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | supply | 0 V | |
| iref | input | 100 uA | The IP sinks the current into a diode-connected nfet_01v8, so feed it from a current source referred to vdd. |
| en | input | CMOS, vdd or vss | Asserted high. Within a few nanoseconds of en falling the tail gates are released from the bias filter and pulled to vss, and the filter node is held on the reference. Every rise of en opens a start window that closes 0.55 to 1.11 us later over the corners. In the window the tail gates are fed straight from the reference, and from 0.12 to 0.25 us on the filter node joins them, so that it sits on the reference when the window closes. The varactor gate bias bypasses its filter while en is low and through the window. en can rise at any time once the supplies are up, and a 3 ns low pulse restarts the bias like a long one (scratch run of the restart deck at ss_cold, extracted core). With en held high through a 100 ns supply ramp the tank starts with the supplies, stops for about 0.2 us when the filter node joins the reference, and is back at full amplitude about 0.6 us after the ramp (scratch runs of the power-up deck at tt and ff_cold, extracted core), so raise en after the ramp, as vco_cal does. |
| vmid | input | 0.9 V | Bank switch bias, the varactor replica's reference and, halved, the varactor body. The IP draws 1.5 to 3.7 uA from it at DC (cv bench, five corners, in the clean-clone CI run of ba8ce07, schematic), and the benches drive it through 1 kOhm. |
| vtune | input | 0.3 to 1.5 V | Fine tuning. Frequency rises with vtune over the whole range at every corner, by 4.14 to 56.93 MHz/V on code 31 between tunes 0.1 V apart (model bench in the clean-clone CI run of ba8ce07, extracted core, see the tuning gain plot). It draws no DC current apart from junction leakage, which reaches about 1 nA a varactor at 85 C with vtune at 0.3 V, where the junctions see 0.15 V forward (operating point of one varactor device, tt models at 85 C, schematic). It must sit at 0.9 V while the band search runs. |
| b0 to b4 | input | CMOS, vdd or vss | Band code, b4 the most significant bit. Code 0 gives the highest frequency and code 31 the lowest. |
| outp, outn | output | about 1 V differential peak | Tank nodes, already loaded by the buffer. Any load you add joins the tank capacitance and moves the band down. |
| div16 | output | CMOS, vss to the divider's logic supply | The VCO divided by 16 (137 to 165 MHz over the band at tt). The divider runs from its own logic supply, regulated to 1.625 V from vmid, which read 1.60 to 1.63 V over the five corners 400 ns after a 100 ns supply ramp (buffer bench in the clean-clone CI run of ba8ce07, schematic) and 1.62 to 1.63 V at every process corner at 1.98 V (`make crossings`). At 1.62 V its pass device is in dropout and the supply sits 10 to 20 mV below vdd. The benches load it with one sky130_fd_sc_hd__inv_1 on vdd. |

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

The figures below come from `signoff run` in the clean-clone CI run of commit ba8ce07, except where noted. Each is the worst over the corners it is judged at. "Extracted core" means the drawn core's extracted netlist with capacitance only, its couplings under 0.1 fF moved to ground at both ends, with the varactor, bias, logic supplies, buffer and divider still schematics with estimated wire loads. Limits are the specification's, except the rows marked as the project's own. Phase noise is an estimate from the impulse sensitivity function and .noise densities, because ngspice has no periodic noise analysis.

| Figure | Limit | Worst figure | At | Netlist | Run |
|---|---|---|---|---|---|
| Phase noise at 1 MHz from 2.44 GHz (ISF estimate) | at most -112 dBc/Hz | -113.7 dBc/Hz | ss_cold_lowcap | extracted core | CI run |
| Phase noise at tt (stretch) | at most -118 dBc/Hz | -115.8 dBc/Hz, missed | tt | extracted core | CI run |
| Lowest frequency, code 31 at vtune 0.3 V | at most 2.36 GHz | 2.2908 GHz | ss_cold_lowcap | extracted core | CI run |
| Highest frequency, code 0 at vtune 1.5 V | at least 2.52 GHz | 2.5740 GHz | ss_hot | extracted core | CI run |
| Least overlap of adjacent bands | at least 0 MHz | 21.73 MHz | ss_hot | extracted core | CI run |
| Least overlap as a share of the step, 8 mismatch samples | at least 0.3 | 2.153 | tt, sample 8 | extracted core with mismatch | CI run |
| Differential peak amplitude, code 31 | at least 0.8 V | 0.901 V | ss_hot | extracted core | CI run |
| Start-up to 90% of final amplitude | at most 200 ns | 69.9 ns | ss_hot | extracted core | CI run |
| Largest voltage across any device's terminals | at most 1.98 V | 2.12 V, missed | ff_cold | extracted core | CI run |
| Tail saturation margin over the cycle | at least 0 V | 0.098 V | ss_cold | extracted core | CI run |
| Supply power of the whole IP | at most 18 mW | 7.22 mW | tt | extracted core | CI run |
| First search decision, VCO 100 MHz above and below target | correct | correct | every corner | extracted core | CI run |
| Whole search on transistors, 8-cycle window | at most 80 MHz | 30.3 MHz | tt | extracted core | CI run |
| Buffer phase margin | at least 45 deg | 57.2 deg | ss_cold_lowcap | schematic | CI run |
| Buffer self-bias settling after its supply | at most 200 ns | 11.5 ns | ss_cold | schematic | CI run |
| div16 a sixteenth at the top of the band (project's own) | exact | exact | every corner | extracted core | CI run |
| div16 a sixteenth at 2.9 GHz, 0.4 V a side (project's own) | exact | exact | every corner | schematic | CI run |
| First count window after power-up against the settled code (project's own) | at most 2 MHz | 0.97 MHz | tt | extracted core | CI run |
| Restart to 90% of the amplitude after en was low for 150 ns (project's own) | at most 200 ns | 70.7 ns | ss_hot | extracted core | CI run |
| Amplitude as vco_cal's first count window opens after a 100 ns supply ramp, against steady (project's own) | at least 0.9 | 0.995 | tt | extracted core | CI run |
| Frequency over that window against the 300 periods after it (project's own) | at most 2 MHz | 0.39 MHz | ff_cold | extracted core | CI run |
| tail_bias against the reference over that window (project's own) | at most 2 mV | 0.47 mV | ff_cold | extracted core | CI run |
| Varactor inflection from vtune 0.9 V (project's own) | at most 60 mV | 23 mV | ss_hot | schematic | CI run |
| Varactor replica current (project's own) | 24.8 to 30.3 uA | 25.30 uA | ss_cold | schematic | CI run |
| Replica source headroom over its Vdsat (project's own) | at least 0 V | 0.027 V | ss_cold | schematic | CI run |
| vdd minus vgb (project's own) | at least 0.2 V | 0.086 V, missed | ss_cold | schematic | CI run |
| tail_bias step when b4 is set (project's own) | at most 10 mV | 2.37 mV | ss_cold_lowcap | extracted core | CI run |
| Least tuning gain of code 31 between tunes 0.1 V apart, 0.3 to 1.5 V (project's own) | at least 2 MHz/V | 4.14 MHz/V | ss_hot | extracted core | CI run |
| Varactor C(V) climb back over the gate swing (project's own) | at most 0.5 fF | 0.0001 fF | ss_cold | schematic | CI run |
| Logic supply loop phase margin (project's own) | at least 45 deg | 62.0 deg | tt | schematic | CI run |
| Core alone, differential peak on code 31 | at least 0.8 V | 0.924 V | ss_hot | extracted core | CI run, core configuration |
| Model search, worst code error at 2.402, 2.440 and 2.480 GHz | at most 1 code | 1 code | ss_cold | model | CI run |
| Model frequency against the transistors, every code | at most 0.5% | 0.142% | ss_cold | model against extracted core | CI run |
| Logic bench failures around the model | 0 | 0 | | RTL in Icarus | CI run |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus | CI run |
| Routing violations after the OpenROAD flow | 0 | 0 | | routed netlist | CI run |
| Worst slack, slow corner, 5% derate | at least 0 ns | 0.491 ns (hold) | ss, -40 C, 1.60 V | routed netlist | CI run |
| Worst slack, fast corner, 5% derate | at least 0 ns | 0.157 ns (hold) | ff, -40 C, 1.95 V | routed netlist | CI run |

The bands bench steps its transient at up to 15 ps, which reads every frequency 0.3 to 0.4% low against 5 ps, and starts from the enabled operating point, which reads 0.6 to 8.6 MHz low against a settled power-up (first bench in the same CI run). Both make the lowest frequency look better and the highest look worse than they are. The bottom of the band at ss_cold_lowcap would still sit near 2.31 GHz, inside its limit.

## Limits and open items

These items are not met or not built yet. Each is listed in the project's pending list with its best figure.

- Device stress. At ff_cold some devices see up to 2.12 V against the specification's 1.98 V limit (stress bench in the clean-clone CI run of ba8ce07, extracted core), and at 1.98 V up to 2.18 V at fs and cold (`make crossings`, see `doc/crossings.md`). In steady oscillation the tank devices stay within 1.98 V, and the buffer and divider, on their regulated logic supplies, within 1.881 V. The excess comes from bank-code changes: a select inverter inside the core overshoots the supply when its bit rises through the bit driver's resistance, and a bank bias line dips below vss. A rework of the bank select that re-drives each bit from a lower supply brought the figure to 1.986 V in two attempts that were not landed, because they made every whole-circuit simulation about 1.8 times as long. Expect the worst stress at 1.98 V while the band code changes.
- Varactor bias headroom. At the slow, cold corners vgb sits 0.086 V below the 1.62 V supply, short of the 0.2 V that the project asks for (cv bench in the clean-clone CI run of ba8ce07, schematic). The replica's current source still keeps 27 mV over its Vdsat. vgb is vmid plus the varactor's C(V) inflection voltage, and no nfet_01v8 varactor gate length lowers that inflection enough to give 0.2 V (three attempts in the failure notes), so this figure is the varactor's own.
- Frequency after a fast power-up. After a 100 ns supply ramp with en raised 200 ns later, the varactor gate bias is still charging when the start window closes at ff_cold. Over vco_cal's first count window code 16 then reads 3.2 MHz above its value 6 us after the ramp and falls about 2 MHz per us, against 0.6 MHz at tt (scratch runs of the power-up deck to 6 us, extracted core). The amplitude and the tail bias are settled by then (powerup bench). The pending list keeps this open.
- Phase noise stretch. The estimate at tt is -115.8 dBc/Hz against the stretch goal of -118 dBc/Hz (pnoise bench in the same CI run). The tail mirror device is the largest single source (see the noise plot).

## Plots

The plots come from `make datasheet-plots` in a clean clone of commit eee8232, which runs the benches below into `build/plots/` and redraws every plot. They were not redrawn after the logic supplies were regulated from vmid and the transient benches moved to the KLU solver, so their figures are those of eee8232 and can differ slightly from the table above.

![Band map at tt](bands_tt.png)

The band map shows each code's frequency at vtune 0.3 and 1.5 V at tt. It spans 2.191 to 2.647 GHz with at least 25.1 MHz of overlap between neighbouring codes. It comes from the bands bench at tt on the extracted core, with a 15 ps step, drawn by `scripts/plot_bands.py`.

![Tuning gain over the corners](tuning_gain.png)

The tuning gain of code 31, the lowest of the codes, is drawn between tunes 0.1 V apart at the model bench's four corners. It stays positive over the whole tune range, from 4.2 MHz/V (ss_hot, 1.4 to 1.5 V) to 57.0 MHz/V (ff_cold, 0.8 to 0.9 V), and peaks near mid-tune, where the band search leaves vtune. Size your loop for the whole spread: at the ends of the range it sees up to about 13 times less gain than the largest. It comes from the model bench's fit runs on the extracted core, each tune read from its own operating point, drawn by `scripts/plot_tuning.py`.

![Varactor C(V) over the corners](cv_corners.png)

The varactor pair's capacitance across the tank at 2.44 GHz, as biased by the replica, is drawn against vtune at the five corners. The curves cross near 0.9 V, where the inflection sits, and keep falling past both ends of the tune range, because the body sits at 0.45 V and the channel only depletes further as vtune rises. It comes from the cv bench at the five corners on the schematic, drawn by `scripts/plot_cv.py`.

![Phase-noise contributions at tt](noise_tt.png)

The largest contributions to the phase noise at 1 MHz, at 2.437 GHz on code 13 at vtune 0.90 V, put the tail mirror device on top, about 2.9 dB below the -115.8 dBc/Hz total. It is an ISF estimate from the pnoise bench at tt on the extracted core, drawn by `scripts/plot_noise.py`.

![Start-up at tt](startup_tt.png)

The start-up shows the differential peak on code 31 at vtune 0.3 V after en rises at 20 ns. It reaches 90% of its final 1.02 V 60 ns after enable. It comes from the startup bench at tt on the extracted core, with a 10 ps step, drawn by `scripts/plot_startup.py`.

![Layout of the core](layout.png)

The drawn core (pair, tail, bank and fixed capacitors) is 230 by 274 um and passes DRC and LVS. Shield tracks at vss run between b3 and b4 and between b4 and the bias lines in each bank row. The picture is drawn from the built GDS by `scripts/plot_layout.py` (`make layout-png`).
