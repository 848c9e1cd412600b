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

* Supply loop probes
* Each logic supply regulates through its pass gate and its supply node, a
* two-node loop read the same way once the error amplifier's inner nodes are
* folded into the path from supply to gate. The Miller capacitor joins the two
* nodes directly, so the reading also counts its passive coupling. A break at
* the amplifier's feedback input read 2 to 3 degrees more margin and a lower
* crossing, so the two-node figure is the cautious one. With slow devices at
* 1.62 V the pass device is in dropout and the loop gain stays low.
Ibuf_gate 0 xbuf_supply.gate dc 0 ac 0
Ibuf_supply 0 buffer_supply dc 0 ac 0
Idiv_gate 0 xdiv_supply.gate dc 0 ac 0
Idiv_supply 0 divider_supply dc 0 ac 0

.control
set num_threads=1

* Start-up from the supply ramp
* Timed from the buffer's own supply, which settles near 1.62 V
tran 50p 400n uic
meas tran buffer_supply_v find v(buffer_supply) at=400n
meas tran divider_supply_v find v(divider_supply) at=400n
let level = 0.9 * buffer_supply_v
meas tran t90 when v(buffer_supply)=$&level rise=1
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

* Buffer supply loop, gate injection then supply injection
alter @iout[acmag] = 0
alter @ibuf_gate[acmag] = 1
ac dec 40 1e3 1e11
let forward = v(buffer_supply) / v(xbuf_supply.gate)
alter @ibuf_gate[acmag] = 0
alter @ibuf_supply[acmag] = 1
ac dec 40 1e3 1e11
alter @ibuf_supply[acmag] = 0
let loop = -1 * ac3.forward * v(xbuf_supply.gate) / v(buffer_supply)
let loopdb = db(loop)
let loopphase = 180 / pi * cph(loop)
let buf_dc_gain = loopdb[0]
let buf_peak_gain = vecmax(loopdb)
echo "buf_supply_dc_gain_db = $&buf_dc_gain"
echo "buf_supply_peak_gain_db = $&buf_peak_gain"
let buf_margin = 180
if buf_peak_gain >= 0
  meas ac fcross when loopdb=0 fall=1
  meas ac phase find loopphase at=fcross
  let buf_margin = 180 + phase
  echo "buf_supply_crossing_hz = $&fcross"
else
  echo "buf: the loop gain stays below unity, so there is no crossing and the margin is given as 180"
end
echo "buf_supply_margin_deg = $&buf_margin"

* Divider supply loop, gate injection then supply injection
alter @iout[acmag] = 0
alter @idiv_gate[acmag] = 1
ac dec 40 1e3 1e11
let forward = v(divider_supply) / v(xdiv_supply.gate)
alter @idiv_gate[acmag] = 0
alter @idiv_supply[acmag] = 1
ac dec 40 1e3 1e11
alter @idiv_supply[acmag] = 0
let loop = -1 * ac5.forward * v(xdiv_supply.gate) / v(divider_supply)
let loopdb = db(loop)
let loopphase = 180 / pi * cph(loop)
let div_dc_gain = loopdb[0]
let div_peak_gain = vecmax(loopdb)
echo "div_supply_dc_gain_db = $&div_dc_gain"
echo "div_supply_peak_gain_db = $&div_peak_gain"
let div_margin = 180
if div_peak_gain >= 0
  meas ac fcross when loopdb=0 fall=1
  meas ac phase find loopphase at=fcross
  let div_margin = 180 + phase
  echo "div_supply_crossing_hz = $&fcross"
else
  echo "div: the loop gain stays below unity, so there is no crossing and the margin is given as 180"
end
echo "div_supply_margin_deg = $&div_margin"

* Worse of the two supply loops
let supply_margin = div_margin
if ac4.buf_margin < div_margin
  let supply_margin = ac4.buf_margin
end
echo "supply_phase_margin_deg = $&supply_margin"
.endc
.end
