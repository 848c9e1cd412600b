b4step: tail bias and frequency after the search sets b4
.include $ROOT/ip/vco.spice
.include $ROOT/benches/divider_load.spice

* Supplies and references
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Riref vdd iref 1meg
Vmid vmid_source 0 0.9
Rmid vmid_source vmid 1k
Vtune vtune_source 0 0.9
Rtune vtune_source vtune 1k

* Code 0, then code 16 at 30 ns, as the first step of the search
Vb4 b4_source 0 PWL(0 0 30n 0 30.1n {vdd})
Rb4 b4_source b4 1k
Rb0 0 b0 1k
Rb1 0 b1 1k
Rb2 0 b2 1k
Rb3 0 b3 1k

* Enabled at the operating point
Ven en_source 0 {vdd}
Ren en_source en 100
Ikick outp outn PWL(0 0 1n 0 1.05n 2m 1.25n 2m 1.3n 0)

* The tank, bias and buffer, with the divider's clock load
Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn clk vco_analog
Xload vdd 0 clk divider_load

* KLU runs these transients about a tenth faster than Sparse
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(xvco.tail_bias) v(vdd)

* Step at 30 ns, the first count window, and the tail bias 4 us after
* The window opens four reference cycles (125 ns) after the code change and
* lasts eight (250 ns). One run reads it all with a 25 ps step cap, which
* lowers the window's frequency and the settled one alike. The 4 us change
* of tail_bias follows the Newton tolerance more than the cap: at the
* default reltol it ranged from -0.85 to +4.47 mV over caps of 5 to 25 ps at
* ss_cold_lowcap and from +0.80 to +5.70 mV at ss_hot, where reltol=1e-4
* held every cap within 1 mV (-0.96 to +0.02 mV and +0.92 to +0.94 mV), at
* 2.5 to 3 times the CPU time. Against those runs this deck's figure errs by
* at most +2.1 mV (ss_cold_lowcap) and 0.03 mV at tt, under a third of the
* row's margin (plain runs of this deck, extracted core). Each run's results
* are kept as strings, because the next run starts a new plot.
tran 25p 4.05u 0 25p
let vdiff = v(outp) - v(outn)
meas tran bias_before avg v(xvco.tail_bias) from=10n to=28n
meas tran bias_125 avg v(xvco.tail_bias) from=150n to=160n
meas tran bias_4us avg v(xvco.tail_bias) from=4.02u to=4.05u
meas tran window_first when vdiff=0 rise=1 from=155n
meas tran window_last when vdiff=0 rise=501 from=155n
let f_window = 500 / (window_last - window_first)
let step_125 = abs(bias_125 - bias_before) * 1000
let step_4us = abs(bias_4us - bias_before) * 1000
let supply = v(vdd)[0]
set f_window_value = "$&f_window"
set step_125_value = "$&step_125"
set step_4us_value = "$&step_4us"
set supply_value = "$&supply"

* Code 16 from the operating point, with the same step cap
alter @vb4[pwl] = [ 0 $supply_value 1e-6 $supply_value ]
tran 25p 80n 0 25p
let vdiff = v(outp) - v(outn)
meas tran settled_first when vdiff=0 rise=1 from=40n
meas tran settled_last when vdiff=0 rise=61 from=40n
let f_settled = 60 / (settled_last - settled_first)
let window_error = ($f_window_value - f_settled) / 1e6
compose steps values $step_125_value $step_4us_value
let step_worst = vecmax(steps)
echo "step_125ns_mv = $step_125_value"
echo "step_4us_mv = $step_4us_value"
echo "b4_tail_bias_step_mv = $&step_worst"
echo "window_error_mhz = $&window_error"
.endc
.end
