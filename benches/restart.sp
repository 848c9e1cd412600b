restart: code 31, vtune 0.3 V, en low for 150 ns after settled oscillation
.include $ROOT/ip/vco.spice
.include $ROOT/benches/divider_load.spice

* Supplies and references
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Riref vdd iref 1meg
Vmid vmid_source 0 0.9
Rmid vmid_source vmid 1k
Vtune vtune_source 0 0.3
Rtune vtune_source vtune 1k

* Code 31
Vcode code_source 0 {vdd}
Rb0 code_source b0 1k
Rb1 code_source b1 1k
Rb2 code_source b2 1k
Rb3 code_source b3 1k
Rb4 code_source b4 1k

* Enabled at the operating point, low from 80 to 230 ns
Ven en_source 0 PWL(0 {vdd} 80n {vdd} 80.1n 0 230n 0 230.1n {vdd})
Ren en_source en 100

* Kicks
* A strong one brings the tank near full amplitude within a few tens of
* nanoseconds. The tank has rung down to nothing when en rises again, so a
* second kick of the size of its thermal noise restarts it, as in the
* start-up bench.
Ikick outp outn PWL(0 0 1n 0 1.05n 2m 1.25n 2m 1.3n 0 230n 0 230.05n 1u 230.1n 0)

* The tank, bias and buffer, with the divider's clock load
Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn clk vco_analog
Xload vdd 0 clk divider_load

.options klu

.control
set num_threads=1
save v(outp) v(outn) v(xvco.tail_bias)
* A 20 ps step cap reads t90 0.8 ns later than 10 ps at ss_hot, and the
* amplitude ratio the same to four digits (signoff sim of this deck with each
* cap, extracted core).
tran 20p 430n 0 20p
let vdiff = v(outp) - v(outn)

* Amplitude before en falls
meas tran v_before max vdiff from=60n to=80n
meas tran bias_before avg v(xvco.tail_bias) from=60n to=80n
echo "vdiff_before_v = $&v_before"

* 90% of it after en rises
* t_cross stays negative when the tank never gets there, and the row then
* has no figure.
let threshold = 0.9 * v_before
let t_cross = -1
meas tran t_cross when vdiff=$&threshold rise=1 td=230.05n
if t_cross > 0
  let t90 = (t_cross - 230.05e-9) * 1e9
  echo "restart_t90_ns = $&t90"
end

* Amplitude and tail bias 200 ns after en rises
meas tran v_after max vdiff from=410n to=430n
meas tran bias_after avg v(xvco.tail_bias) from=410n to=430n
let ratio = v_after / v_before
let bias_error = (bias_after - bias_before) * 1000
echo "restart_amplitude_ratio = $&ratio"
echo "restart_tail_bias_error_mv = $&bias_error"

.endc
.end
