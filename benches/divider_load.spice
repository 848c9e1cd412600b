* Clock load of the divider, for benches that read nothing behind the buffer

* The divider's first stage is the only load on the buffer's clock, and these
* two devices are its clocked gates, as the buffer's own dummy on its negative
* side. The bands bench at tt (signoff sim, extracted core) read every code
* within 0.13 MHz of the whole divider, at about six tenths of the CPU time.
.subckt divider_load vdd vss clk
Xlp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 nf=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ X1pc and X1pp, 1 + 0.84 um
Xln vss clk vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ X1nc and X1no, 2 x 1 um
.ends
