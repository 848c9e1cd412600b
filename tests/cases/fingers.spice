* three-finger pair half, a flipped finger and a lone switch
.subckt cell a b g t vss
X0 a g t vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.35
X1 t g a vss sky130_fd_pr__nfet_01v8_lvt ad=1.6 pd=11.0 as=1.2 ps=9.0 w=10 l=0.35
X2 a g t vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X3 b g t vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X4 a g t vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X5 a b sky130_fd_pr__cap_mim_m3_1 l=5.2 w=5.2
C0 a b 1.5e-15
.ends cell
