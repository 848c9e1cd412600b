* Ideal differential LC tank
.param ltank=2n ctank=2.2p vstart=0.5
Cp outp 0 {2*ctank} ic={vstart/2}
Cn outn 0 {2*ctank} ic={-vstart/2}
L1 outp outn {ltank}
