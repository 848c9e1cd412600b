settle: frequency after enable against the settled frequency, code 15, vtune 0.9 V
.include $ROOT/ip/vco.spice

* Tighter Newton tolerance
* At the default reltol the varactor gates pump about 50 nA of false DC
* current into vgb, which moves the frequency by about 1 MHz over a
* microsecond. At 1e-4 it is a tenth of that.
.option reltol=1e-4

* Supplies and references
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Riref vdd iref 1meg
Vmid vmid_source 0 0.9
Rmid vmid_source vmid 1k
Vtune vtune_source 0 0.9
Rtune vtune_source vtune 1k

* Code 15
Vlow low_source 0 {vdd}
Vhigh high_source 0 0
Rb0 low_source b0 1k
Rb1 low_source b1 1k
Rb2 low_source b2 1k
Rb3 low_source b3 1k
Rb4 high_source b4 1k

* Enable at 20 ns and start kick
Ven en_source 0 PWL(0 0 20n 0 20.1n {vdd})
Ren en_source en 100
Ikick outp outn PWL(0 0 20n 0 20.05n 1u 20.1n 0)

Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16 vco

* KLU runs these transients about a tenth faster than Sparse
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(xvco.xanalog.vgb) v(xvco.xanalog.tail_bias)
tran 5p 1.6u 0 5p
let vdiff = v(outp) - v(outn)

* Settled frequency over 500 cycles from 1.35 us
meas tran settled_first when vdiff=0 rise=1 from=1.35u
meas tran settled_last when vdiff=0 rise=501 from=1.35u
let settled = 500 / (settled_last - settled_first) / 1e9
echo "f_settled_ghz = $&settled"

* Frequency over 20 cycles at times after enable
* The error counts from 480 ns after enable on.
let worst = 0
foreach delay 20 80 180 280 380 480 680 980 1180
  let start = ($delay + 20) * 1e-9
  meas tran point_first when vdiff=0 rise=1 from=$&start
  meas tran point_last when vdiff=0 rise=21 from=$&start
  let point = 20 / (point_last - point_first) / 1e9
  let error = abs(point - settled) * 1000
  echo "f_{$delay}ns_ghz = $&point"
  if $delay >= 480
    if error > worst
      let worst = error
    end
  end
end
echo "settle_error_mhz = $&worst"

* Count window of 8 reference cycles from 250 ns after enable
meas tran window_first when vdiff=0 rise=1 from=270n
meas tran window_last when vdiff=0 rise=561 from=270n
let window = 560 / (window_last - window_first) / 1e9
let window_error = abs(window - settled) * 1000
echo "f_window_ghz = $&window"
echo "window_error_mhz = $&window_error"

* Bias nodes over 20 ns against their settled values
meas tran vgb_settled avg v(xvco.xanalog.vgb) from=1.35u to=1.6u
meas tran tail_settled avg v(xvco.xanalog.tail_bias) from=1.35u to=1.6u
foreach delay 180 480 980
  let start = ($delay + 20) * 1e-9
  let stop = ($delay + 40) * 1e-9
  meas tran vgb_point avg v(xvco.xanalog.vgb) from=$&start to=$&stop
  meas tran tail_point avg v(xvco.xanalog.tail_bias) from=$&start to=$&stop
  let vgb_error = (vgb_point - vgb_settled) * 1000
  let tail_error = (tail_point - tail_settled) * 1000
  echo "vgb_error_{$delay}ns_mv = $&vgb_error"
  echo "tail_bias_error_{$delay}ns_mv = $&tail_error"
end
.endc
.end
