* Lossy LC tank tuned by a filtered control node
* The tank capacitance is ctank*(1 + tune*v(ctl)), and the control node is fed
* from vset through two RC sections held in the subcircuit control.
.param ltank=2n ctank=2.2p rseries=3.0151 tune=0.1
.param gneg=6.6332m gcubic=17.689m
.param rfar=100k cfar=10p rnear=100k cnear=1p
C1 t 0 C='ctank*(1+tune*v(ctl))'
L1 t loss {ltank}
R1 loss 0 {rseries}
B1 t 0 i = -gneg*v(t) + gcubic*v(t)*v(t)*v(t)
Ikick 0 t pwl(0 0 0.1n 0 0.15n 10m 0.2n 0)
Vset set 0 0

.subckt control set ctl
Rfar set mid {rfar}
Cfar mid 0 {cfar}
Rnear mid ctl {rnear}
Cnear ctl 0 {cnear}
.ends
