stress: largest voltage across any device's terminals, codes 0, 15, 16, 31
.include $ROOT/ip/vco.spice

* Supplies and references
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Riref vdd iref 1meg
Vmid vmid_source 0 0.9
Rmid vmid_source vmid 1k

* Each code at vtune 0.3 V, then at 1.5 V, 30 ns each from 20 ns
Vtune vtune_source 0 PWL(0 0.3 140n 0.3 140.1n 1.5)
Rtune vtune_source vtune 1k
Vb0 b0_source 0 PWL(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0 110n 0 110.1n {vdd} 140n {vdd} 140.1n 0 170n 0 170.1n {vdd} 200n {vdd} 200.1n 0 230n 0 230.1n {vdd})
Vb1 b1_source 0 PWL(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0 110n 0 110.1n {vdd} 140n {vdd} 140.1n 0 170n 0 170.1n {vdd} 200n {vdd} 200.1n 0 230n 0 230.1n {vdd})
Vb2 b2_source 0 PWL(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0 110n 0 110.1n {vdd} 140n {vdd} 140.1n 0 170n 0 170.1n {vdd} 200n {vdd} 200.1n 0 230n 0 230.1n {vdd})
Vb3 b3_source 0 PWL(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0 110n 0 110.1n {vdd} 140n {vdd} 140.1n 0 170n 0 170.1n {vdd} 200n {vdd} 200.1n 0 230n 0 230.1n {vdd})
Vb4 b4_source 0 PWL(0 0 80n 0 80.1n {vdd} 140n {vdd} 140.1n 0 200n 0 200.1n {vdd})
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k
Rb3 b3_source b3 1k
Rb4 b4_source b4 1k

* Enabled at the operating point
Ven en_source 0 {vdd}
Ren en_source en 100
Ikick outp outn PWL(0 0 1n 0 1.05n 2m 1.25n 2m 1.3n 0)

Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16 vco

.options interp
* KLU runs these transients about a tenth faster than Sparse
.options klu

.control
set num_threads=1
* Keep every node from 20 ns on; the post step takes each device's pairs
tran 10p 260n 20n 5p
write stress.raw
* The code slots of the sources above, for the post step
echo "slot 0 0.3 20e-9 50e-9"
echo "slot 15 0.3 50e-9 80e-9"
echo "slot 16 0.3 80e-9 110e-9"
echo "slot 31 0.3 110e-9 140e-9"
echo "slot 0 1.5 140e-9 170e-9"
echo "slot 15 1.5 170e-9 200e-9"
echo "slot 16 1.5 200e-9 230e-9"
echo "slot 31 1.5 230e-9 260e-9"
.endc
.end
