* Tank inductor model
* The tank inductor sits outside the drawn core, and its form (an on-chip
* spiral such as the kit's sky130_fd_pr__ind_03_90, or a package part) is
* chosen with the synthesizer. Every bench therefore uses the lumped 2 nH
* with the 3.07 Ohm that gives Q = 10 at 2.44 GHz. Its inner node is a port
* so that phase-noise runs can inject the loss resistor's noise where it flows.
.subckt inductor a b loss
L1 a loss 2n
R1 loss b 3.07
.ends
