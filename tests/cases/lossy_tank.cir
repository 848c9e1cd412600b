* Lossy LC tank with a noiseless negative resistance
* Values set Q = 10 at 2.4 GHz and a steady amplitude of 0.5 V.
.param ltank=2n ctank=2.2p rseries=3.0151 vstart=0.5
.param gneg=6.6332m gcubic=17.689m
C1 t 0 {ctank} ic={vstart}
L1 t loss {ltank}
R1 loss 0 {rseries}
B1 t 0 i = -gneg*v(t) + gcubic*v(t)*v(t)*v(t)
