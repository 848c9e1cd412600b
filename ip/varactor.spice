* Fine-tune varactor pair

* The gates are AC-coupled to the tank and biased from vgb, which sits one
* replica Vgs above vmid. With vtune at 0.9 V the gate then rests at the C(V)
* inflection, where the swing-averaged capacitance does not move with
* amplitude and tank common-mode flicker is blocked by the coupling caps.
.subckt varactor vdd vss outp outn vtune vgb vbody

* Coupling caps
* About five times the varactor's largest capacitance, 1.6 pF each
Xcc_p outp gate_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xcc_n outn gate_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* Gate bias
* About 20 kOhm: small against the gate's leakage, large against the tank.
* The resistors sit over an n-well tied to vdd, because the gates peak above
* 2 V at ff_cold and would stress the oxide to a grounded substrate.
Xrb_p gate_p vgb vdd sky130_fd_pr__res_high_po w=0.35 l=21
Xrb_n gate_n vgb vdd sky130_fd_pr__res_high_po w=0.35 l=21

* Inversion varactors
* Source and drain on vtune, body on vbody (0.45 V) in an isolated p-well.
* A body on vtune made the device a MOS capacitor whose capacitance grows
* again as the gate falls below vtune, and the frequency fell again above
* about 1.4 V. With the body fixed the channel only depletes further as
* vtune rises. Its junctions see at most 0.15 V forward, at the bottom of
* the tune range. 37 um2 of gate keeps the tuning range near twice the
* largest bank step.
Xvar_p vtune gate_p vtune vbody sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=84.7 ps=84.7
Xvar_n vtune gate_n vtune vbody sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=84.7 ps=84.7

.ends
