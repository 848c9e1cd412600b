Buffer self-bias loop and start-up

* Supply ramp
Vsupply supply 0 dc {vdd} pwl(0 0 100n {vdd})
Rsupply supply vdd 1
Vmid vmid_source 0 0.9
Rmid vmid_source vmid 1k

* Tank common mode and resistance
Vtank tank 0 dc {0.55*vdd} pwl(0 0 100n {0.55*vdd})
Rtankp tank inp 150
Rtankn tank inn 150

* Each block on its own logic supply, as in the IP
Xbuf_supply vdd 0 vmid buffer_supply logic_supply
Xdiv_supply vdd 0 vmid divider_supply logic_supply
Xbuf buffer_supply 0 inp inn outp outn buffer
Xdiv divider_supply 0 outp div16 divider
Cdiv div16 0 7f

* Loop probes
* The Rf loop is closed inside the buffer, so no series break can be reached from here.
* Current is injected at the gate (gp) and at the first inverter output (mp) in turn, and the
* loop gain of this two-node loop is T = (v(mp)/v(gp) with gate injection) * (v(gp)/v(mp) with
* output injection), sign flipped. It is exact while the inverter and Rf are the only paths between the nodes.
Igate 0 xbuf.gp dc 0 ac 0
Iout 0 xbuf.mp dc 0 ac 0

.control
set num_threads=1

* Start-up from the supply ramp
tran 50p 400n uic
meas tran vfinal find v(vdd) at=400n
let level = 0.9 * vfinal
meas tran t90 when v(vdd)=$&level rise=1
meas tran bias find v(xbuf.gp) at=400n
let error = abs(v(xbuf.gp) - bias) / bias
meas tran tsettle when error=0.05 fall=last
let settle = (tsettle - t90) * 1e9
echo "settle_ns = $&settle"

* Inverter gain with gate injection
alter @igate[acmag] = 1
alter @iout[acmag] = 0
ac dec 40 1e5 1e11
let forward = v(xbuf.mp) / v(xbuf.gp)

* Rf return with output injection
alter @igate[acmag] = 0
alter @iout[acmag] = 1
ac dec 40 1e5 1e11
let loop = -1 * ac1.forward * v(xbuf.gp) / v(xbuf.mp)
let loopdb = db(loop)
let loopphase = 180 / pi * cph(loop)
meas ac fcross when loopdb=0 fall=1
meas ac phase find loopphase at=fcross
let phase_margin = 180 + phase

echo "phase_margin_deg = $&phase_margin"
.endc
.end
