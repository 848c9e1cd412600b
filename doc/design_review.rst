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
     - ``stress`` bench; ``cv`` bench at every corner, row ``cv_inflection``
   * - DR5
     - Enabling the tail by connecting its gates to a large filter capacitor drops the tail current by 35 to 45% for several microseconds.
     - blocks startup
     - The filter resistor is bypassed while en is low, and for about 1 us after en rises the tail gates are fed straight from the reference while the filtered node holds its settled voltage (see DR12).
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

Review of the first landing
---------------------------

The landed circuit was reviewed again from its netlists, its benches and waveforms of runs at tt and at corners its configuration did not name. Each case below was mended as the fix says, and the run in the last column shows it. Figures from ``signoff sim`` runs made while designing name the bench, the corner and whether the core was the schematic or the drawn and extracted one. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Fix
     - Run that covers it
   * - DR12
     - After enable, vgb recovered over about 1.6 us (115 kOhm with 14 pF), because the tank common mode falls from vdd to about 0.65 vdd and the coupling capacitors carry the step into vgb. The frequency at tt drifted from 2.549 GHz at 40 ns to 2.457 GHz at 680 ns.
     - For about 1 us after enable the vgb filter resistor is shorted and the tail gates are fed straight from the reference. The benches of the tank start from the enabled operating point; that start leaves tail_bias up to 7.8 mV high, because the onset of oscillation moves the tail's gate-drain charge into the 25 us filter, so the settled value of the first bench is read from a power-up after the start window closes (1.3 us).
     - Row ``settle_error`` (first bench, every corner): in one power-up run, code 16 over the search's first count window (600 ns after enable, with code 0 held until the moment a search sets code 16) against the same code read after the start window closes; at most 0.41 MHz at ss_cold (clean-clone CI run of b06b4f2, extracted core), with ``op_start_offset_mhz`` from -1.7 MHz (tt) to -10.9 MHz (ss_cold_lowcap) for the operating-point start. Until 7e0f92f the row compared a search run with the divider and the logic against that power-up run, two runs whose loads and time steps differed (the divider held the search run's step near 9.5 ps, against 10 ps in the power-up run), and read 1.50 MHz at ff_cold; the same corner reads 0.02 MHz in one run. The whole search after a power-up runs in the top bench at tt. The ``settle`` bench, outside CI, read at most 0.88 MHz from 480 ns on at the five corners (schematic core). The model (``rtl/vco_model.sv``) carries the offset after en with a start-up delay and a 300 ns decay chosen to meet the earlier 1.50 MHz, which the logic bench sees in its power-up cases.
   * - DR13
     - Setting b4 kicked tail_bias by 13.0 mV at ss_cold, and the 25 us filter held the error through the next count windows.
     - Each tail segment has a dump switch to vdd, driven by the bit's bank bias line, so an off segment keeps its drain near the tail node.
     - Row ``b4_bias_step`` (b4step bench, every corner), read 125 ns and 4 us after the step, with ``window_error_mhz``. At tt: 0.89 and 0.63 mV, window error -0.35 MHz (schematic core). The model carries that window error as a -0.35 MHz offset after each b4 step, decaying over 25 us.
   * - DR14
     - The static path nudged each varactor gate with 0.5 uA, which also moved vgb, so the gate sensitivities read about 1.85 times high and vgb's noise was counted about three times. The off bank units' bias resistors and the buffer's input network were left out.
     - Each slow resistor gets a series probe in the flattened netlist, and its own 4kTR reaches the phase through its own df/dV and the probe's transfer at 1 MHz. The bank bias resistors and the buffer input network are sources now.
     - ``tests/test_phase_noise.py::test_static_path_known_answer``; the pnoise bench's ``# left out:`` line. At tt the gate sensitivity reads -26.2 MHz/V against -45 MHz/V before (extracted core).
   * - DR15
     - ``.ci/run`` took about 51 minutes on 8 cores before any extraction.
     - Benches start from the operating point, the bands bench runs two tune passes with a 10 ps step cap, the core faults run on the short core bench, benches save only what they read, pnoise runs one simulation at a time, the extracted core's fingers are merged, the benches that read nothing behind the buffer carry the divider's clock load in place of the divider, and b4step reads its 4 us in one 20 ps run. Since then the extracted core's couplings under 0.1 fF are lumped to ground at both ends, the first bench's decisions start from the operating point with settle_error read within its power-up run, the search decks drive the logic's inputs without standard-cell buffers, the startup bench steps at 10 ps and top ends 70 ns after its final read.
     - ``.ci/run`` prints its wall and CPU time at its end, and the README's cost table. The clean-clone run of b06b4f2 took 34.8 min and 199.4 CPU-minutes against 30 and 150, unmet. DR23 brought it within both in four of five clean-clone runs, and ``signoff/pending`` keeps the budget for the fifth (158.2 CPU-minutes).
   * - DR16
     - With slow devices and low MIM the bottom of the band sat at 2.382 GHz, above 2.36 GHz.
     - A fifth corner, ss_cold_lowcap, and a 5.2 um bank unit.
     - Rows ``band_low``, ``first_decision_*`` and the buffer rows at ss_cold_lowcap. The bands bench there gave 2.299 GHz (extracted core).
   * - DR17
     - At ss_cold vgb sat at 1.541 V on 1.62 V and the replica's source ran in triode.
     - The replica runs at about 27 uA from a long pfet with a Vdsat near 75 mV, and the inflection is held within 27 mV of 0.9 V.
     - Rows ``replica_current``, ``replica_source_headroom`` and ``replica_supply_headroom`` (cv bench, every corner). vdd minus vgb is 0.164 V at ss_cold, short of 0.2 V, and stands in the pending list.
   * - DR18
     - Files said what no run showed (the kit's inductor models, a branch Q of 40, three target fractions that were one stimulus, stale figures).
     - The inductor model says why it is lumped, the switch comment gives its hand estimate, the target-fraction cases scale the VCO to 600.00, 600.50 and 600.99 counts, and sizes' histories moved to the failure notes.
     - Reading this table, the pending list and the README against the runs named in them.
   * - DR19
     - Under a folder with capitals ngspice lower-cased the d_cosim image path, and the search ran with no logic.
     - The whole-IP benches copy the image into their run folder and name it by a relative path. The runner stops before ngspice when an image would not be found.
     - ``tests/test_cosim.py``: a smoke search from a folder with capitals, and clear failures for a path with capitals and a missing image.

Review of the landed sign-off
-----------------------------

The landed project was reviewed for what a user and a smaller CI machine meet: the cost of the whole sign-off and the commands that the README gives. Each case was mended as the fix says, with every row, corner, mismatch sample and planted fault of the sign-off kept and no limit eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Fix
     - Run that covers it
   * - DR23
     - The clean-clone ``.ci/run`` of df7189c took 33.5 min and 193.8 CPU-minutes on 8 cores. On a machine with two cores, where signoff runs two simulations at a time, the same run needs at least 97 minutes of the 120 that CI allows.
     - The first bench makes both first decisions in one run: a second band search in the same Icarus image counts the same div_clk against the other target, and up to its first decision sees exactly the VCO that it would have set itself (``tests/test_cosim.py`` checks both searches' decisions in both orders on a tank stand-in). The core bench starts with the strong kick and ends at 80 ns (within 0.1 mV of its 150 ns reading at tt and ss_hot). The bands and model runs step at 15 ps and b4step at 25 ps, each deck stating its error at tt and the row's worst corner against finer runs (for b4step, a tighter Newton tolerance), under a third of the row's margin. The search runs keep 10 ps, because a 15 ps cap made them slower. The project's rows are listed longest run first.
     - The clean-clone ``.ci/run`` of c878c35 took 25.2 min and 140.6 CPU-minutes on 8 cores, and those of e614b3d and d24f462, with the same decks, 25.4 and 26.0 min and 138.0 and 146.9 CPU-minutes with the same figures, each with the verdicts of df7189c. A fifth run with the same decks, of b64c2b4, took 28.2 min and 158.2 CPU-minutes on a slower host, over 150, so the budget stays in ``signoff/pending``. Every run kept the verdicts of df7189c: the same two rows open, 5 of 5 faults caught on the whole IP and 2 of 3 on the core, with no_b4_segment the listed miss. The README's cost table gives each bench's cost in that run.
   * - DR24
     - In a fresh clone ``make`` ran ``signoff sim signoff/vco.toml top`` before anything had built the extracted core and its GDS, because only ``make check`` depended on the extraction, so the README's first command stopped at once. It also printed nothing for the quarter of an hour that the search takes.
     - The calibrate target depends on the extraction, the logic images and the scripted decks, and runs signoff through ``scripts/follow_sim.py``, which prints the simulated time reached every 30 s and exits with signoff's status.
     - ``tests/test_make.py`` dry-runs every make command of the README and the datasheet in a clean copy and fails when a file that a signoff run reads is built by no earlier command, and it catches the calibrate rule without its extraction. ``tests/test_follow_sim.py`` covers the progress report. ``make`` in a fresh clone of c878c35 built the logic, the decks and the extracted core, reported the search every 30 s and ran it to its end in 13 minutes, with freq_error_mhz 43.92 at tt.

Review of the landed tuning curve
---------------------------------

The landed circuit (commit df7189c) was reviewed for what a synthesizer needs from its tuning port, for the stress row that stood at three attempts, and for its records and documents. Each case was worked as the fix says, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Fix
     - Run that covers it
   * - DR20
     - With the varactor's body on vtune, the tuning gain of code 16 on the extracted core fell from about 48 MHz/V at mid-tune to -5.9 MHz/V between 1.4 and 1.5 V at tt, and below zero at every corner, so a loop that drives vtune above about 1.4 V would run to the rail. Tied to source and drain, the body made the varactor a MOS capacitor whose capacitance grows again as the gate falls below vtune.
     - The body of the varactors and of their replica is held at half of vmid (0.45 V) by a divider with a MIM to vss. The replica's current density and its pfet mirror's Vdsat were lowered so that its source stays saturated at ss_cold. The candidates (a body following vtune 0.2 or 0.3 V below it, fixed bodies at 0.3, 0.45 and 0.6 V) are weighed in the failure notes. The model bench reads code 31 at 13 tunes 0.1 V apart, each from its own operating point, and its C(V) fit follows the new curve.
     - Rows ``tune_gain`` (least gain of code 31 over 0.3 to 1.5 V in 0.1 V steps at least 2 MHz/V, model bench at tt, ss_cold, ss_hot and ff_cold, extracted core) and ``cv_monotonic`` (cv bench, five corners). In the clean-clone CI run of eee8232 the least gain was 4.18 MHz/V (ss_hot) and the largest 56.98 MHz/V (ff_cold), the C(V) climbed back by at most 0.0002 fF (ff_cold), and the model stayed within 0.144% of the transistors (ss_cold). The datasheet plots the tuning gain at the four corners.
   * - DR21
     - The stress row stood at three attempts with 2.43 V at ff_cold on the extracted core: 1.973 V in steady oscillation, 2.432 V in bank-code changes (bias0 beside the b4 line for about 88 fF and held by a 1 um device), and 2.286 V in the buffer and divider, whose clock edges overshoot a 1.98 V rail.
     - Attempt 4 put vss shield tracks between b4 and bias0, attempt 5 put the buffer and the divider each on a logic supply held near 1.6 V at high vdd, and attempt 6 shielded b3 from b4. The row stays pending at 2.13 V. What remains is in the bank select (a select inverter's overshoot when its bit rises through the 1 kOhm driver, and the bank plates below vss), and the failure notes give what meeting it would take.
     - Stress bench at ff_cold on the extracted core in the clean-clone CI run of eee8232: 2.12 V, with 1.975 V in steady oscillation, 2.125 V in code changes and 1.947 V in the buffer and divider. In the same run the divider divides a 2.9 GHz input exactly at every corner (row ``divider_margin``), both logic supply loops keep at least 76.7 degrees where they regulate (new row ``supply_stability``, buffer bench), and the core passes DRC and LVS.
   * - DR22
     - The model records named a folder on the machine that wrote them and a commit "with uncommitted changes". The datasheet gave a pin note on the tuning range that no run measured, and the README put a long account of each bench's cost between its results and Quick start.
     - ``make model-sim`` refuses a tree with uncommitted changes and stamps its run folder with the commit, and ``make model-records`` refuses a run of another commit and names the make target and the commit in each record. The datasheet's pin table gives the measured tuning gain, and every figure names its run. The account of the benches and their cost moved to ``doc/benches.md``, so that Quick start follows the results.
     - ``make model-sim`` and ``make model-records`` in a clean clone of eee8232 wrote ``doc/records/``, each record naming the target and the commit. ``tests/test_make.py`` dry-runs the make commands of the README, the datasheet and ``doc/benches.md``.

Review of the stress and headroom rows
--------------------------------------

The IP stood at two open rows, ``stress`` and ``replica_supply_headroom``, after the review of the landed tuning curve. This review ran the landed netlists at corners that the configuration does not name and read the cost of CI on a second host, and the two cases that follow DR29 were raised against the planned changes before their design, by reading the netlists and by hand calculation. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Fix
     - Run that covers it
   * - DR26
     - At 1.98 V the bank-code change reads 2.17 to 2.18 V at ss and fs, hot and cold, against 2.125 V at the locked ff_cold, and the logic supplies' set point follows the sense pfet's threshold (1.735 and 1.805 V at fs, 1.98 V, 85 C), which took the divider's TSPC nodes to 2.12 V.
     - Stress attempts 7 and 8 re-drove each bank bit inside the core from a logic supply below vdd, with break-before-make and a short line for each bit pin. They took the extracted core's figure to 2.003 and 1.986 V but made every whole-IP run about 1.8 times as long, so they were not landed, and the failure notes give what the rest of the row needs. The logic supplies hold their set point over process (DR30).
     - The ``stress`` row at ff_cold stays pending (2.12 V at ff_cold, 1.975 V in steady oscillation and 1.881 V in the buffer and divider, in the clean-clone CI run of b6966af, extracted core). ``make crossings`` runs the stress bench at ss, sf and fs at 1.98 V, hot and cold, and ``doc/crossings.md`` records what it gave.
   * - DR27
     - The phase-noise row judged four corners, and at ss_cold_lowcap the estimate reads -113.7 dBc/Hz, worse than ss_cold's -114.4.
     - The locked row names all five corners, and the project's copy of the lock follows it.
     - ``pnoise`` at five corners in CI (clean-clone CI run of b6966af, extracted core: -115.8 dBc/Hz at tt, -114.4 at ss_cold, -115.6 at ss_hot, -115.1 at ff_cold and -113.7 at ss_cold_lowcap, the worst).
   * - DR29
     - The same ``.ci/run`` took 36.3 minutes and 194.9 CPU-minutes on the review's host against 23.5 and 130.1 on the developers', and the fifth phase-noise run adds about 3 CPU-minutes.
     - Every transient bench now solves with KLU instead of Sparse (``.noise`` keeps Sparse). Side by side on one host this ran the bands bench at tt 15% faster, the startup bench 11% and the b4step bench at ss_cold_lowcap 9%, with the same figures to four digits apart from b4step's 4 us reading (2.308 against 2.303 mV). The new logic supply was held to the old one's simulation cost (DR30). ``doc/benches.md`` states the spread between hosts.
     - ``.ci/run`` prints its wall and CPU time. On one host, the clean-clone run of b6966af took 311.8 CPU-minutes and 54.9 minutes against 306.0 CPU-minutes for c6d85b6 before the change, 1.9% more with the fifth phase-noise run added, and both are over 150 CPU-minutes and 30 minutes on that host. The budget stays in the pending list.
   * - DR30
     - The logic supplies' set point has a narrow window: at most about 1.665 V at 1.98 V, where the TSPC nodes overshoot their rail by 0.30 to 0.32 V, and at least about 1.57 V at 1.62 V, ss_cold, where the divider still divides 2.9 GHz. A threshold-referenced sense spreads about 285 mV.
     - Each logic supply is a standard-threshold pass pfet under a five-transistor error amplifier that compares a res_high_po ratio of the supply with vmid, set to 1.625 V and in dropout at 1.62 V. The bank bits stay on their pins, because the select rework that would have put them on a logic supply was not landed (DR26).
     - Buffer bench at the five corners (rows ``supply_stability``, ``buffer_stability`` and ``buffer_startup``, and each supply's voltage) and ``divider_margin`` at every corner in CI (clean-clone CI run of b6966af, schematic: 1.586 to 1.627 V 400 ns after the supply ramp, at least 62.0 degrees where the loops regulate, and exact division at every corner). ``make crossings`` adds the buffer and divider benches at ff_hot_low and at ss, sf and fs at 1.98 V.
   * - DR31
     - vdd minus vgb is set by the varactor's inflection, not by the bias circuit, so meeting 0.2 V at ss_cold needs an inflection about 114 mV lower.
     - The third attempt looked for the nfet_01v8 geometry of lowest inflection at ss_cold. The inflection falls with gate length and levels off near 0.56 V, which would leave at most about 0.16 V. The best candidate that held every other row (0.75 um gates, 0.104 V) was not kept, because its channel resistance costs Q that the kit's quasi-static model hides. The row stays pending with this analysis.
     - ``cv`` bench at the five corners (rows ``replica_supply_headroom``, ``cv_inflection``, ``replica_current`` and ``replica_source_headroom``) and the model bench's ``tune_gain`` in CI. The candidates' runs are in the failure notes.
   * - R6
     - After a short en low or a fast supply ramp, the start window stayed shut and the tail recharged through the 500 kOhm filter.
     - Timers emptied when en falls, break-before-make enable, filter joined to the reference.
     - ``restart`` and ``powerup`` benches
