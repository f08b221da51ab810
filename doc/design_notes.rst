Design notes
============

Failures met while the blocks and benches were brought up, each with its cause and the fix that was kept.

Regulation loop
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Phase margin of 47 degrees at tt and 40 degrees at ff with 0.1 mA, with a 2 uA base tail, Cc of 10 pF and Rc of 1.5 kOhm.
     - The light-load crossover sat too close to the output pole, which is near 0.8 MHz at 0.1 mA.
     - One base unit on nbias (about 3.5 uA of tail with the replica share at 0.1 mA), Cc of 15 pF and Rc of 2 kOhm. Margin is now 52.5 degrees at ff and 60.4 degrees at tt. Rc of 4 kOhm was tried and dropped, because it moved the 5 mA crossover at ff to 14.9 MHz.
   * - PMOS loads needed more source-gate voltage as they were made wider.
     - The kit models a single PMOS finger wider than about 16 um with a threshold that rises with width.
     - Every wide PMOS is drawn as fingers of 8 um or less (ng).
   * - PSRR at 1 kHz was 32.9 dB at ss with 5 mA.
     - With 16u/2u loads the pair's drains sat at 0.43 V over a tail node at 0.36 V, so the pair was in triode.
     - Wider fingered loads (128u/1u) lift the drains to 0.56 V. PSRR is now about 47 dB at every corner.
   * - The output cascode gave no PSRR improvement.
     - A strong-inversion bias diode (1u/16u) put the cascode gate at 1.15 V and the cascode device in triode.
     - A quarter-density diode (0.75u/6u) sets the gate at 0.71 V at ss.
   * - The replica current limit was 234 uA instead of about 60 uA.
     - A single 60 um limit device against a 1 um reference stack differs by its narrow-width threshold.
     - The limit device is 60 copies of the reference unit, which gives 75 uA at tt, 46 uA at ss and 120 uA at ff.
   * - Bias core current of 3.6 uA with a 60 kOhm resistor.
     - The core runs in moderate inversion rather than weak, so the usual weak-inversion sizing gave too small a resistor.
     - rppd of 150 um length (about 78 kOhm), giving 1.04 uA at tt.
   * - Start-up peak near 0.87 V at ff.
     - With vref at 0.75 V the NMOS pair stays in triode until vin reaches about 0.9 V, and until then the loop is open and vout follows vin.
     - Wider PMOS loads lower the peak. The row is met, with a margin of less than 10 mV at ff.
   * - Start-up peak of 0.878 V at ff MOS with wcs passives, 1.32 V and 85 C, and up to 0.884 V over 10 samples.
     - The loop is open until vin nears 0.86 V, and the 1 uA light-load tail then slews the pass gate no faster than vin ramps, so vout follows vin.
     - A PMOS switch (xhold, 8u/0.13u) in the OTA, driven by the regulator's en input (the power-on reset rst_n), held the pass gate at vin through the supply ramp. The peak fell to 0.822 V at that crossing. A 1u/0.5u switch was tried first and let vout follow vin to 0.34 V early in the ramp, because it is too weak below 0.5 V of supply.
   * - With the gate held at vin, the calibrated output at ss_1p08V_m20C was 0.829 V and the error before trim read -98%.
     - After reset the OTA must first slew the gate from vin down to the pass threshold (0.5 V on about 20 pF with a 0.7 uA tail, 10 us at ss) and then raises vout no faster than its tail current over Cc (0.1 V/us). vout was still near 0 V at the first comparison, so the search kept every bit.
     - xhold now connects the gate to a diode-connected PMOS of 16 pass fingers (xclamp) instead of to vin. During reset the gate cannot fall more than one diode drop below vin, so the pass current is limited to a few times the OTA sink current and vout rises only part of the way (0.31 to 0.80 V across the corners). When reset ends the gate is close to its working point, and vout reaches 0.8 V within about 3 us at every corner. The peak is 0.814 V at ff MOS with wcs passives.
   * - PSRR at 1 kHz of 42.2 dB at ff, 1.08 V and 85 C with 5 mA.
     - The output cascode was in triode. Its bias diode (0.75u/6u at a quarter of the side current) set the cascode gate at 0.89 V, which left 0.1 V across the cascode with the pass gate at 0.65 V, and the 8u/6u sink needed 0.4 V of its own.
     - The sink and its diode are 24u/6u and the cascodes 24u/0.5u, which lowers the sink's saturation voltage to 0.26 V, and the bias diode is 1.5u/6u. PSRR at 1 kHz is now 46.9 dB at that crossing and 47.6 to 51.0 dB elsewhere.
   * - Phase margin of 51.9 degrees at ff_1p32V_85C with 0.1 mA once the OTA was re-biased, too close to the 50 degrees kept for extraction.
     - The light-load crossover (0.51 MHz) sat near the output pole.
     - Cc is 18 pF (four 4.5 pF plates, each under the kit's largest MIM area), which gives 56.6 degrees there with no change in droop.

Start-up and reset
------------------

The runs below are scratch runs of the whole circuit on the extracted core with the supply ramped in 10 us, rst_n held low and the trim code at 16, at the three corners and ff_wcs_1p32V_85C, unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - vout sank while rst_n was held with the supply up, at 0.066 / 0.097 / 0.011 V/us at tt / ss / ff, and fell back by 70 to 200 mV during the ramp.
     - The clamp released on rst_n. Through its 16-finger diode the pass current was about 8 times the OTA sink current, 54 to 95 uA, below the 0.1 mA load. The startup bench released rst_n 0.25 us after the ramp, which hid it.
     - The clamp is released by the regulator's own ready signal from a new block, supply_monitor, and rst_n reaches only the state machine.
   * - With the clamp released at 0.97 V of supply by an ideal switch, vout ran 50 to 65 mV above 0.8 V for the rest of the ramp (peak 0.853 / 0.854 / 0.850 / 0.865 V) and fell back as the ramp ended.
     - A ramp of 0.12 V/us needs about 2.4 uA into the pass gate and the 18 pF Miller capacitor, close to the whole light-load tail of about 3 uA, so the OTA needs a large input error to follow vin. The same was seen with the clamp held through the ramp, and with the pass device held off until the supply was up (vout then rose at 0.17 V/us from 0 V and reached 0.8 V only after 15 us at ss).
     - supply_monitor adds a supply-ramp boost of the tail: a capacitor on vin into an NMOS diode, through two 1:8 mirrors into the OTA's boost diode, a few tens of microamps while the supply rises and none once it is flat. With 3 pF (about 20 uA at 0.1 V/us) vout ran 7 to 10 mV high during the ramp.
   * - With the boost active before ready, vout followed vin up to 0.847 V at ss before the loop woke up.
     - The boosted sink current pulled the gate far below vin through the clamp while the input pair still had no headroom.
     - The boost mirror is switched by ready. The clamp diode is two pass fingers instead of 16, so that before ready the pass current is about 60 times the sink current, above the load, and vout rises with the ramp without falling back.
   * - In the first cut of supply_monitor ready was high for about 1 us at 0.6 V of supply (tt), and vout followed vin to 0.848 V.
     - Early in the ramp the comparator's first stage has no headroom, and its second-stage PMOS (2u/0.5u) was weaker than the 1 uA sink that the bias core had just started.
     - The second-stage PMOS is 8u/0.13u, and a weak pull-up holds ready low while the bias core is off.
   * - The supply current at ff_1p32V_85C rose by 6.7 uA with supply_monitor in place, 4 uA more than its divider and comparator draw.
     - The leakage of the 8-unit NMOS mirror at 85 C, multiplied by 8 in the PMOS mirror, reached the boost diode and raised the OTA tail.
     - A weak PMOS pull-up (0.15u/4u) on the PMOS mirror's diode drains the leakage. The boost needs about 0.3 uA into that diode before it starts, against the 2.6 uA that a 0.1 V/us ramp gives.
   * - At the crossing of ss MOS with bcs passives, 1.08 V and -20 C the start-up fell 23.8 mV below its peak (``make crossings``), over the 20 mV of the row startup_fall, with ready at 0.92 V and 3 pF of boost.
     - vout rose at 0.35 V/us under the clamp there, because the bcs output capacitance is smaller, and passed 0.82 V before ready released the loop, which then took it back to 0.80 V.
     - ready rises at 0.90 V (the divider has 14 units, two of them shorted until ready) and the boost capacitor is 5 pF, so the loop takes over below 0.8 V and catches vout faster. The fall there is 10.1 mV in a scratch run, and the largest over that crossing, ss at 1.32 V, the three corners and ff_wcs_1p32V_85C is 14.1 mV (ss). A 7 pF capacitor was tried and dropped, because on release it pulled the gate down hard enough to overshoot by 23 mV at ss, 1.32 V and -20 C.
   * - With the start-up device cut, the core in the bias_restart bench still reached 1.038 uA at tt and 1.575 uA at ff, so the row caught that fault at ss only.
     - The bench started with uic and five node voltages set, so every other node and every capacitor to vin started at 0 V, a supply step with no rise time.
     - The held state is reached through an operating point, with a 2u/0.13u NMOS clamp on nbias driven through 1 kOhm and released with a 5 ns edge. The fault is still caught at ss only. Without its start-up branch the core restarts from the off-current of its four ratio units (0.8 nA at tt, 30 nA at ff), which the PMOS mirror returns into nbias, and it reaches 0.5 uA 9.2 us after release at tt, 0.43 us at ff and about 450 us at ss. The fault stays a listed miss of bias_startup.

Dividers and comparator
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The fb pole of the trimmed divider reached only 35 MHz at ss (22 MHz at code 31) however the gates were sized.
     - One side of every mux in the tree conducts, so the capacitance of the whole tree hangs on the fine taps behind the string resistance.
     - Speed-up capacitors of 2 pF and 0.29 pF across the two sections, in the inverse ratio of their resistance, make a compensated divider. The pole is now above 50 MHz at ss with the wire load.
   * - fb sat 7 uV low at code 16 with 6 um switches.
     - Gate leakage of the switch tree, about 30 pA, is drawn from the taps.
     - 1 um switches, which leave 1.3 uV.
   * - The preamp gain of one resistor-loaded stage was 7.6 to 8.9.
     - With the input at 0.75 V the pair's source sits at 0.49 to 0.65 V, so the pair has 0.08 to 0.19 V across it and its output resistance shunts the load.
     - Two resistor-loaded stages, with a gain of 26 to 53.
   * - Wrong comparator decisions with 1 ns clock edges at tt.
     - The latch resolved inside one time step of trapezoidal integration with a 0.5 ns maximum step.
     - Gear integration with reltol of 1e-4, as set for every bench in the sign-off configuration, and a 0.1 ns maximum step in the comparator's own scratch checks.
   * - 1.9 to 8.1 uA drawn by the comparator with en low.
     - Crowbar current in the latch on slow clock edges.
     - An en device in the latch foot, which leaves 1 to 26 nA.
   * - Comparator offset sigma of 0.91 mV over 20 tt samples.
     - Input pairs of 50 and 20 um2.
     - Pairs of 80 and 40 um2, which give 0.72 mV.
   * - The startup run took 6.3 CPU minutes.
     - PSP evaluation of about 290 transistors dominates, and each clock edge costs about 80 time points.
     - The switch tree was made PMOS only (the taps sit near 0.75 V, so the PMOS has at least 0.75 V of drive at every corner and the NMOS added only capacitance), and the calibration divider units were made single resistors of 16 segment lengths (its one tap is on a unit boundary). A run at tt now takes about 2.5 CPU minutes.

Trim logic and co-simulation
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The state machine's outputs stayed at 0 for a whole run, with only a warning about mismatched input counts.
     - ngspice lowers the case of the ``sim_args`` path, so Icarus could not open the compiled file, and d_cosim does not treat that as an error.
     - Under signoff the path is rewritten to a link before ngspice reads it. The startup bench fails when ``cal_clk`` never rises, so a dead state machine cannot pass.
   * - Logic that never advances.
     - The ivlng shim steps Icarus in ticks of the simulation precision, and a file compiled without a timescale has none.
     - The build passes ``+timescale+1ns/1ps`` in a command file, so the RTL carries no timescale of its own.
   * - The first scratch runs loaded the wrong device models.
     - The kit's start-up file picks its model folder from ``PDK``, which was not set.
     - ``PDK=ihp-sg13g2`` is exported for hand runs. signoff sets it itself.
   * - Measures in a ``.control`` block that used ``{vdd/2}`` failed.
     - Parameters in braces are not evaluated inside ``.control``.
     - Thresholds that follow the supply are kept in ``.meas`` lines or in the bridges' models.
   * - The startup run failed after its measures had printed, with the compiled logic refusing to run again.
     - In batch mode ngspice runs the analysis once more after a ``.control`` block that contains ``run``, and a co-simulated Icarus run cannot be restarted.
     - The control block ends with ``quit`` once the waveform record is written.
   * - The untrimmed error was taken from a window before time zero.
     - The strobe was read against half the instantaneous vin, which a few microvolts on cal_clk cross at the start of the ramp.
     - Logic levels are read against half the final supply, and the first strobe is taken after rst_n rises. A test covers a strobe glitch before reset.
   * - The co-simulated reset test could not show an unknown output.
     - In the d_cosim run trim read 00000 from time zero until the first clock edge, where Icarus alone shows the reset code at once, so the co-simulation passes no unknown value to ngspice that a check could see.
     - Unknown outputs are tested in Icarus alone (benches/sar_trim_reset.sv), from time zero and after a reset at every clock edge of a search.
   * - ``$isunknown`` of a concatenation returned 1 with every bit known.
     - Seen with the Icarus version of this machine.
     - The reset test reduces the outputs with XOR and compares the result with 1'bx.
   * - A broken state machine build ran all 68 searches for over ten minutes before the bench failed.
     - The bench waited for every search before reading any of them.
     - The bench refuses a build older than the RTL and stops at the first ngspice error.
   * - The table of the model's output at every code took 2 minutes.
     - Each of the 32 operating points loaded the kit's libraries and left a plot behind.
     - The table deck holds only the model copies and their loads, without the output capacitor, and clears the results after each point. It now takes about 2 s.

Drawn core
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The boost tail units and the sense diode units could not be drawn in one array.
     - The sense diode belonged to the bias core and the boost tail to the OTA, which are drawn as separate cells.
     - The sense diode (60 units) moved into the OTA beside the boost tail. The bias core keeps the replica limit, whose source is the OTA's nboost port, so neither cell's ports changed.
   * - The Miller capacitor of 2 x 9 pF failed MIM.g.
     - One MIM plate may not exceed 5625 um2.
     - Four plates of 54.8 x 54.8 um (4.5 pF each), placed over the pass transistor row.
   * - Via1 on the kit's PMOS source and drain strips failed V1.c.
     - The PCell's Metal1 strips are 0.16 um wide, narrower than a Via1 with its enclosure.
     - Metal1 is widened to 0.21 um over each via column.
   * - LVS of the bias core found 174 nets against 10.
     - Rows whose gate net is also one of their source or drain nets lost a track when both sets of tracks were kept in one table.
     - The tracks above and below a row are drawn from separate tables.
   * - pSD.b failed between the bias core's PMOS mirror fingers.
     - At a 3.2 um pitch the PCells' pSD pieces stood 0.16 um apart.
     - A 2.98 um pitch, so that the pieces merge.
   * - The replica finger could not share diffusion with the pass array.
     - Its drain would face a second gate and form another device.
     - The replica is its own PCell instance at the centre of the row, with one empty slot on each side.
   * - The hold switch's gate had no free place for its contact once its source moved from vin to the clamp node.
     - Its source, drain and gate are three signal nets on a 0.51 um finger pitch.
     - The gate contact is lifted 0.45 um outside the row.
   * - One startup run took 6.8 CPU minutes on the extracted core, against 2.4 on the schematic.
     - Magic extracts every drawn finger as its own transistor (285 in the OTA, 155 in the bias core, 133 in the pass device), and each is a PSP instance.
     - ``make extracted`` merges identical parallel fingers of Magic's netlist into one instance with m (scripts/merge_fingers.py) and keeps every extracted capacitor. The kit scales mismatch by the total area m x w x l, so the merged instance keeps the statistics of the fingers to first order. The figures agreed with the unmerged netlist to 5 digits at tt and the run takes 2.4 CPU minutes again. signoff checks the merged netlist against the schematic through the ``extracted`` key.
   * - The start-up branch left unconnected (a planted fault) is not caught by bias_startup.
     - On the extracted core the bias core starts from its wiring capacitance during the 10 us ramp at every corner (0.69 to 1.58 uA), while the schematic stays at zero current at ss.
     - The fault stays listed as a miss, and a ratio slip in the same block (three of the four ratio units left as dummies, caught at every corner) is planted beside it. The bias_restart bench then holds the core at zero current with the supply up and releases it. The faulted core stays off there at ss, so the same patch is planted again against that row and is caught.
   * - A CI run failed the builds of two planted faults with a missing via_stack_code_pre.py in /tmp.
     - The kit's PCell library writes each preprocessed module to the temporary folder under a fixed name and deletes it after loading. signoff built two faults at once, and one KLayout run deleted the file that the other was reading.
     - Each KLayout run of the layout scripts gets its own temporary folder (TMPDIR, in layout/common.py). Three layout runs started together then all passed.

Drawn dividers, comparator and supply monitor
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - pSD.b failed in the calibration divider's substrate ring.
     - The ring's side columns stood 0.3 um from its top and bottom rows, which left their p+ implants 0.24 um apart.
     - The gap is 0.4 um.
   * - The tap_ratio row ran its samples at tt only, and signoff noted that the resistors were typical in every run.
     - A row with samples runs at the typical corner unless it names its corners.
     - Each block's sampled row lists all three corners.
   * - Every layer of the supply monitor's divider failed DRC off grid.
     - A 190 um unit drawn as three segments gives segments of 63.33 um, off the 5 nm grid.
     - Each unit is four segments of 47.5 um. LVS merges the series segments into the schematic's one 190 um resistor.
   * - pSD.b failed between the supply monitor's PMOS units, and M4.d at its single-via stacks.
     - At 0.5 um apart the PCells' pSD pieces stood 0.14 um apart, and a single via leaves a Metal4 pad under the least area.
     - The PMOS units are 0.3 um apart, so the pSD merges, and the Metal4 pads are 0.4 um square.
   * - The monitor bench stopped with timestep too small at vref in one extracted sample.
     - vref carried only gate capacitance behind its 10 kOhm.
     - The bench carries the regulator's estimated wire loads on vref, nbias, nboost and ready.
   * - A supply ramp to vdd in 100 us read both monitor thresholds about 4 mV late on the extraction.
     - ready switches within one time step, and the 2 us step limit resolved vin to about 3 mV.
     - vin climbs at 1 mV/us through the thresholds with a 1 us step limit, which agrees with a 0.2 us run.
   * - A monitor stuck low, planted on the inverter's NMOS alone in a scratch copy, still passed the row.
     - The inverter's PMOS still pulled ready up.
     - The check was planted again with both inverter gates tied, and the run then gave no figure.
   * - The monitor's own runs took about 3.5 s each, eight times longer than the schematic's.
     - Magic leaves each rppd body as a net of its own, tied only by capacitors and signoff's 1e15 Ohm resistor, and ngspice's default solver factored these slowly.
     - The monitor bench selects KLU, with the same figures. A startup run of the whole regulator with the extracted divider took 164 CPU seconds with KLU and 174 with Sparse at tt. The regulator's benches keep the default, because KLU breaks .noise, which the comparator_noise bench uses.
   * - The monitor's hysteresis is 13 to 19 mV on the extraction, not the 25 mV that its divider ratios give.
     - Near 0.9 V of supply the comparator pair is short of headroom, so its trip level follows the tap's common mode.
     - The comments and the datasheet give the measured thresholds. ready still rises between 0.893 and 0.925 V over 10 samples at each corner, and no figure rests on the hysteresis.
   * - The feedback divider's bench crashed ngspice with free(): invalid size.
     - A vector made in .control was named fb, as the node vector of the operating point is.
     - The vector has another name.
   * - LVS of the feedback divider found 36 rppd against 33, with one vss node on an rppd end.
     - The dummy segments of each dummy row were linked head to head in series instead of shorted.
     - Every head of a dummy segment drops to the substrate ring, so LVS drops them as shorted.
   * - M1.b failed 14 times at the corners of the feedback divider's substrate ring.
     - The tap PCells' Metal1 stops short of their ends and left notches of 0.16 um.
     - Each tap is covered by Metal1 over its full length.
   * - One mismatch sample of the extracted feedback divider sat 20 minutes in gmin stepping at its operating point.
     - Magic leaves each rppd body as a node held only by capacitors and a 1e15 Ohm resistor, and the matrix was close to singular.
     - The fb_codes bench sets rshunt=1e13, which moves the ratio at code 16 by about 1 ppm, and sweeps one decoded code in a single dc analysis.
   * - LVS of the comparator shorted the latch nodes to the SR latch's outputs.
     - Two abutted fingers of 0.13 um with different gates, drawn in one row by the shared row helper, overlap their Metal1 gate pads.
     - The latch and SR latch devices are single-finger rows, placed apart far enough for their gate stubs.
   * - LVS of the comparator found the pair's dummies and strips floating.
     - The common rail stopped at the jog column, short of the pair row's end.
     - The rail spans the whole row.
   * - DRC of the comparator failed M1.d at the foot stack, V2.a, V2.b and M2.b on a latch track, and pSD.b between PMOS units.
     - The foot stack's gate pads were under 0.09 um2, two Via2 of one net stood 0.14 and 0.39 um apart, and PMOS units 1.2 um apart left a pSD gap.
     - The pads are 0.36 um wide, the stubs line up or stand 0.41 um apart, and PMOS units are 1.48 um apart.
   * - The comparator's trip-point deck stopped with timestep too small at inn in 15 of 30 runs, and some decisions at 4 mV were wrong.
     - The solver stepped across a clock edge in one step of 131 ps and settled the latch on a decision that the input did not make.
     - Two idle pulse sources put breakpoints from 10 ps to 0.6 ns after every edge, and the clock is driven directly with 0.1 ns edges. Every run since has been clean.
   * - The trip-point deck read the input 3 mV off, and missed two ff samples in a window of 2.5 mV.
     - The input was read at the output's edge, where the latch's kickback moved it, and the hysteresis pushed the falling trip out of the window.
     - The input is read 10 ns before the deciding clock edge, and a second ramp starts just above the rising trip.
   * - The comparator's decisions leaned towards the previous one by up to 1.7 mV at ff, a hysteresis of 2.6 to 3.4 mV on the extraction, and one ff sample read an offset of 2.93 mV against 3 mV.
     - The SR latch's NANDs hung on the latch nodes, and the stored state loaded the two nodes unequally.
     - Equal inverters buffer the latch nodes and drive a NOR pair of the same eight devices. The hysteresis is 0.12 to 0.37 mV at every corner over 10 samples, and the trip points lie within -1.92 and +1.74 mV (comparator_trip bench, extracted).
   * - The comparator's own row took 12.4 CPU minutes, about 27 s for each of its 30 runs.
     - The trip-point deck ramps the input 0.25 mV a decision across 8 mV twice, about 54 us of transient.
     - The row's deck takes four decisions, 3 mV below and above 0.75 V by turns, and counts the wrong ones (2.1 CPU minutes for the whole configuration). The trip-point deck runs outside CI in make comparator-budget, for the datasheet.
   * - The preamp gain fell from 38.9 to 37.2 at tt once each pair half was drawn as two units of two fingers.
     - The narrower fingers (10 and 5 um) have less gain in the kit's model than single 40 and 20 um fingers. The load segments add about 0.6%.
     - Kept. The preamp noise referred to the tap rose from 82 to 91 uV rms on the schematic, still well inside the calibration's budget.
   * - With every block drawn, the start-up fall at ff_wcs_1p32V_85C rose to 10.7 to 18.5 mV over 10 samples (14.3 mV without mismatch), against 7.2 to 14.8 mV before, so the row startup_fall kept only 1.5 mV of its 20 mV.
     - Scratch runs swapped one extracted block at a time for its schematic, and then removed groups of the monitor's capacitors. The supply monitor's good track ran the length of its rows beside the sense and ready_n tracks, 19 and 20 fF each. The Miller coupling from ready_n delayed ready, and vout, which rises above 0.8 V under the clamp, peaked higher before the loop took over.
     - place_row takes an order for its tracks, and good runs nearest the row with a supply track beside it (2.4 fF to sense and to ready_n). The fall at ff_wcs is 12.7 mV without mismatch and 9.0 to 17.0 mV over 10 samples, 1.5 mV above the schematic monitor's. The rest comes from the other couplings of ready_n, 15 fF of it to ready through the inverter's own tracks, and is left.
   * - With the extracted feedback divider a startup run took 297 CPU seconds at tt, against 134 with the schematic dividers.
     - The 324 rppd body nodes and their 1243 capacitors slowed the default solver's factoring. Eliminating the body nodes by series combination gave no gain under KLU, nor did grounding every coupling capacitor under 0.1 fF.
     - The startup and reset_cycle decks select KLU, and a startup run then took 175 CPU seconds at tt with both dividers and the supply monitor extracted.

Trim schedule and CI time
-------------------------

The runs below are paired runs of the named deck at tt_1p20V_25C, started side by side so that the machine's speed was the same for both, with every block extracted. CPU seconds and timepoints are ngspice's own (rusage).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first cut of the trim_settle deck read the ramp settling against the output 4 us after the ramp, and its figures were 2748, 2254, 1572 and 1779 ns at tt, ss, ff and ff_wcs_1p32V_85C.
     - The final value of each segment is read just before the next event, and 4 us after the ramp the output was still moving at ff and ff_wcs, so the figure depended on where the segment ended.
     - cal_en comes 8 us after the ramp (2754, 2251, 1485 and 1160 ns), and the script fails any segment whose last 500 ns move by more than a quarter of its band.
   * - With the final values read by the startup script's window mean up to the next event, the exact test of the ramp settling read 2722 ns against 2703 ns.
     - The mean is weighted by time and so takes in the start of the next event's edge, which begins before the edge's midpoint, where the event is placed.
     - The final value is the mean over 200 ns ending 20 ns before the next event. The CI figures moved by 19 ns at most (the tap's one-code step at ff_wcs_1p32V_85C) against the earlier plain mean of the samples.
   * - Counted with the preamp output, the slowest one-code trial at ff_wcs_1p32V_85C settles in 1389 ns, a margin of 1.44 against the 2 cycles between a step and its strobe.
     - vout overshoots a one-code step by about 11% there and returns slowly, and the preamp's own pole adds about 90 ns to the tap's 1298 ns.
     - Kept at 3 cycles a bit, because vout and the tap, which the schedule is set by, hold a margin of 1.54. The trim_settle bench prints what is left at the strobe, at most 2.2% of a step over the four corners (ff_wcs_1p32V_85C, on a step of 8 codes, 0.17 of a code).
   * - With the search shortened to 19 cycles, a startup run at tt still took 57 CPU seconds for 6164 timepoints against 89 seconds for 9601 before.
     - The bench clock's input cell, an sg13g2_buf_1 whose only load was the bridge, switched in tens of picoseconds, and the solver took about 25 steps through each of its edges on the matrix of the whole regulator. Held idle for 16 us the deck took 2263 timepoints with the clock running and 680 with it stopped. Clock edges of 50 ns (2282) or 1 ns (2220), 30 fF on the cell's output (2936) and trtol=20 (2263) did not help.
     - The clock reaches its bridge through its 1 kOhm alone (999 timepoints idle). A startup run took 27 CPU seconds for 3323 timepoints, with every figure at tt within 0.01 mV. The quiescent current fell from 17.041 to 17.016 uA, the cell's own switching current.
   * - With the clock's input cell removed, every mismatch sample of the startup rows read differently, and the worst start-up fall moved from 17.0 mV (ff_wcs_1p32V_85C) to 17.4 mV (ss), although the runs without mismatch moved by 0.5 mV at most.
     - The kit's mismatch is drawn for each device as ngspice expands the netlist, and the cell's four devices stood before the regulator's, so every sample is a new draw of the same statistics.
     - Kept. The 44 startup runs were run again with the cell in place and the search of 19 cycles, so on the earlier draw. Against the CI run of 94add7d no sampled figure moved by more than 0.01 mV in calibrated_output and startup_peak, 0.37 mV in startup_fall and 0.015 points in untrimmed_error.
   * - Without mismatch the start-up peak and fall at ff_wcs_1p32V_85C rose by 0.52 and 0.51 mV once the clock's input cell was removed. With a 10 ns step limit each of the two gave its 40 ns figures within 0.02 mV, so the move is not a numerical one.
     - The co-simulated logic takes its reset state at its first clock edge. With the cell, which is powered from vin, that edge came only once vin had passed about half the supply, and the trim outputs sat near 0 V until then. Without it the first edge comes at 0.5 us, and the trim code is 16 for the whole ramp, as the flip-flops held in reset would give.
     - Kept, as the nearer model of the logic at power-up. The other corners moved by 0.13 mV at most.
   * - A 100 ns step limit in place of the 40 ns print step saved 5% of a startup run and 12% of a reset_cycle run.
     - Between clock edges the step grows to its limit, which matters most where the code is held for long.
     - Kept for reset_cycle, whose figures moved by less than 0.01 mV. Not kept for startup, where the start-up fall and peak moved by 0.13 mV for the 5%.
   * - The quiescent current read 17.04 uA from 2 to 4 us after done against 16.98 uA 10 us after it.
     - The supply current counts the current that charges the 500 pF load, and vout is still settling after the last trial and the release of the calibration divider. Read over 1 us, the figure is 16.58, 16.95, 17.02 and 17.01 uA from 0.5, 1, 2 and 3 us after done.
     - Kept from 2 to 4 us after done, where the difference is 0.4% of the figure.

Supply edges
------------

The supply-edge design is not part of the regulator yet. It is kept on the branch supply-edges, because its last version still rings for more than 3 us after cal_en at tt and ff_wcs_1p32V_85C with every block extracted, so that the trim_settle bench refuses its enable segment. The runs below are scratch runs of the ramp_fast, brownout, line_step, startup and trim_settle decks, and two CI runs of that branch, with no mismatch and 0.1 mA unless stated. Most are on the blocks' schematics (``signoff sim --schematic``) on copies of the project with one change each. Figures are given as tt / ss, or at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Before any change, a line step of 0.24 V in 1 us moved vout by +107 / -182 mV at ss and +96 / -161 mV at tt at 0.1 mA.
     - At 0.1 mA the pass device is in weak inversion, and the gate is tied to vout by Cc and to vin only by Cgs. The light-load tail slews the gate at about 0.17 V/us, slower than the step, so the step goes straight into vsg.
     - The gate follower (ip/gate_follower.spice on the branch) puts about 8 x 2.3 pF x dvin/dt into the gate, sourced on a rising supply and sunk on a falling one, from a class-AB input node biased at 0.1 uA. The step moved vout by +35 / -44 mV at ss. Nothing is added to the gate but two drains.
   * - With the follower alone, a 1 us ramp still peaked at 1.0 V at tt and ss, and slow ramps of 30 and 100 us fell 30 to 40 mV at tt and ss (``make ramps`` on that design).
     - The reset clamp passed about 60 times the OTA's sink only while fb sat below vref, so vout lagged a fast ramp and the boosted OTA pulled the gate down at ready. In slow ramps the follower's sourced current fought the clamp's pull-down.
     - The follower's outputs are open until ready. The release path became its own block (ip/soft_start.spice on the branch), described in the rows below.
   * - A soft start from vref through 250 kOhm on 2 pF, with ss tied to fb until ready, left vout at 0.13 to 0.5 V for 5 us at ss after a 1 us ramp.
     - The divider's tap tree passes fb through PMOS alone, and lets go of fb below about half a volt of output when slow and cold. ss then pulled the floating fb up to 0.64 V through its gate, and the loop released on a false fb.
     - The resistor to vref is switched off until ready, and 0.1 uA pulls fb low until ready, so every user of fb reads a low output as low.
   * - With the reset clamp's PMOS switch between the gate and the diode, the gate did not reach the diode's level in a brown-out at ss.
     - The diode's node sat near 0.3 V, where a PMOS switch with its gate at 0 V does not conduct when slow and cold.
     - The switch sits at the diode's vin end, and the pull-down reaches the gate through an NMOS switch.
   * - A reset clamp whose pass current is 62 to 125 times a constant pull-down of 6 to 24 nbias units carried the 1 us ramp, but let vout follow vin to 0.94 to 0.99 V as a brown-out ended.
     - In the dip the pass device sits in triode with vout a few millivolts under vin. When vin rises again the same gate voltage passes its whole saturated current.
     - A pair on fb and vref returns current into the gate once vout nears 0.78 V, so in the dip the pass device carries the load in saturation. The brown-out's peak after the dip fell to 0.82 to 0.86 V.
   * - With that pair, a 10 us start-up fell 53 mV at tt. More current in the pair made it worse (91 mV at tt and ss with 24 tail units), less current let vout pass the limit (peak 0.86 V and fall 81 mV at ff with 3 tail units).
     - The pair acts through the clamp diode, which carries only about load / 125 at the limit, so the little loop's pole sits near 0.4 MHz while its crossover lies above it. The limit level also drifted with vin, because the reference side's drain sat at vin and the fb side's at a diode.
     - The reference side gets a diode load matched to the fb side's. The level then held (fall 4.1 / 4.7 mV, 7.4 mV at ff), and the fb side was made 1.75 times wider for a level near 0.78 V, between a small fall at start-up and a small gap in a brown-out.
   * - A soft start buffered by a 0.2 uA follower, so that ss would not load fb, fell 85 to 280 mV at start-up and put 7 to 15 mV of offset on the output at ff.
     - The follower could not track fb before ready at that current, and its two sides sat at different drain voltages.
     - Dropped for the passive soft start with wide transmission gates and 0.5 pF, whose only load on fb is that capacitance.
   * - With the supply-ramp boost removed, a 10 us start-up fell 26 mV at tt at the end of the ramp. Switched in at once at ready, the boost made a start-up fall 67 mV at ss.
     - The follower's input node moves by about n Ut ln(1 + Cd dvin/dt / I0) during a ramp (40 mV at 0.12 V/us) and returns that charge into the gate once the ramp stops, and without the boost the OTA corrects it at its light-load tail. Switched in at once, the boost multiplies the OTA's small imbalance at ready.
     - The boost is kept, and reaches its switch through 250 kOhm on 2 pF, so it comes in over about 0.5 us after ready. The fall is 5.2 / 4.6 mV, 9.4 mV at ff.
   * - A brown-out's falling edge took vout about 64 mV down before the supply monitor's ready fell, at tt.
     - As vin falls the pass device loses drain-source voltage, and with it current, faster than the loop can lower the gate.
     - The follower's sink was mirrored 9 times against 8 for its source. The dip was 88 / 89 mV, and 92 mV at ff_wcs_1p32V_85C. The extra unit's 0.1 uA of rest current moved the untrimmed output up by about 0.4%.
   * - With every block extracted, the brown-out dip at ff_wcs_1p32V_85C was 103.7 mV, over its 100 mV, 88 mV of it before ready fell.
     - The extracted follower injects about 10% less than its schematic, and at the fast corner the falling edge reaches the pass device's low-headroom region while the loop is still in charge.
     - The sink is mirrored 10 times, two bias units sourced into the source side cancel its extra rest current, and cd is 10% larger (41.1 um square). On the schematic the dip at ff_wcs_1p32V_85C fell from 92.0 to 77.6 mV and the line step's fall rose from 47 to 61 mV at tt. A larger cd alone (20%) raised the dip at tt to 95 mV through the charge the input node returns after the edge.
   * - The first CI run of the design failed trim_settle at ff_wcs_1p32V_85C: vout crept up by 2.7 mV from 11 to 21 us, and the settling script refused the drifting segment. On the schematic the same corner read 5979 ns for ramp_settle, 1813 ns for enable_settle and 1425 ns for trial_settle, against 3333, 1333 and 1333 ns.
     - Three causes, found one at a time. The ramp boost's diode lets its 5 pF discharge as 1/t after the ramp, so the OTA's tail kept falling for 10 us, and any steady current into the gate turned into an offset that followed the tail. The follower put such a current there: its sink outputs, at 2 um with their drains near vin when fast and hot, sank about 0.2 uA more than the source side through drain-induced barrier lowering, and its output switches in series left the source side no headroom. And ss, 500 kOhm away from vref, took the input pair's transients as reference steps (trial_settle 840 ns with ss tied to vref). The comparator's tails switching on nbias also moved the follower's rest currents apart at cal_en (enable_settle 1052 ns with the follower disabled).
     - 0.1 uA drawn from the ramp boost's input, sink outputs at 0.5 / 4 um, the follower's outputs switched by shorting its mirrors' gates, ss tied to vref about 0.7 us after ready, and nbias filtered over about 0.3 us for the follower's bias. On the schematic at ff_wcs_1p32V_85C: 2878, 660 and 838 ns.
   * - The first filter on the follower's bias (0.5 pF through a 10 um NMOS) let a 1 us ramp peak at 0.90 V at ff and 0.91 V at ff_wcs_1p32V_85C.
     - The filter's capacitor drew its charge from nbias while the supply ramped, and ready came only with the ramp's end, at 1.32 V.
     - A quarter of the capacitance through a 40 um device (peak 0.807 V).
   * - The first CI run also failed startup_fall in two samples at ss (21.0 and 20.2 mV).
     - The fb bleed of 0.1 uA pulled fb 60 mV under the tap through the tree's PMOS at ss before ready, so at the release fb jumped and the OTA took it for a rise of vout.
     - 25 nA (fall 13.9 and 11.2 mV in the same two samples, rerun with the bleed alone changed).
   * - The first CI run read psrr_1m 1.5 dB under the earlier design at ss (10.9 against 12.4 dB, extracted, paired).
     - With ss 500 kOhm from vref the extracted couplings onto ss and the input pair's capacitance put supply ripple on the reference (0.7 dB), and the follower's own path lags at 1 MHz (0.35 dB).
     - The bypass of ss. On the schematic, paired with the earlier design, psrr_1m reads 12.3 against 12.2 dB at ss.
   * - One variant (fb side 1.5 times wider, sink mirrored 8 times) stopped the brownout deck at tt on a too small timestep at vref as ready fell.
     - Not found. The same deck ran at ss and ff.
     - Not kept. The design as landed runs the deck at every corner.
   * - With every block extracted the last version still rings after cal_en: vout moves by about 0.4 mV over 3 us at tt and ff_wcs_1p32V_85C, and the settling script refuses the segment (drift of 0.084 and 0.12 mV in the last 500 ns against 0.083 mV allowed). The brown-out's dip reads 99.0 mV at ff_wcs_1p32V_85C, against 92.5 mV on the schematic. Without the ramp boost's sink the drift is 0.082 mV at tt.
     - Not found. The schematic of the same design settles after cal_en in 582 ns at tt and 660 ns at ff_wcs_1p32V_85C.
     - Open. The regulator keeps its earlier blocks, and the three benches run on them (datasheet, section Supply transients).
   * - With the follower's outputs given a dead zone (1.5 times its bias current subtracted ahead of each output mirror, so that nothing flows into the gate at rest), the enable segment settled in 705 to 797 ns at the four corners on the schematic, but trial_settle read 1502 ns and ramp_settle 3926 ns at ff_wcs_1p32V_85C, and the brown-out's dip 105 to 110 mV.
     - The dip loses the first part of each edge to the dead zone. The slower trials at ff_wcs_1p32V_85C were not explained.
     - Not kept.
   * - With the follower's bias filter made 20 times slower (2.4 pF), the enable segment drifted before cal_en instead, because the filter was still charging 8 us after the ramp. With a switch that charges it until ready besides, the enable segment settled (690 to 821 ns with every block extracted) and the brown-out's dip fell to 80 mV at ff_wcs_1p32V_85C, but ramp_settle read 5.4 to 5.7 us at tt and ff_wcs_1p32V_85C and a 1 us ramp peaked at 0.926 V at ff_wcs_1p32V_85C.
     - The charging switch loads nbias while the supply ramps, and the follower's bias then moves for microseconds after ready.
     - Not kept. Scratch runs of the extracted blocks with the filter changed in their netlist alone.
   * - With the follower's outputs made symmetric (8 and 8 units, no bias units sourced, the first capacitor), the enable segment still drifted at tt, ss and ff_wcs_1p32V_85C (0.083, 0.080 and 0.123 mV), and the brown-out's dip rose to 112 mV at ff_wcs_1p32V_85C. With the follower disabled the extracted branch settles after cal_en in 989 ns at ff_wcs_1p32V_85C, but reads 1492 ns for trial_settle and 3683 ns for ramp_settle there.
     - Two causes remain besides the follower. The ramp boost's input node now discharges linearly through its 0.1 uA sink, and the boost takes about 3 us to die away after the ramp, during which the OTA's offset moves by about 2 mV. The trials at ff_wcs_1p32V_85C are slower by about 190 ns than on the earlier blocks, with the soft start's reference tied to vref, which leaves the drawn gate wiring of the two new blocks and their drains on the gate to look at.
     - Open.
   * - Taken apart on the extracted branch at ff_wcs_1p32V_85C (trim_settle, each change alone in the netlist): the follower detached from the gate gives ramp_settle 1122 ns and trial_settle 1360 ns; detaching the soft start as well gives 1329 ns; tying ss to vref directly instead gives 1354 ns; leaving out the ramp boost's sink gives 1406 ns.
     - The earlier blocks settle a trial in 1298 ns there, 2.7% inside the 1333 ns that the trim schedule allows, so any new load on the pass gate or the reference takes the row over. With the follower on the gate but disabled, its two always-on bias units put 0.2 uA into the gate, and the OTA's offset then follows the ramp boost's decay (ramp_settle 3683 ns).
     - Open. The follower needs outputs with no current at rest that still carry the start of an edge, and the light-load trial settling at ff_wcs_1p32V_85C needs more margin than the trim schedule leaves now.

Model
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model's droop was 12.5% under the transistors' at tt (0.118 against 0.135 V), with one lag on the OTA's output whose time constant followed the tail.
     - The boosted tail sped the model's lag up at once, while in the transistors each mirror must first charge its own gates, and the sink side starts near zero current.
     - Each side of the pair has its own lag, whose time constant follows the current that the side carries. The constants come from steps of fb at the base tail and with the 5 mA boost. The error fell to 3.0% at tt and at most 5.3% at the four corners.
   * - The state-dependent time constant, written as tau times ddt, stopped the load step with a too small timestep.
     - OpenVAF makes an implicit equation of a time constant that depends on the state it multiplies.
     - The lag is written as ddt of the integral of the time constant over the current, a charge, which is explicit.
   * - The boost in the model rose 8 ns ahead of the transistors' during a load step.
     - A fixed boost delay had been read from a fast step to a large sense current, where the sense diode is fast. At the few microamps of light load its gate capacitance makes it much slower.
     - The sense diode is a node of the model with its measured capacitance (0.4 pF) and the diode law fitted to the bias core's sweep.
   * - The replica's share rose by about 13% more than the transistors' when vout dropped.
     - The share was taken from the pass current with its Early factor, but the replica's drain sits on the sense node and does not follow vout.
     - The share is taken from the channel current, and the replica ratio is fitted against it.
   * - The pass current of the model was 5 to 14% high above 7 mA with vout under 0.7 V.
     - The inversion law had no mobility reduction, and the Early voltage was read between 0.8 and 0.7 V only.
     - A mobility-reduction term, and the Early voltage read between 0.8 and 0.65 V, the range of the droop.
   * - The sense diode's fit at ff_1p32V_85C and ff_wcs_1p32V_85C ended on n_diode = 1.00, the edge of its grid, and the bench accepted it. Its rms error was computed and never checked.
     - Fast and hot, 0.3 uA puts about 26 mV (under 1 Ut) on the diode, whose drain is its gate, so the lowest points of the sweep are out of saturation and read a local n of 0.63. A grid opened below 1 only moved the fit to n = 0.94 with an rms error of 0.040, over the bound.
     - The diode is fitted where its voltage is 4 Ut or more, which gives n_diode = 1.03 inside the grid, and any fit that ends on a grid edge or whose rms error exceeds its bound now fails the model bench.
   * - The logic bench's searches ran on the model's Verilog-A defaults.
     - The bench was given no netlist, so it had no blocks to characterise.
     - signoff gives a bench that lists its cells the header and netlists of the typical corner even with no_corners, so the logic bench lists the five blocks that the characterisation decks use and sets its own card.
