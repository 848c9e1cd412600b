* Tail and varactor bias

.subckt bias vdd vss iref en vmid tail_bias vgb vbody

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
* dis turns the tail off and ties the filter node to the reference. It rises
* only once en, late and en_late are all low, so that the pass gates and the
* start switch have opened first, and en_late, which closes the start switch,
* rises only once dis has fallen again.
Xen_inv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_inv_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdis_n1 dis en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdis_n2 dis late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdis_n3 dis en_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdis_p1 dis_p1 en_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdis_p2 dis_p2 late dis_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xdis_p3 dis en dis_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xen_late_n1 en_late en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_late_n2 en_late dis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_late_p1 en_late_p dis vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen_late_p2 en_late en_n en_late_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtail_off tail_bias dis vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Filter bypass while disabled
* Keeps the filter node on the reference while en is low, so that it has
* settled by enable even shortly after power-up. lvt because the switch passes
* 0.85 V from a 1.62 V gate at ss_cold.
Xbypass iref dis filtered vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Start window
* late rises 0.55 to 1.1 us after en over the corners, when 820 kOhm into a
* 1.3 pF MIM reaches the inverter threshold. The MIM has no plate on vdd, so
* a fast supply ramp does not lift the timer, and en_n empties it within a
* few nanoseconds of en falling, so that every rise of en opens a whole
* window.
Xdly_r en en_slow vss sky130_fd_pr__res_high_po w=0.35 l=900
Xdly_c en_slow vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xdly_clear en_slow en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdly_inv1_n late_n en_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdly_inv1_p late_n en_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdly_inv2_n late late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdly_inv2_p late late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Tail gates from the reference during the start window
* The tail gates sit at vss while disabled. Switched straight onto the filter
* node they would take 60 mV off it, which the filter resistor restores only
* over tens of microseconds while the frequency drifts about 1 MHz per mV.
* The reference charges them alone in about 50 ns instead.
Xstart_en start en_late iref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xstart_late tail_bias late_n start vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Filter joined to the reference for the rest of the window
* From 0.12 to 0.25 us after en until late, the filter node sits on the
* reference with the tail gates. A power-up shortly before en leaves the
* filter node short of the reference, and the join settles it there before
* late hands the tail gates over to it. A settled filter node does not move.
Xjoin_r en en_mid vss sky130_fd_pr__res_high_po w=0.35 l=495
Xjoin_c en_mid vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xjoin_clear en_mid en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xjoin_inv1_n mid_n en_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xjoin_inv1_p mid_n en_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xjoin_inv2_n mid mid_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xjoin_inv2_p mid mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xjoin_mid join mid iref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xjoin_late filtered late_n join vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Filter to tail gates after the start window
* The pass gate sits after the filter, so its thermal noise reaches the tail
* gates unfiltered. Wide lvt devices keep it near 30 Ohm, also at ss_cold
* where it passes 0.88 V from a 1.62 V gate.
Xpass_n tail_bias late filtered vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xpass_p tail_bias late_n filtered vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Varactor gate bias source
* Three tenths of the reference, mirrored up from vdd into the replica. vgb
* sits within 0.1 V of a 1.62 V supply at ss_cold, so the pfets are wide for
* a Vdsat near 60 mV.
Xvg_sink vg_mirror iref vg_source vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xvg_rs vg_source vss vss sky130_fd_pr__res_high_po w=1.05 l=6.6
Xvg_diode vg_mirror vg_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=2 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5
Xvg_source replica vg_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=2 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5

* Varactor body
* Half of vmid, 0.45 V, for the varactors and their replica. At the bottom of
* the tune range their junctions then see 0.15 V forward, about 1 nA a
* varactor at 85 C, and a lower body would lift vgb into the replica's
* current source at ss_cold. The divider draws 1 uA from vmid. The MIM holds
* the node against the varactors' second-harmonic current and filters the
* divider's noise.
Xbody_top vmid vbody vss sky130_fd_pr__res_high_po w=0.35 l=495
Xbody_bottom vbody vss vss sky130_fd_pr__res_high_po w=0.35 l=495
Xbody_cap vbody vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Varactor replica
* The varactor's device in an isolated p-well on vbody, diode-connected
* above vmid, so that its Vgs carries the varactor's body effect at
* mid-tune. At 14 nA per um its Vgs equals the gate-to-channel voltage of
* the C(V) inflection, so the inflection follows the threshold over
* corners. The width is for current, so that the replica alone recharges
* vgb within a few hundred nanoseconds of enable.
Xreplica replica replica vmid vbody sky130_fd_pr__nfet_01v8 w=2000 l=0.5 nf=400 ad=290 as=291.45 pd=2116 ps=2126.58

* Replica return
* Draws the replica's current back out of vmid, so that the external
* reference carries only a few microamps.
Xvmid_sink vmid iref vmid_source vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xvmid_rs vmid_source vss vss sky130_fd_pr__res_high_po w=1.05 l=6.6

* Replica filter
* 100 kOhm and 10 pF, corner 160 kHz
Xvg_r replica vgb vss sky130_fd_pr__res_high_po w=0.35 l=110
Xvg_c vss vgb vss vss sky130_fd_pr__nfet_01v8 w=250 l=5 nf=25 ad=36.25 as=39.15 pd=265.8 ps=285.8

* Replica filter bypass
* The filter resistor is shorted while en is low and until late rises. The
* tank common mode falls from vdd to about 0.65 vdd at enable, and the
* coupling caps draw about 2 pC out of vgb, which the replica returns in a
* few hundred nanoseconds and the 100 kOhm only over several microseconds.
* pfet because vgb is within 0.2 V of the supply at ss_cold
Xvg_bypass replica late vgb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
