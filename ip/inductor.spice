* Tank inductor model
* The loss resistor stays an ideal element because the inductor is off-chip
* of the drawn core and the PDK has no inductor model. Its inner node is a
* port so that phase-noise runs can inject its noise where it flows.
.subckt inductor a b loss
L1 a loss 2n
R1 loss b 3.07
.ends
