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

## Device stress at ff_cold, by cause

The stress row stays at attempt 3 of 3, and its limit and scope stay as they are. The stress bench now splits its figure by cause (signoff sim stress at ff_cold, 1.98 V, -40 C, extracted core, one run; ff_cold is the row's only corner and the other corners were not run):

| Figure | Worst pair | Device | When |
|---|---|---|---|
| max_tank_steady_v, tank-connected devices in steady oscillation | 1.973 V | source to body of a pair nfet (outp against vss) | code 0 at vtune 1.5 V |
| max_code_change_v, any device in the 10 ns after a bank-code change | 2.432 V | drain to body of bit 0's vmid pfet in its bank select (bias0 against vdd) | code 31 at 0.3 V to code 0 at 1.5 V |
| max_buffer_divider_v, buffer and divider | 2.286 V | drain to gate of the divider's third-stage clocked pfet | code 31 at vtune 1.5 V |

Causes:
- Steady oscillation: the tank's peak, its common mode (1.39 V, 0.70 of vdd) plus its single-ended amplitude (0.58 V), reaches 1.973 V against vss at code 0, where the tank resistance and the amplitude are highest (same run, outp between 150 and 170 ns). It meets 1.98 V by 7 mV.
- Bank-code change: when the bits fall, each bit's bias line is let go by its 1 um pull-down and taken to vmid by two 1 um devices, and on the drawn core bias0 runs beside the b4 line for about 88 fF. The falling b-lines pull it to -0.45 V before the vmid devices restore it. On the schematic, without that coupling, the same changes gave 2.12 V, from the bank plates: a unit whose switch opens while its plates are still near vss swings with the tank around vss until the 100 kOhm bias resistors lift it to vmid, about 6 ns later.
- Buffer and divider: the TSPC stages' dynamic nodes float by design, and the buffer's clock edges at ff_cold kick them past the rails through the clocked devices' gate-drain capacitance. With the supply itself at 1.98 V any overshoot of a node past either rail puts more than 1.98 V across some pair.

Fixes tried: narrower pfets for a lower common mode, 10% less tail and the varactor bias resistors over an n-well at vdd (attempt 2) took the analog blocks from 2.29 to 2.12 V on the schematic; their cost in phase noise, power and area was not measured apart from the rest of that step. Divider variants with static stages gave no better than 2.16 V (scratch runs).

The review of the first landing suggested, for the analog part, moving an off unit's bias to vmid before its switch opens (break-before-make) and putting the common mode back near 0.65 of vdd. Weighed by hand against the run above: with the plates at vmid before the switch opens, an off unit's plates swing about vmid (0.9 V) by at most the tank's single-ended amplitude, 0.58 V, so they stay within 0.32 to 1.48 V, and the bank would no longer add to the steady 1.973 V. The cost, by hand, is a delay of a few ns in each bit's select (two inverters and a small capacitor, about 10 um2 a bit) and the same few ns added to each code change, inside the search's 125 ns wait. A common mode back at 0.65 of vdd (1.29 V at ff_cold) would lower the steady peak by about 0.1 V, to near 1.87 V, at the cost of tail headroom at ss_cold, where the tail margin is 0.098 V (clean-clone CI run). The layout's coupling of bias0 to b4 needs its own mend: a grounded shield between the lines or a stiffer pull to vmid, both small in area and free in phase noise and power.

Could a fourth attempt meet 1.98 V? For the analog blocks, plausibly: the steady figure already meets it, and the two code-change causes above have fixes that cost little; no run here shows it. For the buffer and divider at a 1.98 V supply, every rail-to-rail clock edge must overshoot by less than a few millivolts, which at ff_cold needs edges slow enough to eat into the divider's 2.9 GHz margin (row divider_margin); that has not been shown possible, and the fourth attempt is not designed in this step.

## Tuning gain reversed at the top of the tune range

With the varactor's body on vtune, the frequency of code 16 rose by 15.2 MHz/V between 0.3 and 0.4 V and by 49.0 MHz/V at 0.7 to 0.8 V, but by 4.8 MHz/V at 1.3 to 1.4 V and fell by 6.0 MHz/V at 1.4 to 1.5 V at tt (one pass for each tune from the operating point, 20 cycles read from 30 ns, extracted core, scratch runs). A PLL that drives vtune above about 1.4 V would see its loop gain change sign and run to the rail. With source, drain and body tied, the device is a MOS capacitor, and its capacitance grows again as the gate falls below vtune. The cv bench put the least capacitance at vtune 1.22 to 1.29 V at every corner, with a climb of 57 to 61 fF beyond it over the gate's swing.

The body is now held at half of vmid, 0.45 V, by a divider from vmid with a MIM to vss, and the replica sits in a p-well on the same node. The candidates were weighed in scratch runs of the same passes, with an ideal source on the varactors' and the replica's body:

| Body | Least gain, code 16 | Least gain, code 31 | Cost |
|---|---|---|---|
| vtune (landed) | -6.0 MHz/V at tt | | reverses above 1.4 V |
| vtune minus 0.2 V | -4.0 MHz/V at ff_cold | | still reverses, and a follower's noise on the body |
| vtune minus 0.3 V | -1.8 MHz/V at ff_cold | | still reverses |
| 0.3 V fixed | 6.6 MHz/V at ss_cold | 4.6 MHz/V at ss_hot | vgb 1.561 V at ss_cold, 17 mV short of the replica source's Vdsat |
| 0.6 V fixed | 4.1 MHz/V at ff_cold | | 0.3 V forward on the junctions at vtune 0.3 V, 42 nA a varactor at 85 C |
| 0.45 V fixed, chosen | | 4.1 MHz/V at ss_hot | 0.15 V forward at vtune 0.3 V, about 1 nA a varactor at 85 C |

A body that follows vtune does not mend the curve, because the capacitance that grows as the gate falls below vtune is mostly the gate's overlap of source and drain, which the body does not move. The cv bench's climb shrank only from 57 to 30 fF with the body 0.2 V below vtune. With the body fixed, the channel only depletes further as vtune rises, and the curve stays monotonic past 2 V.

A fixed body puts its body effect into the replica, whose Vgs sets vgb. With the body at 0.3 V, vgb would sit 59 mV below a 1.62 V supply at ss_cold, under the replica source's Vdsat. At 0.45 V, with the replica widened from 1500 to 2000 um (14 nA per um) and its pfet mirror from 240 to 480 um for a Vdsat near 60 mV, the replica's source stays saturated at ss_cold. vdd minus vgb falls there from 0.164 to 0.086 V, further below the project's 0.2 V (row replica_supply_headroom, still pending).

## Varactor bias headroom, attempt 3

vgb sits one C(V) inflection voltage above vmid, so vdd minus vgb at ss_cold is set by the varactor's device and not by the bias circuit. The third attempt looked for the nfet_01v8 geometry whose inflection is lowest at ss, -40 C, with the replica kept on the same gate length and finger width and its current density set to match the inflection. In scratch runs over the kit's bins (body at 0.45 V, channel at 0.9 V) the inflection falls steadily with gate length and hardly moves with finger width above 2 um. Short gates raise it through the halo implant, and fingers under 1 um raise it by 10 to 100 mV.

| Gate length | Finger width | Inflection at ss_cold | vdd minus vgb at ss_cold | Source |
|---|---|---|---|---|
| 0.15 um | 5 um | 0.715 V | | scratch |
| 0.25 um | 5 um | 0.700 V | | scratch |
| 0.35 um | 5 um | 0.661 V | 0.070 V, replica at 24.5 uA | signoff sim cv |
| 0.5 um (attempt 2) | 5 um | 0.642 V | 0.086 V | signoff sim cv |
| 0.75 um | 5.1 um | 0.623 V | 0.104 V | signoff sim cv |
| 1 um | 4.75 um | 0.612 V | 0.114 V | signoff sim cv |
| 2 um | 4.75 um | 0.584 V | 0.137 V | signoff sim cv |
| 4 um | 5 um | 0.571 V | 0.149 V by hand | scratch |
| 20 um | 5 um | 0.558 V | 0.162 V by hand | scratch |

No length reaches 0.2 V. The inflection levels off near 0.56 V, and the replica's density falls with the length (0.3 nA per um at 20 um, or 90 mm of replica width for 27 uA). Spending the 60 mV inflection tolerance does not close the gap either, because the replica's Vgs falls faster with temperature than the inflection does and ss_hot reaches the tolerance first: at best 0.17 V at 4 to 8 um.

Long gates also cost Q. The channel's resistance grows with the square of the length. The kit's nfet_01v8 is quasi-static (acnqsmod = 0), so the signoff benches do not see it. With the AC NQS model turned on in a scratch copy, the Q at mid-tune, tt, fell from 4.5 at 0.5 um to 2.1 at 0.75 um and 1.4 at 1 um, and the capacitance at 2 um no longer followed the gate at 2.44 GHz. The varactor is about a thirtieth of the tank capacitance, so by hand 0.75 um adds about 9% to the tank loss at mid-tune.

The best candidate, 51 um by 0.75 um in 10 fingers a side with a replica of 3700 um by 0.75 um at 7.5 nA per um, read 0.104 V at ss_cold and held every other row it bears on (signoff sim cv, model, bands and pnoise on the schematic bias block and varactor, with the cv, model and bands rows met at their corners and -115.7 dBc/Hz at tt). It was not kept. An 18 mV gain on a row that stays unmet does not pay for a tank loss that the sign-off cannot see, so the varactor stays at 0.5 um and the row at 0.086 V. Because the inflection must sit at vtune 0.9 V, vgb is 0.9 V plus the inflection voltage whatever circuit makes it. Meeting the row needs a varactor device other than nfet_01v8, a body nearer the channel (which brings back the junction leakage of the 0.6 V body above), or a limit set for the slow, cold corners.

## Device stress at ff_cold, attempts 4 to 6

The stress row was worked again from 2.43 V (signoff sim stress at ff_cold, extracted core, each attempt on top of the one before):

| Attempt | Change | Worst pair | Code change | Buffer and divider | Steady tank |
|---|---|---|---|---|---|
| 3 (landed) | | 2.430 V | 2.430 V | 2.286 V | 1.973 V |
| 4 | vss shield tracks between b4 and bias0 in each bank row, vdd between them in the DC bus | 2.286 V | 2.286 V | 2.286 V | 1.973 V |
| 5 | the buffer and divider each on a logic supply held near 1.62 V | 2.247 V | 2.247 V | 1.948 V | 1.973 V |
| 6 | a second shield between b3 and b4, and b4 beside vss in the bus | 2.129 V | 2.129 V | 1.948 V | 1.973 V |

The shields cut the coupling of bias0 to b4 from 88 fF to under 10 fF, and bias0's dip from -0.45 to -0.13 V. The logic supply is a pass pfet_01v8_lvt whose gate a sense pfet referenced to vmid lifts once the node passes about 1.5 to 1.65 V, by corner, with 20 pF of MOS decoupling. It holds 1.58 V at tt and 1.65 V at ff_cold, and with slow, cold devices at 1.62 V the pass device is fully on and the node follows vdd (buffer bench in the clean-clone CI run of eee8232, schematic). The divider still divides 2.9 GHz exactly at every corner (row divider_margin). In scratch runs at ss_cold it divided at 1.55 V and failed at 1.50 V, so the supply sits about 45 mV above that edge. Both supply loops keep at least 76 degrees of phase margin where they regulate (row supply_stability). div16 now swings to the logic supply, which sits 0.2 V below vdd at tt and still drives a sky130_fd_sc_hd inverter on vdd.

With the varactor body at 0.45 V as well, the clean-clone CI run of eee8232 read 2.125 V, with 1.975 V in steady oscillation and 1.947 V in the buffer and divider. What stays above 1.98 V is in the bank select. When a bit rises, the select inverter's bit_n node jumps to 2.13 V, because a 0.1 ns edge through the 1 kOhm bit driver reaches an inverter of 0.42 and 0.84 um with almost no load. bias1 still dips to -0.13 V in the change from code 31 to code 0, from neighbouring bias tracks. With no code change at all, the b4 switches see 2.005 V from gate to plates at code 31, because the plates swing 25 mV below vss, and the bit pins ripple up to 1.99 V through their drivers. At a 1.98 V supply any node driven to one rail through a finite impedance and coupled to a switching neighbour crosses that rail, and any device with a terminal on the other rail is then over the limit. Meeting the row would need each bit re-driven inside the core next to its switches, the select logic on a supply below vdd with slower edges, the on-state plates biased a little above vss, and break-before-make. That is a rework of the select row and the bank tracks that was not done here, so the row stays pending with 2.13 V.

## Device stress at ff_cold, attempts 7 and 8

Both attempts were drawn, passed DRC and LVS, and were run on the extracted core with `signoff sim stress` at ff_cold, but neither landed, because the reworked core made every whole-IP run about 1.8 times slower. The startup bench at tt took 179 s against 100 s for the landed core, in two runs started together on the same host. A schematic run of the same bench took 113 s against 68 s, so the cost comes from the circuit and not from its extraction. Across the whole-IP benches that is several tens of CPU-minutes in CI, which no saving here pays for.

Attempt 7 re-drove each bank bit inside the core. Each bit's select ran from a third logic supply below vdd (select_supply) and had 16 devices: an input inverter, a set inverter, a delay node that falls through a current limiter (an nfet with its gate on vmid) into a MOS capacitor, an inverter and a driver for the switch gates, an inverter between vmid and vss for the bias line, and a second small one for the dump switches' gates, whose low level is the segment's own drain. When a bit cleared, its bias line rose at once and the switch gates fell 5.4 to 6.5 ns later (scratch runs of the select alone at tt, ss and ff, cold and hot), so the plates were near 0.5 V when the switches opened. This removed every bank cause of the landed 2.125 V. The extracted run read 2.003 V, and the worst pairs were the bit pins themselves: b4, held high while b0 to b3 rose, was kicked 23 mV above vdd through 1.2 fF to b3 and about 0.6 fF to other lines along its 230 um channel line.

Attempt 8 kept attempt 7 and gave each bit pin a short line over its own select group, with its port label there and vss beside it. The extracted run read 1.986 V, with 1.975 V in steady oscillation and 1.947 V in the buffer and divider. Everything left above 1.98 V sits within 7 mV of it, on nodes driven to a rail while a device with a terminal on the other rail looks at them:

| Pair | Figure | Cause |
|---|---|---|
| pass_n gate to body in the bias block (late against vss) | 1.986 V | the tail_bias ripple reaches late through the 40 um pass device, and late is held at vdd by a 0.84 um inverter |
| pass_p gate to body (late_n against vdd) | 1.984 V | the same, on late_n |
| an input inverter's nfet, drain to gate (bit_n against b4) | 1.984 V | bit_n dips below vss while b4 is held at vdd |
| bit pins against vss | 1.981 V | a rising neighbour kicks a pin that sits at vdd |
| en_n, en_late in the bias block | 1.980 V | the same at a fraction of a millivolt |

At a 1.98 V supply any device with its gate on a pin at vdd, or with one terminal on a rail and another on a node that ripples past the opposite rail, is over the limit by the ripple. Meeting the row needs, beyond attempt 8, the bias block's enable logic on a supply below vdd with its pfets' wells on that supply, and each bit and enable pin taken in through a res_high_po divider whose upper resistor sits over an n-well on that supply, so that no device has its gate on a pin. All of it must fit the CI budget, which today means a select of far fewer devices. The circuit of attempts 7 and 8 is described here and was not landed, so the core stays as in attempt 6.

## Logic supply set point over process

The logic supplies' set point followed the sense pfet's threshold. At fs, 1.98 V, 85 C the divider's supply sat at 1.805 V and the buffer's at 1.735 V, against 1.65 V at ff_cold, and the divider's TSPC nodes then reached 2.12 V. The supply is now a pass pfet under an error amplifier that compares a res_high_po ratio of the supply with vmid, so the set point is 1.625 V whatever the thresholds. Design failures met on the way, each in the buffer bench at the corners named:

- The lvt pass device leaked 10 uA with its gate at vdd and 67 uA with 0.15 V on it at fs, 1.98 V, 85 C, so the unloaded divider supply drifted to 1.71 to 1.80 V. The pass device is now a standard-threshold pfet_01v8, which leaks 0.4 uA there.
- A standard pfet mirror load needed 1.3 V at ss_cold and put the input pair in triode. The mirror is lvt.
- With 10 uA through the feedback ratio the output pole of the unclocked divider's supply fell below the crossing, at about 30 degrees of margin. The ratio now carries 29 uA and the pair has source resistors, and the worst margin is 59 degrees.
- The first amplifier that met the window had 22 transistors and a start-up assist, and it made the startup bench's transient about 17% slower for each instance (nine rounds of side-by-side runs of its first 100 ns at tt). Every whole-IP bench carries two instances. The amplifier was cut to a five-transistor stage with a resistor tail, six transistors with the pass device, which ran level with the old four-device block in the same rounds. Without the assist a 100 ns ramp to 1.98 V overshoots the set point by up to 0.18 V at fs, 85 C, for about 130 ns.

## Band shifted up at ff_cold

The bands at ff_cold sat 6% above tt, because the low MIM corner acts on the bank, the fixed capacitors and the coupling capacitors. Code 31 reached only 2.418 GHz against the 2.36 GHz limit. The bank unit was widened from 4.3 to 4.9 um and the varactor by a similar share, which brings code 31 below 2.36 GHz at ff_cold.

## Logic outputs stalled the time step

ngspice stopped with "timestep too small" whenever an Icarus output changed. The logic's outputs land on whole picoseconds and, with a whole-picosecond d_cosim delay, fall a rounding error after a 5 ps time point. The d_cosim delay is set off the picosecond grid (97.3 ps).

## Band bottom missed with slow devices and low MIM

The bands bench at ss, -40 C, 1.62 V with low res and cap gave 2.382 GHz on code 31 at vtune 0.3 V, above the 2.36 GHz limit. Slow devices hold the least pair capacitance and the low MIM corner shrinks the bank, the fixed capacitors and the coupling capacitors together, so this crossing holds the least tank capacitance of all. The bank unit was enlarged from 4.9 to 5.2 um, and the bottom of the band there is now 2.299 GHz on the drawn core.

## Tail bias kicked by the b4 segment

Setting b4 moved tail_bias by 13.0 mV at ss_cold. An off segment's drain sat at vss, because its current had nowhere to go, and it jumped to the tail node when its switch closed, so the segment's channel and gate-drain charge came out of the filtered tail_bias node. Each segment now has a dump switch to vdd whose gate sits on the bit's bank bias line (vmid while the bit is clear, vss while it is set), so an off segment keeps conducting and its drain rests near the tail node's voltage. The step is now 0.35 mV 125 ns after the code change at ss_cold and under 1 mV at tt.

## Extracted tank wiring moved the band down

The first extraction of the drawn core put about 400 fF of wiring on each tank side, 124 fF of it from outp to outn, and code 31 at tt fell from 2.263 to 2.158 GHz. The pair's straps account for about 145 fF of it. The fixed tank MIMs were reduced from 14.5 to 12.4 um, which gives back about 0.23 pF across the tank, so the drawn band sits where the schematic band sat before.

## Extracted core doubled the cost of every bench

Magic extracts each finger as a device, so the core came out with 192 MOS against 76 in the schematic, and the whole-IP startup bench at tt took 217 s against 101 s. The extracted netlist is now passed through scripts/merge_fingers.py, which joins the parallel fingers of each device into one with its nf, and the same bench takes 120 s. signoff holds the merged netlist to the schematic and to Magic's capacitance.

## Magic rejected the tail source resistor

Magic reads a res_high_po length as its drawn body plus 0.16 um, so the 0.5 um tail source resistor was drawn with a 0.34 um body, under the 0.35 um poly rule. The resistor is now 0.52 um long, which changes its resistance by under 2%.

## Co-simulation hung without its image

When d_cosim could not open the band search's image, ngspice only warned and ran on without the logic, and in some runs its threads then waited forever. The first bench failed on an unrelated measure or never returned. The runner now checks, before it starts ngspice, that every d_cosim image exists under the lower-cased path that ngspice will read, and stops with that path. The whole-IP benches copy the image into their run folder and name it by a relative path, so a clone under a folder with capitals works.

## Short code slots in the bands bench

A bands pass with 12 ns per code, 6 ns of it settling, read up to 4 MHz off the 20 ns pass at the codes where several bits change (code 16 at tt). The bank plates reach their bias through 100 kOhm, and the amplitude moves with each tail segment. The bench keeps 20 ns per code.

## The operating-point start left the tail bias off its settled value

The settle_error row read 12.4 MHz at ss_cold_lowcap against a reference run that started from the enabled operating point with a strong kick. That start is not settled for the slow bias nodes. At the operating point the tank does not oscillate and the tail sits in triode; at the onset of oscillation the tail's gate-drain charge moves, and the 25 us tail filter holds the shift. In a scratch run at ss_cold_lowcap (code 16, vtune 0.9 V, extracted core, the divider's clock load in place of the divider, 10 ps step) tail_bias rose 7.8 mV and vgb 13 mV above their operating-point values within 25 ns, with a 1 uA kick as with a 2 mA one, and the frequency read 2.4857 GHz. After a power-up, where the start window holds the tail gates on the reference through the onset, tail_bias stays within 0.5 mV of the reference and the frequency reads 2.4961 GHz after the start window closes. The search's own first window after a power-up was never 12 MHz off; the reference was 10 MHz low. The first bench now takes the settled value from a power-up run read after the start window (1.3 us), and prints, as op_start_offset_mhz, how far the operating-point start reads from it at each corner. The benches of the tank (bands, b4step, tail, stress, power, pnoise) still start from the operating point. Their frequencies read 1.7 to 11.1 MHz low against the settled power-up (op_start_offset_mhz in the clean-clone CI run), which the band rows' margins of 50 MHz hold, and their tail gates sit up to 7.8 mV above the settled value, so the tail margin, stress and power figures are read at that slightly higher tail current.

