* VCO core: pair, tail and switched bank

* Bank unit
* One unit is a 24 fF differential step. Its switch is biased to vss while on
* and to vmid while off through res_high_po, so an off switch never sees a
* junction forward biased or more than vdd across any pair.
.subckt bank_unit outp outn gate bias vss
* 56 fF each side, 5.2 um square. Slow devices with low MIM hold the least
* tank capacitance, and the bottom of the band must still reach 2.36 GHz there.
Xtop_p outp plate_p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
Xtop_n outn plate_n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
* 8 um. A hand estimate of its on-resistance puts the on branch's Q at 20
* to 30 at 2.4 GHz.
Xswitch plate_p gate plate_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 100 kOhm, far above the MIM reactance so an off unit adds little loss
Xbias_p plate_p bias vss sky130_fd_pr__res_high_po w=0.35 l=110
Xbias_n plate_n bias vss sky130_fd_pr__res_high_po w=0.35 l=110
.ends

* Bank bias select
* Drives a bit's bias line to vss when the bit is set and to vmid when it is clear.
.subckt bank_select vdd vss vmid bit bias
Xinv_n bit_n bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_p bit_n bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlow bias bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmid_n bias bit_n vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmid_p bias bit vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt vco_core vdd vss vmid outp outn tail_bias b0 b1 b2 b3 b4

* Cross-coupled pair
* Sized for the ss_cold stack at 1.62 V, with 0.1 V left for the tail. The
* pfets are kept narrower than the nfets so that the tank common mode stays
* low enough for the peak to clear 1.98 V at ff_cold.
Xn_p outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
Xn_n outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
Xp_p outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
Xp_n outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* Tail mirror
* 27 times the 40 um reference in the bias block gives 2.7 mA. The 1 um
* channel and 1080 um2 of gate keep its flicker below the tank's noise, with
* a Vdsat near 0.1 V. The 24 Ohm source resistor drops
* 66 mV, as the reference's does, and divides the tail's flicker and the
* tail_bias noise by about 2.3, because they reach the phase through the
* frequency's sensitivity to tail current.
Xtail tail tail_bias tail_source vss sky130_fd_pr__nfet_01v8 w=1080 l=1 nf=25 ad=313.2 as=313.2 pd=2174.5 ps=2174.5
Xtail_rs tail_source vss vss sky130_fd_pr__res_high_po w=24 l=0.52

* Code-weighted tail segments
* Each bank bit adds tail current in proportion to its capacitance, 27 uA per
* unit, so the current follows the tank's parallel resistance and the amplitude
* stays flat from code 0 (2.7 mA) to code 31 (3.5 mA). Segments are switched at
* the drain, not the gate, so that setting a bit draws no charge from the
* filtered tail_bias node.
Xtail_b0 segment0 tail_bias segment0_source vss sky130_fd_pr__nfet_01v8 w=10.8 l=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
Xtail_b1 segment1 tail_bias segment1_source vss sky130_fd_pr__nfet_01v8 w=21.6 l=1 nf=1 ad=6.264 as=6.264 pd=43.78 ps=43.78
Xtail_b2 segment2 tail_bias segment2_source vss sky130_fd_pr__nfet_01v8 w=43.2 l=1 nf=1 ad=12.528 as=12.528 pd=86.98 ps=86.98
Xtail_b3 segment3 tail_bias segment3_source vss sky130_fd_pr__nfet_01v8 w=86.4 l=1 nf=2 ad=25.056 as=25.056 pd=173.96 ps=173.96
Xtail_b4 segment4 tail_bias segment4_source vss sky130_fd_pr__nfet_01v8 w=172.8 l=1 nf=4 ad=50.112 as=50.112 pd=347.92 ps=347.92
* Segment source resistors, scaled like the main tail's
Xseg_rs0 segment0_source vss vss sky130_fd_pr__res_high_po w=1 l=6.4
Xseg_rs1 segment1_source vss vss sky130_fd_pr__res_high_po w=1 l=2.6
Xseg_rs2 segment2_source vss vss sky130_fd_pr__res_high_po w=2 l=2.6
Xseg_rs3 segment3_source vss vss sky130_fd_pr__res_high_po w=4 l=2.6
Xseg_rs4 segment4_source vss vss sky130_fd_pr__res_high_po w=8 l=2.6
* About 10 mV drop at each segment's current
Xseg_switch0 tail b0 segment0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xseg_switch1 tail b1 segment1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xseg_switch2 tail b2 segment2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xseg_switch3 tail b3 segment3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xseg_switch4 tail b4 segment4 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=2 ad=13.92 as=13.92 pd=97.16 ps=97.16

