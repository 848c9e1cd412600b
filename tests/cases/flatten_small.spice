* Two-level divider for the flattener

.subckt leaf a b
R1 a mid 1k
R2 mid b 1k
C1 mid b 1p $ across the lower half
.ends

.subckt pair top bottom vss
X1 top inner leaf
X2 inner bottom leaf
Rload bottom vss
+ 2k
Xpdk top bottom vss sky130_fd_pr__res_high_po w = 0.35 l=21
.ends pair
