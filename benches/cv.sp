cv: varactor capacitance against vtune as biased by the bias block

* Supplies and references
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Riref vdd iref 1meg
Ven en_source 0 {vdd}
Ren en_source en 100
Vmid vmid_source 0 0.9
Rmid vmid_source vmid 1k
Vtune vtune_source 0 0.9
Rtune vtune_source vtune 1k

* Tank probe, 1 V differential at 2.44 GHz
* The sources sit on the tank nodes because they are the measurement. Their
* DC level is the tank common mode while running, which Cc blocks.
Vprobe_p outp 0 dc {0.65*vdd} ac 0.5
Vprobe_n outn 0 dc {0.65*vdd} ac 0.5 180

Xbias vdd 0 iref en vmid tail_bias vgb vbody bias
Xvaractor vdd 0 outp outn vtune vgb vbody varactor

* Tail gates (1425 um2 of gate, about 12 pF) and wire load
Ctail tail_bias 0 12p
Cvgb vgb 0 10f
Cvbody vbody 0 10f

* Copy of the replica's current source, for its current and Vdsat
Vcopy_gate copy_gate 0 0
Vcopy_drain copy_drain 0 0
Xcopy copy_drain copy_gate vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=2 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5

.control
set num_threads=1

* Replica current and headroom at the operating point
op
let vgb_op = v(vgb)
let room = v(vdd) - v(vgb)
set room_value = $&room
let vmid_current = (v(vmid) - v(vmid_source)) / 1k * 1e6
let gate_bias = v(xbias.vg_mirror)
let drain_bias = v(xbias.replica)
let vbody_op = v(vbody)
echo "vgb_v = $&vgb_op"
echo "vbody_v = $&vbody_op"
echo "vgb_headroom_v = $room_value"
echo "vmid_current_ua = $&vmid_current"
alter vcopy_gate dc = $&gate_bias
alter vcopy_drain dc = $&drain_bias
op
let replica_current = abs(@m.xcopy.msky130_fd_pr__pfet_01v8[id]) * 1e6
let vdsat = abs(@m.xcopy.msky130_fd_pr__pfet_01v8[vdsat])
let headroom = $room_value - vdsat
echo "replica_current_ua = $&replica_current"
echo "replica_vdsat_v = $&vdsat"
echo "replica_headroom_v = $&headroom"

* C(V) from -0.3 to 2.1 V in 10 mV steps
* The range reaches past both tune ends by the gate swing, so that the same
* sweep shows the C(V) over the swing at 0.3 V and at 1.5 V.
setplot const
let points = 241
let tune = vector(points) * 0.01 - 0.3
let capacitance = vector(points)
let coupling = vector(points)
let k = 0
while k < points
  let value = tune[k]
  alter vtune dc = $&value
  ac lin 1 2.44g 2.44g
  let capacitance[k] = imag(-i(vprobe_p)) / (2 * pi * 2.44e9) * 1e15
  let coupling[k] = abs(v(xvaractor.gate_p)) / 0.5
  let k = k + 1
end

* Slope by central differences
let slope = vector(points)
let k = 1
while k < points - 1
  let slope[k] = (capacitance[k + 1] - capacitance[k - 1]) / 0.02
  let k = k + 1
end
let slope[0] = slope[1]
let slope[points - 1] = slope[points - 2]

* Steepest point within the tune range, refined by a parabola
let first = 60
let last = 180
let best = first
let k = first
while k <= last
  if abs(slope[k]) > abs(slope[best])
    let best = k
  end
  let k = k + 1
end
let before = abs(slope[best - 1])
let peak = abs(slope[best])
let after = abs(slope[best + 1])
let offset = 0.5 * (before - after) / (before - 2 * peak + after)
let inflection = tune[best] + offset * 0.01
let inflection_error = abs(inflection - 0.9) * 1000
echo "inflection_v = $&inflection"
echo "inflection_error_mv = $&inflection_error"
echo "slope_peak_ff_per_v = $&peak"

* Capacitance at the tune ends and mid-tune
let c_low = capacitance[60]
let c_mid = capacitance[120]
let c_high = capacitance[180]
echo "c_0v3_ff = $&c_low"
echo "c_0v9_ff = $&c_mid"
echo "c_1v5_ff = $&c_high"

* Monotonic over the swing at both tune ends
* A 1.25 V differential peak puts 0.625 V on each tank side, scaled by the
* coupling to the gate. The C(V) must keep falling with vtune over the tune
* range widened by that swing on each side. The fold is how far C climbs
* back above the least value met so far, zero for a monotonic curve.
let swing = 0.625 * vecmax(coupling)
let lowest = 0.3 - swing
let highest = 1.5 + swing
let fold = 0
let least = 1e9
let k = 0
while k < points
  if tune[k] >= lowest
    if tune[k] <= highest
      if capacitance[k] < least
        let least = capacitance[k]
      end
      let climb = capacitance[k] - least
      if climb > fold
        let fold = climb
      end
    end
  end
  let k = k + 1
end
echo "gate_swing_v = $&swing"
echo "cv_fold_ff = $&fold"

* Print the curve for the datasheet plot
let k = 0
while k < points
  let tune_value = tune[k]
  let cap_value = capacitance[k]
  echo "cv curve vtune $&tune_value c_ff $&cap_value"
  let k = k + 1
end
.endc
.end