## Codes after a step of many bank units read high

The bands bench stepped the codes in binary order with 20 ns per code, so code 16 followed a step of every bit. At ss_hot code 16 then read 9.0 MHz high at vtune 0.3 V, which showed 28.0 MHz of overlap below it and 9.6 MHz above it, and the least overlap of the band was that 9.6 MHz (clean-clone CI run of commit 9cba182, extracted core). After a step of many units the bank plates and the tail segments settle for tens of nanoseconds. The model bench found the same while its check run was in binary order, when the model missed the codes above 16 by up to 0.35% at ss_hot. Both benches now step the codes in Gray order, one bit at a time, and give a step of b3 or b4 a 40 ns slot. At ss_hot the bands bench then read every overlap between 13.1 and 23.6 MHz, with the least at the bottom of the band (signoff sim bands at ss_hot, extracted core), for about 9% more simulated time.

## Edge counter over its period at the slow corner

The flow's slow corner timed the div_clk edge counter 0.08 ns over its 5.5 ns period once the start synchronizers were merged into one module (signoff sim flow). The platform maps adders to a ripple chain of ha and fa cells, and the counter's carry ran through nine of them into its saturation test. The flow now leaves adders to ABC by clearing ADDER_MAP_FILE, and the slow corner then read 0.546 ns of setup slack and 0.491 ns of hold slack (signoff sim flow).

