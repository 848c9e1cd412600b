* VCO top

* Leaf blocks are cells of their own. Wire loads are estimates of the routing
* between them and are removed from a port once its block is drawn.

* The analog part: tank, bias and buffer, with the divider's clock as a port
.subckt vco_analog vdd vss iref en vmid vtune b0 b1 b2 b3 b4 outp outn clk
Xcore vdd vss vmid outp outn tail_bias b0 b1 b2 b3 b4 vco_core
Xvaractor vdd vss outp outn vtune vgb vbody varactor
Xbias vdd vss iref en vmid tail_bias vgb vbody bias
Xinductor outp outn loss inductor
Xbuffer_supply vdd vss vmid buffer_supply logic_supply
Xbuffer buffer_supply vss outp outn clk clk_dummy buffer

* Wire load estimates
* The core is drawn, so its ports (outp, outn, tail_bias) carry their wiring
* in its extracted netlist and have no estimate here.
Cw_vgb vgb vss 10f
Cw_vbody vbody vss 10f
Cw_clk clk vss 5f
.ends

* The IP: the analog part and the divide-by-16
.subckt vco vdd vss iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16
Xanalog vdd vss iref en vmid vtune b0 b1 b2 b3 b4 outp outn clk vco_analog
Xdivider_supply vdd vss vmid divider_supply logic_supply
Xdivider divider_supply vss clk div16 divider
Cw_div div16 vss 5f
.ends
