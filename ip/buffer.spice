* Self-biased tank buffer

.subckt buffer vdd vss inp inn outp outn

* Positive side
Xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xrp mp gp vss sky130_fd_pr__res_high_po w=0.35 l=100
X1pn mp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X1pp mp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X2pn outp mp vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
X2pp outp mp vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* Negative side
Xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xrn mn gn vss sky130_fd_pr__res_high_po w=0.35 l=100
X1nn mn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X1np mn gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X2nn outn mn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
X2np outn mn vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* Dummy clock load on outn
Xdp vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 nf=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
Xdn vss outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends buffer