## Flow bench refused its own run folder

The flow bench refused any work folder inside the project, to keep the flow's output out of the sources. signoff run puts each run folder under build/, so in the first clean-clone CI run the three flow rows gave no value. The bench now refuses only folders among the sources or inside the flow's installation, and runs under build/ (signoff sim flow into build/signoff, the same figures as before).

## settle_error compared two different runs

The settle_error row took the first count window from a search run after a power-up, with the divider, the logic and its band buffers, and the settled value from a separate power-up run with the divider's clock load, tied code bits and a fixed 10 ps step, where the divider held the search run's step near 9.5 ps. It read 1.50 MHz at ff_cold (CI run of d76df75). Both windows are now read in the one power-up run, which holds code 0 until the moment the search sets code 16 (b4 crossed mid-supply 471.0 ns after enable in a search run at tt), and the row reads 0.02 MHz at ff_cold and at most 0.41 MHz, at ss_cold (CI run of b06b4f2). Which of the differences between the two runs made the 1.50 MHz was not run apart.

## The README's first command stopped in a fresh clone

`make` ran the top bench through `signoff sim` before anything had built the extracted core, because only `make check` depended on the extraction, so in a fresh clone it stopped at once. The calibrate target now depends on the extraction as well as the logic images and the scripted decks, and `tests/test_make.py` dry-runs every make command that the README and the datasheet give in a clean copy and fails when a build file that its runs read is built by no earlier command.

