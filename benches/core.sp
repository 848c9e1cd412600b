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

* Start kick
Ikick outp outn PWL(0 0 5n 0 5.05n 1u 5.1n 0)

Xcore vdd 0 vmid outp outn tail_bias b0 b1 b2 b3 b4 vco_core
Xtank outp outn loss inductor

.control
set num_threads=1
save v(outp) v(outn)
tran 5p 150n 0 5p

* Peak after the tank has settled, by 60 ns at every corner
let vdiff = v(outp) - v(outn)
meas tran vpeak max vdiff from=110n to=150n
echo "vdiff_peak_v = $&vpeak"
.endc
.end
