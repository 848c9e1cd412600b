tail: tail saturation margin over the cycle, codes 0, 15, 16 and 31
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

* Codes 0, 15, 16, 31 for 30 ns each from 20 ns
Vb0 b0_source 0 PWL(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0 110n 0 110.1n {vdd})
Vb1 b1_source 0 PWL(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0 110n 0 110.1n {vdd})
Vb2 b2_source 0 PWL(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0 110n 0 110.1n {vdd})
Vb3 b3_source 0 PWL(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0 110n 0 110.1n {vdd})
Vb4 b4_source 0 PWL(0 0 80n 0 80.1n {vdd})
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k
Rb3 b3_source b3 1k
Rb4 b4_source b4 1k

* Enabled at the operating point
Ven en_source 0 {vdd}
Ren en_source en 100
Ikick outp outn PWL(0 0 1n 0 1.05n 2m 1.25n 2m 1.3n 0)

* The tank, bias and buffer, with the divider's clock load
Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn clk vco_analog
Xload vdd 0 clk divider_load

* Tail replica
* Same device as the tail, at the tail's measured Vgs, for its Vdsat
Vreplica_gate replica_gate 0 0.75
Vreplica_drain replica_drain 0 0.5
Xreplica replica_drain replica_gate 0 0 sky130_fd_pr__nfet_01v8 w=1080 l=1 nf=25 ad=313.2 as=313.2 pd=2174.5 ps=2174.5

* KLU runs these transients about a tenth faster than Sparse
.options klu

.control
set num_threads=1
save v(xvco.xcore.tail) v(xvco.xcore.tail_source) v(xvco.xcore.segment4) v(xvco.xcore.segment4_source) v(xvco.tail_bias)
tran 5p 140n 0 5p

* Lowest tail and b4 segment Vds on each code
let tail_vds = v(xvco.xcore.tail) - v(xvco.xcore.tail_source)
let segment_vds = v(xvco.xcore.segment4) - v(xvco.xcore.segment4_source)
meas tran tail_0 min tail_vds from=30n to=50n
meas tran tail_15 min tail_vds from=60n to=80n
meas tran tail_16 min tail_vds from=90n to=110n
meas tran tail_31 min tail_vds from=120n to=140n
meas tran segment_16 min segment_vds from=90n to=110n
meas tran segment_31 min segment_vds from=120n to=140n
meas tran gate avg v(xvco.tail_bias) from=30n to=140n
meas tran source avg v(xvco.xcore.tail_source) from=30n to=140n
let bias = gate - source
compose lows values $&tail_0 $&tail_15 $&tail_16 $&tail_31 $&segment_16 $&segment_31
let lowest = vecmin(lows)
let bias_value = bias
echo "tail_min_v = $&lowest"
set lowest_value = $&lowest

* Replica Vdsat at the same bias
alter vreplica_gate dc = $&bias_value
alter vreplica_drain dc = $&lowest
op
let vdsat = @m.xreplica.msky130_fd_pr__nfet_01v8[vdsat]
let margin = $lowest_value - vdsat
echo "vdsat_v = $&vdsat"
echo "sat_margin_v = $&margin"
.endc
.end