## A larger step cap slowed the search runs

The search decks (divider and logic in d_cosim) ran 300 ns in 78 s with a 15 ps step cap against 60 s with 10 ps, because the cap was no longer what held the step near the divider's edges and 12402 steps were rejected against 3579 (plain runs of the decision deck at tt, extracted core). The search runs keep the 10 ps cap. Their cost was cut by making both first decisions in one run instead.

## The b4step bench's 4 us reading followed the Newton tolerance

Against a 10 ps step cap the b4step bench read 5.70 mV at ss_hot 4 us after the b4 step, where its 20 ps run read 0.80 mV, and at ss_cold_lowcap the change of tail_bias 4 us after the step ranged from -0.85 to +4.47 mV over caps of 5, 10, 20 and 25 ps. With reltol=1e-4 every cap read within 1 mV (-0.96 to +0.02 mV at ss_cold_lowcap, +0.92 to +0.94 mV at ss_hot), at 2.5 to 3 times the CPU time (plain runs of the deck, extracted core), so the likely cause is the error that the default Newton tolerance (reltol 1e-3) leaves at each time step, integrated by the 25 us filter on tail_bias over some 160,000 steps. The bench keeps the default tolerance with a 25 ps cap, whose figure errs by at most +2.1 mV against the tighter runs, under a third of the row's margin (3.0 mV). Whether the other long runs (the first bench's power-up run, top) carry such a drift was not run.

