* Tail and varactor bias

.subckt bias vdd vss iref en vmid tail_bias vgb

* Reference diode
* 40 um at 100 uA, one twenty-seventh of the tail, degenerated like it
Xref iref iref ref_source vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xref_rs ref_source vss vss sky130_fd_pr__res_high_po w=1 l=0.85

* Tail bias filter
* 500 kOhm and a 40 pF gate cap put the corner near 8 kHz. The resistor's own
* noise at 1 MHz falls with the capacitance, and it reaches the phase
* through the tail current.
Xrfilt iref filtered vss sky130_fd_pr__res_high_po w=0.35 l=550
Xcfilt vss filtered vss vss sky130_fd_pr__nfet_01v8 w=1000 l=5 nf=100 ad=145 as=147.9 pd=1029 ps=1050

* Enable
Xen_inv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_inv_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The pass gate sits after the filter, so its thermal noise reaches the tail
* gates unfiltered. Wide lvt devices keep it near 30 Ohm, also at ss_cold
* where it passes 0.88 V from a 1.62 V gate.
Xpass_n tail_bias en filtered vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xpass_p tail_bias en_n filtered vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xtail_off tail_bias en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Filter bypass
* The filter resistor is shorted while en is low and for about 150 ns after it
* rises. The 3.3 pF of tail gates would otherwise pull the filtered node down
* by 0.1 V on enable and hold the tail current low for over 10 us.
* 275 kOhm and 1 pF, about 190 ns to the inverter threshold
Xdly_r en en_slow vss sky130_fd_pr__res_high_po w=0.35 l=300
Xdly_c en_slow vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xdly_inv1_n late_n en_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdly_inv1_p late_n en_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdly_inv2_n late late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdly_inv2_p late late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lvt because the switch passes 0.8 V from a 1.62 V gate at ss_cold, where a
* standard nfet barely turns on and the pfet of a transmission gate is off
Xbypass iref late_n filtered vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Varactor gate bias source
* A twentieth of the reference, mirrored up from vdd into the replica
Xvg_sink vg_mirror iref vg_source vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvg_rs vg_source vss vss sky130_fd_pr__res_high_po w=0.35 l=13.2
Xvg_diode vg_mirror vg_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
Xvg_source replica vg_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* Varactor replica
* The varactor's device in its own isolated p-well, diode-connected above
* vmid. Its Vgs tracks the varactor's threshold over corners.
Xreplica replica replica vmid vmid sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Replica filter
* 100 kOhm and 10 pF, corner 160 kHz
Xvg_r replica vgb vss sky130_fd_pr__res_high_po w=0.35 l=110
Xvg_c vss vgb vss vss sky130_fd_pr__nfet_01v8 w=250 l=5 nf=25 ad=36.25 as=39.15 pd=265.8 ps=285.8
.ends
