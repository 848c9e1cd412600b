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
