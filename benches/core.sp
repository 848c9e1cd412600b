core: drawn core alone with the tank inductor, code 31
.include $ROOT/ip/inductor.spice

* Supplies
Vdd vdd 0 {vdd}
Vmid vmid_source 0 0.9
Rmid vmid_source vmid 1k

* Tail bias from a mirror diode of the bias block's reference size
Iref vdd tail_bias 100u
Riref vdd tail_bias 1meg
Xref tail_bias tail_bias ref_source 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xref_rs ref_source 0 0 sky130_fd_pr__res_high_po w=1 l=0.85

* Code 31
Vcode code_source 0 {vdd}
Rb0 code_source b0 1k
Rb1 code_source b1 1k
Rb2 code_source b2 1k
Rb3 code_source b3 1k
Rb4 code_source b4 1k

* Strong start kick
* It brings the tank near full amplitude within 20 ns, where a 1 uA kick
* took about 60 ns, so the run can end at 80 ns.
Ikick outp outn PWL(0 0 1n 0 1.05n 2m 1.25n 2m 1.3n 0)

Xcore vdd 0 vmid outp outn tail_bias b0 b1 b2 b3 b4 vco_core
Xtank outp outn loss inductor

* KLU runs these transients about a tenth faster than Sparse
.options klu

.control
set num_threads=1
save v(outp) v(outn)
tran 5p 80n 0 5p

* Peak over the last 10 ns
* The kick's excess has decayed to under 0.1 mV by then: the peak read
* 0.93086 V from 70 to 80 ns against 0.93081 V from 110 to 150 ns after a
* 1 uA kick at ss_hot, and 1.05009 against 1.05003 V at tt.
let vdiff = v(outp) - v(outn)
meas tran vpeak max vdiff from=70n to=80n
echo "vdiff_peak_v = $&vpeak"
.endc
.end
