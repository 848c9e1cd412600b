power: supply power of the whole IP, code 31, vtune 0.9 V
.include $ROOT/ip/vco.spice

* Supplies and references
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Riref vdd iref 1meg
Vmid vmid_source 0 0.9
Rmid vmid_source vmid 1k
Vtune vtune_source 0 0.9
Rtune vtune_source vtune 1k

* Code 31, the largest tail current
Vcode code_source 0 {vdd}
Rb0 code_source b0 1k
Rb1 code_source b1 1k
Rb2 code_source b2 1k
Rb3 code_source b3 1k
Rb4 code_source b4 1k

* Enabled at the operating point
Ven en_source 0 {vdd}
Ren en_source en 100
Ikick outp outn PWL(0 0 1n 0 1.05n 2m 1.25n 2m 1.3n 0)

Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16 vco

* KLU runs these transients about a tenth faster than Sparse
.options klu

.control
set num_threads=1
save i(vdd) v(vdd)
tran 5p 80n 0 5p
meas tran supply avg i(vdd) from=30n to=80n
meas tran supply_voltage avg v(vdd) from=30n to=80n
let total = -supply * supply_voltage * 1000
echo "total_mw = $&total"
.endc
.end