## The VCO stayed off after a short en low or a fast power-up

The bias block's start window was timed by 820 kOhm into a pfet gate capacitor with its other plate on vdd, and nothing emptied it when en fell. After en had been low for 150 ns following settled oscillation, late was still high, so the pass gates joined the 40 pF filter node to the tail gates while the tail-off switch pulled both to vss, and the bypass pulled the reference down with them. When en rose the start path stayed shut, and the tail recharged through the 500 kOhm filter resistor, a time constant near 24 us. The restart bench read 5.0e-10 (ss_cold) and 7.9e-10 (ss_hot) of the amplitude before en fell, 200 ns after en rose, with tail_bias 0.80 and 0.73 V low. A fast supply ramp lifted the timer with vdd through the capacitor, so late was already high when en rose 200 ns after a 100 ns ramp: the powerup bench read 2.2e-10 (tt) and 2.5e-10 (ff_cold) of the steady amplitude as vco_cal's first count window opened, with tail_bias 605 and 585 mV below the reference (`signoff sim` of both benches on the landed bias block, extracted core).

A trial recorded with the report of the fault, and not rerun here, only emptied the timer through an nfet on en_n. It restarted after a short low pulse, but after a fast ramp the filter node was still about 30 mV short of the reference when en rose, and when late handed the tail gates over to it about 1 us later, tail_bias fell 25 mV. The filter node then recovered only through its 500 kOhm.

