* Logic supply

* A TSPC clock edge kicks the divider's floating nodes about 0.3 V past
* either rail, so the buffer and divider run from this node, regulated to
* nine fifths of vmid (1.62 V). Below about 1.65 V the pass device is fully on
* and the node follows vdd.
.subckt logic_supply vdd vss vmid supply

* Pass device
Xpass supply gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ standard threshold, leaks 0.4 uA at fs 85 C with 0.15 V on its gate where lvt leaks 67 uA; drops 25 mV at 480 uA at ss_cold

* Feedback ratio
* Nine equal units, so that the ratio holds over the resistor corners. The
* 28 uA through them is also the least load, which keeps the output pole
* above the loop's crossing when nothing else is connected.
Xtop1 supply top1 vss sky130_fd_pr__res_high_po w=0.35 l=6 $ 6.4 kOhm unit
Xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=6 $ same unit
Xtop3 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=6 $ same unit
Xtop4 top3 feedback vss sky130_fd_pr__res_high_po w=0.35 l=6 $ same unit
Xbottom1 feedback bottom1 vss sky130_fd_pr__res_high_po w=0.35 l=6 $ same unit
Xbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.35 l=6 $ same unit
Xbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.35 l=6 $ same unit
Xbottom4 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=0.35 l=6 $ same unit
Xbottom5 bottom4 vss vss sky130_fd_pr__res_high_po w=0.35 l=6 $ same unit

* Bias
Xbias_r vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm, 5 uA at tt, 3 uA at ss_cold
Xbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching to the tail units
Xtail1 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, 20 uA at tt
Xtail2 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
Xtail3 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
Xtail4 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit

* Error amplifier input pair
* The source resistors trade the pair's transconductance for current, so
* that the output slews fast enough for the supply ramp while the crossing
* stays below the output pole at light load.
Xin_feedback push feedback feedback_source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, leaves the tail 0.2 V at ss_cold with inputs at 0.9 V
Xin_reference pull vmid reference_source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the feedback side
Xdegenerate_feedback feedback_source tail vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kOhm, 0.1 V at 10 uA
Xdegenerate_reference reference_source tail vss sky130_fd_pr__res_high_po w=0.35 l=10 $ same as the feedback side

* Output mirrors
* The feedback side pushes the gate up and the reference side pulls it down,
* so the gate swings from vss, where the pass device is fully on, to within
* a Vdsat of vdd.
Xpush push push vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, the standard device takes 1.3 V at ss_cold and starves the pair
Xpush_out gate push vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one to one
Xpull pull pull vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the push side
Xpull_copy mirror pull vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one to one
Xmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance
Xpull_out gate mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one to one

* Start-up assist
* Pulls the gate down while the feedback side carries less than a quarter of
* the tail, that is while the supply is more than about 0.1 V low. Without it
* the Miller capacitor limits the supply's rise to a few mV/ns, and the node
* reaches only 1.55 V 300 ns after a 100 ns ramp at ss_cold.
Xdetect_push1 detect push vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three copies of the push current against one of the pull current
Xdetect_push2 detect push vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
Xdetect_push3 detect push vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
Xdetect_pull detect mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the mirror
Xassist_p assist detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
Xassist_n assist detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xassist gate assist vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, 10 to 35 uA, so that after a 100 ns ramp to 1.98 V the supply passes its set point by about 0.2 V, not by the full 0.36 V

* Compensation and decoupling
Xmiller gate supply sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, splits the gate and supply poles, at least 51 degrees with only the feedback load
Xdecouple vss supply vss vss sky130_fd_pr__nfet_01v8 w=400 l=6 nf=8 ad=58 as=72.5 pd=402.32 ps=502.9 $ about 20 pF, holds a 0.5 pC load step to 30 mV and the divider's ripple near 1 mV
.ends logic_supply
