* Logic supply

* A TSPC clock edge kicks the divider's floating nodes about 0.3 V past
* either rail, so the buffer and divider run from this node, regulated to
* nine fifths of vmid (1.62 V). Below about 1.65 V the pass device is fully on
* and the node follows vdd.

* Nothing assists start-up, because the reference side holds the gate low
* through the supply ramp. After a 100 ns ramp to 1.98 V the node passes its
* set point by up to 0.18 V (fs, 85 C) and is back within 30 mV of it 130 ns
* later, since only the feedback ratio discharges the unclocked divider's
* supply.
.subckt logic_supply vdd vss vmid supply

* Pass device
Xpass supply gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ standard threshold, leaks 0.4 uA at fs 85 C with 0.15 V on its gate where lvt leaks 67 uA; drops 11 mV under the clocked divider at ss_cold with its gate near 0.4 V

* Feedback ratio
* Equal widths keep the ratio over the resistor corners. The 29 uA through
* them is also the least load, which keeps the output pole above the
* loop's crossing while the divider is unclocked.
Xtop supply feedback vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 24.8 kOhm
Xbottom feedback vss vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 30.8 kOhm, sets 1.625 V from 0.9 V

* Error amplifier
* The mirror turns the feedback side's current round, so the gate rises with
* the supply. The source resistors lower the pair's transconductance to keep
* the crossing below the output pole at light load.
Xin_feedback load feedback feedback_source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, leaves the tail 0.22 V at ss_cold with its inputs at 0.9 V
Xin_reference gate vmid reference_source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the feedback side
Xdegenerate_feedback feedback_source tail vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10.9 kOhm, 60 mV at 5.5 uA
Xdegenerate_reference reference_source tail vss sky130_fd_pr__res_high_po w=0.35 l=10 $ same as the feedback side
Xtail tail vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20.9 kOhm, 10 to 13 uA over the corners because the tail stays at 0.21 to 0.27 V
Xload load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, the standard device takes 1.3 V at ss_cold and starves the pair
Xload_out gate load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one to one

* Compensation and decoupling
Xmiller gate supply sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, splits the gate and supply poles, at least 59 degrees with the divider unclocked
Xdecouple vss supply vss vss sky130_fd_pr__nfet_01v8 w=400 l=6 nf=8 ad=58 as=72.5 pd=402.32 ps=502.9 $ about 20 pF, holds a 0.5 pC load step to 30 mV and the divider's ripple near 1 mV
.ends logic_supply