The fix, in the bias block:

- Both timers now charge MIM capacitors to vss, so the supply ramp does not lift them, and en_n empties each through its own nfet within a few nanoseconds of en falling.
- The tail-off switch and the filter bypass are driven by dis, a NOR of en, late and en_late, so they close only after the pass gates and the start switch have opened, and the start switch's gate en_late is a NOR of en_n and dis, so it closes only after they have opened again.
- A second timer, about 0.2 us after en, joins the filter node to the reference and the tail gates through two series switches until late. A filter node left short by a fast power-up settles there before late hands the tail gates over, and a settled one does not move.

With the fix the restart bench read t90 of 62.0 ns (ss_cold) and 70.7 ns (ss_hot), and the powerup bench an amplitude ratio of 0.995 (tt) and 0.996 (ff_cold), 0.05 and 0.39 MHz of frequency change after the window and tail_bias 0.24 and 0.47 mV from the reference (`signoff sim` of both benches, extracted core). A first sizing of the timers (2 pF and 0.74 pF) closed the window 1.17 us after en at tt, later than the 1 us that the benches assume. The capacitors are now 1.3 and 0.53 pF, and the window closes 0.55 to 1.11 us after en over the five corners, against 0.65 to 1.11 us before (the bias block alone, scratch runs at each corner).

