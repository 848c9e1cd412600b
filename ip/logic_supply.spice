* Logic supply

* A TSPC clock edge kicks the divider's floating nodes about 0.29 V past
* either rail, so at 1.98 V the buffer and divider run from this node, held
* at 1.5 to 1.65 V over the corners. Below that the pass device is fully on
* and the node follows vdd.
.subckt logic_supply vdd vss vmid supply
Xpass supply gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ lvt, drops 25 mV at ss_cold with its gate at vss
Xsense gate vmid supply supply sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sets 1.62 V at ff_cold and 1.52 V at ss_hot, where the divider still works at 1.45 V
Xpull gate vss vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kOhm, holds the pass gate at vss until the sense device conducts
Xdecouple vss supply vss vss sky130_fd_pr__nfet_01v8 w=400 l=6 nf=8 ad=58 as=72.5 pd=402.32 ps=502.9 $ about 20 pF, the loop's dominant pole, ripple near 1 mV
.ends logic_supply
