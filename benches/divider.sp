Buffer and divider ratio

.param fvco=2.9e9
.param swing=0.4

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vmid vmid_source 0 0.9
Rmid vmid_source vmid 1k

* Tank sides at the smallest swing, half the 0.8 V differential peak
Vtankp tankp 0 sin({0.55*vdd} {swing} {fvco} 0 0 0)
Vtankn tankn 0 sin({0.55*vdd} {swing} {fvco} 0 0 180)
Rtankp tankp inp 150
Rtankn tankn inn 150

* Each block on its own logic supply, as in the IP
Xbuf_supply vdd 0 vmid buffer_supply logic_supply
Xdiv_supply vdd 0 vmid divider_supply logic_supply
Xbuf buffer_supply 0 inp inn outp outn buffer
Xdiv divider_supply 0 outp div16 divider
Cdiv div16 0 7f

* KLU runs these transients about a tenth faster than Sparse
.options klu

.control
set num_threads=1
* Run 19 output periods
let fvco = @vtankp[sin][2]
let tstop = 19 * 16 / fvco
tran 2p $&tstop 0 4p

* Average 16 output periods after the first
meas tran tfirst when v(div16)=0.8 rise=2
meas tran tlast when v(div16)=0.8 rise=18
let div_ratio = (tlast - tfirst) * fvco / 16
let divider_ok = abs(div_ratio - 16) lt 0.01
echo "div_ratio = $&div_ratio"
echo "divider_ok = $&divider_ok"
.endc
.end