## Varactor bias still charging at the first count window after a fast power-up

With en raised 200 ns after a 100 ns supply ramp, the varactor gate bias vgb has not reached its settled value when the start window closes at ff_cold, 0.55 us after en, and it then settles through the 100 kOhm replica filter. At vco_cal's first count window code 16 read 2.4651 GHz at ff_cold, 3.2 MHz above its 2.4619 GHz 6 us after the ramp, and was still falling about 2 MHz per us, against 0.6 MHz at tt (scratch runs of the power-up deck to 6 us, 20 ps step, extracted core). The ramp also lifts the varactor body about 0.3 V through the wells' junctions, which its 250 kOhm divider returns in about 1 us.

- Attempt 1 switched a 40 kOhm divider in parallel with the body divider while late was low. The body stayed within 45 mV of 0.45 V, but the frequency at the window moved by under 0.5 MHz, so the body is not the cause.
- Attempt 2 doubled the replica's current source until the filter node joins the reference. vgb charged more slowly, because the mirror's gate node, already about 16 pF of pfet gate charged by the 28 uA sink after the ramp, gained another 8 pF, and the mirror took longer to start.

Neither was kept. The powerup bench's settle_error row compares the window with the 300 periods after it, and the pending list keeps the frequency against its settled value open with this figure. The cause is the time that the replica mirror and its 28 uA take to charge vgb after the supplies rise.
