Design review
=============

The architecture was reviewed by reading and hand calculation before design began. A second set of cases was raised later against the same plan. Each case below held for the plan unless the last column says otherwise, and the plan was changed as the fix says. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At ss_cold and 1.62 V the pfet_01v8_lvt threshold rises by about 0.23 V, and a pair sized for a 0.9 V common mode at tt leaves the tail with almost no Vds.
     - blocks tail_margin
     - The pair is sized for the ss_cold stack. The tank common mode sits above half the supply at tt.
     - ``tail`` bench at ss_cold on codes 0, 15, 16 and 31
   * - DR2
     - A pair sized for 0.1 V overdrive at 2 mA per device holds more capacitance than the whole tank may at code 0.
     - blocks band_high
     - The pair is budgeted at 1.0 pF and runs 3 mA in the upper half of the band.
     - ``bands`` bench, code 0 at vtune 1.5 V
   * - DR3
     - Off bank switches with drain and source at vdd see about 2.5 V to gate and bulk at ff_cold.
     - blocks stress
     - Off switches are biased at vmid and on switches at vss through res_high_po.
     - ``stress`` bench at ff_cold, every terminal pair
   * - DR4
     - A varactor on a grounded body has its threshold lifted by body effect, so vgb exceeds the supply at ss_cold and the inflection falls below mid-tune.
     - blocks stress and the AM-to-PM technique
     - The varactors sit in an isolated p-well with the body on vtune, and vgb comes from a replica of the same structure.
     - ``stress`` bench; C(V) sweep of the varactor at every corner (not yet in CI, listed as pending)
   * - DR5
     - Enabling the tail by connecting its gates to a large filter capacitor drops the tail current by 35 to 45% for several microseconds.
     - blocks startup
     - The filter resistor is bypassed while en is low and for about 200 ns after it rises.
     - ``startup`` bench at ss_hot and ss_cold, which also prints the tail_bias error at 200 ns
   * - DR6
     - "Highest code" was read as code 31, so the stress and amplitude benches would miss their worst cases.
     - hides stress and amplitude misses
     - Code 0 is every switch off (highest frequency) and code 31 every switch on. Benches name codes by number.
     - every deck states its codes by number
   * - DR7
     - A rounded-up target and a window opened before the bank settles can flip the first decision.
     - degrades first_decision margin
     - target = floor(f x window time / 16), and the search waits 4 reference cycles after each code change.
     - ``first`` bench at every corner on both sides; the logic testbench's target-fraction cases
   * - DR8
     - Window codes 5 to 7 wrap a 10-bit counter, and a stopped div16 ends the search on code 0 with no flag.
     - process risk
     - The window is clamped at 4, the counter saturates, and a zero or saturated count sets error.
     - logic testbench cases for windows 5 to 7, a stopped div_clk and a VCO outside the range
   * - DR9
     - The inductor's series loss injected at a tank node as 4kT/R comes out Q squared too large.
     - false fail of phase_noise
     - The inductor model exposes its loss node, and each source is injected across its own terminals.
     - ISF test on a series-R tank within 1 dB of the tank formula; the wrong-node planted patch
   * - DR10
     - A 64-step vtune staircase and an extracted core with every finger a device push CI far past its time.
     - process risk
     - Three tune passes, each settled once. The cost of the core and of the whole IP was measured first and is kept in the README.
     - cost table in the README
   * - DR11
     - One tail current cannot give 0.8 V on code 31 at ss_hot and also keep code 0 clear of 1.98 V at ff_cold.
     - blocks amplitude or stress
     - The tail carries a segment on every bank bit, weighted like the bank, so its current follows the tank's parallel resistance at every code. A single b4 segment, as first planned, left a 66 MHz jump at the 15/16 boundary.
     - ``startup`` bench on code 31 at ss_hot; ``stress`` at ff_cold; ``bands`` bench
   * - R1
     - Code 16 has the largest amplitude (the tank resistance times the tail current peaks there), but stress and tail ran only codes 0 and 31.
     - hides stress and tail misses
     - The code-weighted tail keeps the amplitude flat across codes. The stress and tail benches still run codes 0, 15, 16 and 31 and report the worst.
     - ``stress`` and ``tail`` benches
   * - R2
     - The bands bench ran without the buffer and the wire loads, so the top of the band read high.
     - hides a band_high miss
     - The bands bench runs the whole top, with the buffer loaded by the divider and the estimated wire loads.
     - ``bands`` bench
   * - R3
     - Setting b4 during the search pulls the filtered tail bias down through the segment's gate charge, and the filter takes microseconds to recover.
     - degrades the first decision near the 15/16 boundary
     - The tail segments are switched at their drains, so their gates stay on tail_bias and draw no charge from the filter.
     - row ``b4_bias_step`` of the project's configuration, from the ``bands`` bench at every corner
   * - R4
     - No bench runs the divider at the top of the band at slow corners.
     - hides a divider failure
     - The ``first`` bench also runs code 0 at vtune 1.5 V at every corner and requires div16 to be exactly a sixteenth of the VCO.
     - row ``divider_top`` of the project's configuration, from the ``first`` bench
   * - R5
     - An impulse on a slowly filtered bias node (tail_bias, vgb) settles over tens of microseconds, so its phase cannot be read from a short run.
     - false fail or pass of phase_noise
     - Those nodes use the static frequency sensitivity times the node's noise density at 1 MHz.
     - ``pnoise`` bench
