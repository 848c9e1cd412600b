* a pair with couplings above and below 0.1 fF, and two to ground
.subckt cell a b c vss
X0 a b sky130_fd_pr__cap_mim_m3_1 l=5.2 w=5.2
Cw0 a b 2e-15
Cw1 a c 5e-17
Cw2 b c 0.04f
Cw3 a vss 1e-15
Cw4 vss c 3e-16
.ends cell
