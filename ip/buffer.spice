* Self-biased tank buffer

.subckt buffer vdd vss inp inn outp outn

* Positive side, clocks the divider
Xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, four times the gate, passes about 75% of the tank swing
Xrp mp gp vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, loop pole near 65 MHz, about 2 fF parasitic
X1pn mp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, conducts at the trip point at ss -40 C
X1pp mp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt minimum length, twice the nfet for mobility
X2pn outp mp vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ sharp edges into the TSPC clock input at ss
X2pp outp mp vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ twice the nfet for equal edges

* Negative side, loaded by the dummy
Xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ equal to the positive side for a balanced tank
Xrn mn gn vss sky130_fd_pr__res_high_po w=0.35 l=100 $ equal to the positive side
X1nn mn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the positive side
X1np mn gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the positive side
X2nn outn mn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ equal to the positive side
X2np outn mn vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ equal to the positive side

* Dummy clock load on outn
Xdp vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 nf=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ the divider's clocked pfets, 1 + 0.84 um
Xdn vss outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the divider's clocked nfets, 2 x 1 um

.ends buffer
