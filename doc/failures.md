# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Varactor deep n-well diodes stop the transient

The kit's parasitic diodes for the isolated p-well (pw2dn) and the deep n-well (ps2dn) made ngspice stop at the first time step with "timestep too small". Both of their terminals are AC grounds (vtune and vdd, vss and vdd), so they were left out of the schematic. They come back with the extracted layout.

## Tail current low after enable at ss_cold

Thirty nanoseconds after enable the tail carried half its current at ss_cold. The filter bypass was a transmission gate passing 0.79 V from a 1.62 V gate, where the pfet is off and a standard nfet barely conducts, so the filter node stayed 50 mV low and recovered through the 500 kOhm resistor. The bypass is now a single nfet_01v8_lvt of 20 um, and the bias settles within 80 ns at ss_cold.

## Filter bypass ended too early

The bypass delay used a MOS gate capacitor, which holds little charge at low voltage, so the delay was 70 ns at ss_cold instead of about 150 ns. The delay capacitor is now a 1 pF MIM.

## Buffer stalled at ss_cold

With standard-threshold devices at 1.62 V and -40 C the self-biased inverter sat in subthreshold at its trip point, drawing 5 uA, and did not give rail-to-rail edges. The first inverter now uses lvt devices.

## Reset flops stayed unknown in the logic testbench

A bench variable initialised to 0 gives no falling edge, so the asynchronously reset flops stayed X until a clock edge. The testbench now asserts rst_n as an event after time zero, and the ngspice benches hold rst_n low for several reference cycles.

## Bridges passed X on clock edges

An adc_bridge with in_low below in_high passes X on a clock edge, which Verilog counts as two edges. Both thresholds are now set to vdd/2.

## Frequency jump at the b4 boundary

The first bands run at tt stepped 66 MHz between codes 15 and 16, where every other step is about 10 MHz, and the bands left a 40 MHz hole. A single tail segment switched by b4 raised the current by a third at that one code, the amplitude rose by about a quarter, and the amplitude-dependent capacitance of the pair moved the frequency by 2%. Because the tank's parallel resistance falls as its capacitance rises, the tail current that holds the amplitude is linear in the code. The tail now has a segment on every bank bit, 30 uA per unit of bank capacitance.

## Phase noise held up by the tail

The first phase-noise estimate at tt was -105.6 dBc/Hz against a limit of -112. The frequency moves by about -2 GHz per volt of tail_bias, because the pair's capacitance follows the amplitude (a fixed MIM in place of the varactor, and a core without the bank, showed the same shift). Tail flicker and the tail_bias noise therefore reach the phase directly. Each tail device now has a source resistor that drops 66 mV, as the reference's does, and the bias filter capacitor was doubled. This gave -109.8 dBc/Hz.

## Pass gate noise on tail_bias

tail_bias carried 2.4 nV/rtHz at 1 MHz, three times what the RC filter leaves. The enable pass gate sits after the filter capacitor, so its thermal noise reaches the tail gates unfiltered, and its standard-threshold devices were nearly off at 0.88 V. The pass gate now uses wide lvt devices.

## Stress at ff_cold

The first stress run at ff_cold reached 2.29 V, above the 1.98 V limit. The divider's TSPC nodes and the buffer's clock overshoot the rails on fast edges, and with the supply itself at 1.98 V no clocked node can stay within the limit. In the core the tank peaked at 2.0 V. The pfets were narrowed to lower the common mode, the tail was cut by 10%, and the varactor bias resistors were moved over an n-well at vdd. The bank MIMs still see 2.12 V when a unit switches off at the tank's peak.

## Band shifted up at ff_cold

The bands at ff_cold sat 6% above tt, because the low MIM corner acts on the bank, the fixed capacitors and the coupling capacitors. Code 31 reached only 2.418 GHz against the 2.36 GHz limit. The bank unit was widened from 4.3 to 4.9 um and the varactor by a similar share, which brings code 31 below 2.36 GHz at ff_cold.

## Logic outputs stalled the time step

ngspice stopped with "timestep too small" whenever an Icarus output changed. The logic's outputs land on whole picoseconds and, with a whole-picosecond d_cosim delay, fall a rounding error after a 5 ps time point. The d_cosim delay is set off the picosecond grid (97.3 ps).
