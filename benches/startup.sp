startup: code 31, vtune 0.3 V, tail enabled after settled bias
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

* Enable at 20 ns
Ven en_source 0 PWL(0 0 20n 0 20.1n {vdd})
Ren en_source en 100

* Start kick
* About 50 uV across the tank, the size of its thermal noise, because
* ngspice has no noise in a transient.
Ikick outp outn PWL(0 0 20n 0 20.05n 1u 20.1n 0)

* The tank, bias and buffer, with the divider's clock load
Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn clk vco_analog
Xload vdd 0 clk divider_load

* KLU runs these transients about a tenth faster than Sparse
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(xvco.tail_bias)
* A 10 ps step cap reads the peak 0.3 mV higher and t90 1 ns sooner than
* 5 ps at ss_hot, for half the CPU time (scratch runs of this deck).
tran 10p 400n 0 10p
let vdiff = v(outp) - v(outn)

* Final amplitude and 90% crossing
meas tran vfinal max vdiff from=360n to=400n
let threshold = 0.9 * vfinal
meas tran t_cross when vdiff=$&threshold rise=1
let t90 = (t_cross - 20.05e-9) * 1e9
echo "vdiff_peak_v = $&vfinal"
echo "t90_ns = $&t90"

* Tail bias at 200 ns against its settled value
meas tran bias_200 find v(xvco.tail_bias) at=220n
meas tran bias_end avg v(xvco.tail_bias) from=360n to=400n
let bias_error = abs(bias_200 - bias_end) * 1000
echo "tail_bias_error_mv = $&bias_error"

* Save the differential voltage for the datasheet plot
write startup.raw vdiff
.endc
.end