* Dump switches
* An off segment's current is steered to vdd through a device whose gate sits
* on the bank bias line, vmid while the bit is clear and vss while it is set.
* The segment drain then rests near the tail node's voltage, so setting the bit
* moves neither the drain nor the gate charge that kicks tail_bias.
Xdump0 vdd bias0 segment0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdump1 vdd bias1 segment1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdump2 vdd bias2 segment2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdump3 vdd bias3 segment3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xdump4 vdd bias4 segment4 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=2 ad=13.92 as=13.92 pd=97.16 ps=97.16

* Fixed tank capacitance
* Sets code 0 at vtune 1.5 V near 2.62 GHz with the drawn core's wiring,
* about 0.23 pF across the tank, included. Two MIMs face opposite ways so
* that each side carries one bottom plate.
Xfixed_p outp outn sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
Xfixed_n outn outp sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4

* Bank bias lines
Xsel0 vdd vss vmid b0 bias0 bank_select
Xsel1 vdd vss vmid b1 bias1 bank_select
Xsel2 vdd vss vmid b2 bias2 bank_select
Xsel3 vdd vss vmid b3 bias3 bank_select
Xsel4 vdd vss vmid b4 bias4 bank_select

* Bank, one instance per unit so that each draws its own mismatch
Xb0u0 outp outn b0 bias0 vss bank_unit
Xb1u0 outp outn b1 bias1 vss bank_unit
Xb1u1 outp outn b1 bias1 vss bank_unit
Xb2u0 outp outn b2 bias2 vss bank_unit
Xb2u1 outp outn b2 bias2 vss bank_unit
Xb2u2 outp outn b2 bias2 vss bank_unit
Xb2u3 outp outn b2 bias2 vss bank_unit
Xb3u0 outp outn b3 bias3 vss bank_unit
Xb3u1 outp outn b3 bias3 vss bank_unit
Xb3u2 outp outn b3 bias3 vss bank_unit
Xb3u3 outp outn b3 bias3 vss bank_unit
Xb3u4 outp outn b3 bias3 vss bank_unit
Xb3u5 outp outn b3 bias3 vss bank_unit
Xb3u6 outp outn b3 bias3 vss bank_unit
Xb3u7 outp outn b3 bias3 vss bank_unit
Xb4u0 outp outn b4 bias4 vss bank_unit
Xb4u1 outp outn b4 bias4 vss bank_unit
Xb4u2 outp outn b4 bias4 vss bank_unit
Xb4u3 outp outn b4 bias4 vss bank_unit
Xb4u4 outp outn b4 bias4 vss bank_unit
Xb4u5 outp outn b4 bias4 vss bank_unit
Xb4u6 outp outn b4 bias4 vss bank_unit
Xb4u7 outp outn b4 bias4 vss bank_unit
Xb4u8 outp outn b4 bias4 vss bank_unit
Xb4u9 outp outn b4 bias4 vss bank_unit
Xb4u10 outp outn b4 bias4 vss bank_unit
Xb4u11 outp outn b4 bias4 vss bank_unit
Xb4u12 outp outn b4 bias4 vss bank_unit
Xb4u13 outp outn b4 bias4 vss bank_unit
Xb4u14 outp outn b4 bias4 vss bank_unit
Xb4u15 outp outn b4 bias4 vss bank_unit

.ends
