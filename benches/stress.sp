stress: largest voltage across any device's terminals, codes 0, 15, 16, 31
.include $ROOT/ip/vco.spice

* Supplies and references
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Riref vdd iref 1meg
Vmid vmid_source 0 0.9
Rmid vmid_source vmid 1k

* Each code at vtune 0.3 V, then at 1.5 V, 40 ns each from 300 ns
Vtune vtune_source 0 PWL(0 0.3 460n 0.3 460.1n 1.5)
Rtune vtune_source vtune 1k
Vb0 b0_source 0 PWL(0 0 340n 0 340.1n {vdd} 380n {vdd} 380.1n 0 420n 0 420.1n {vdd} 460n {vdd} 460.1n 0 500n 0 500.1n {vdd} 540n {vdd} 540.1n 0 580n 0 580.1n {vdd})
Vb1 b1_source 0 PWL(0 0 340n 0 340.1n {vdd} 380n {vdd} 380.1n 0 420n 0 420.1n {vdd} 460n {vdd} 460.1n 0 500n 0 500.1n {vdd} 540n {vdd} 540.1n 0 580n 0 580.1n {vdd})
Vb2 b2_source 0 PWL(0 0 340n 0 340.1n {vdd} 380n {vdd} 380.1n 0 420n 0 420.1n {vdd} 460n {vdd} 460.1n 0 500n 0 500.1n {vdd} 540n {vdd} 540.1n 0 580n 0 580.1n {vdd})
Vb3 b3_source 0 PWL(0 0 340n 0 340.1n {vdd} 380n {vdd} 380.1n 0 420n 0 420.1n {vdd} 460n {vdd} 460.1n 0 500n 0 500.1n {vdd} 540n {vdd} 540.1n 0 580n 0 580.1n {vdd})
Vb4 b4_source 0 PWL(0 0 380n 0 380.1n {vdd} 460n {vdd} 460.1n 0 540n 0 540.1n {vdd})
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k
Rb3 b3_source b3 1k
Rb4 b4_source b4 1k

* Enable and start kick
Ven en_source 0 PWL(0 0 20n 0 20.1n {vdd})
Ren en_source en 100
Ikick outp outn PWL(0 0 20n 0 20.05n 1u 20.1n 0)

Xvco vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16 vco

.options interp
.control
set num_threads=1
* Keep every node from 300 ns on; the post step takes each device's pairs
tran 10p 620n 300n 5p
write stress.raw
.endc
.end
