Design review
=============

The plan was reviewed before design work began. Each case below was worked by hand or with a small numerical model against the plan, no circuit was simulated for it, and the plan was corrected before the blocks were designed. No limit of the specification was changed by the review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop stability. A tail current near 6 times the base with a large Rc put the 0.1 mA crossover near 3.9 MHz, far above the output pole (below 1 MHz), and gave 11 to 44 degrees of margin at 5 mA.
     - serious
     - The crossover is held below the output pole by the OTA transconductance alone (2 uA tail, B = 1, Cc = 10 pF). Rc (about 1.5 kOhm) only moves the right-half-plane zero. The replica boost makes the tail track the pass device transconductance (N/K about 125).
     - loop_gain bench, row phase_margin at 0.1 mA and 5 mA at every corner, with the crossover printed beside it
   * - R2
     - Supply rejection. With matched OTA output mirrors the pass gate does not follow vin, so rejection is about (15/16) A_OTA, which was 28.6 dB at 5 mA.
     - serious
     - Budget 46 dB or more for (15/16) A_OTA at 5 mA with the boosted tail, using long output devices.
     - psrr bench, row psrr_1k
   * - R3
     - The startup run ended before the quiescent window, so iq_ua had no samples, and calibration settling to cycle 40 needs 50 us after reset.
     - serious
     - The startup run lasts 56 us, vout_cal and iq_ua are means over 50 to 54 us, and the search takes 30 cycles. Since F17 the run lasts 33 us, both are means from 2 to 4 us after done, and the search takes 19 cycles.
     - startup bench, rows quiescent and calibration_cycles
   * - R4
     - A model with a linear transconductance and no gate capacitance gives a droop 13 to 20% below the transistors.
     - serious
     - The model carries the OTA current limit (tanh), the pass array gate capacitance, the boost cap and the replica delay. The delay proved to sit in the OTA's mirrors more than in the replica, and each side of the pair has its own lag.
     - model bench, row model_droop at every corner: 3.0 to 5.3% against the extracted core (model bench runs of 2026-12-21)
   * - R5
     - The boost cap acted on the tail, so a gate at ground during start-up drew 0.6 to 1.25 mA through the replica.
     - minor
     - An NMOS in series with the sense diode caps the replica branch near 60 uA.
     - startup bench (startup_peak, quiescent), bias_start bench
   * - R6
     - The trim step is 0.42%, not 0.33%, and truncation is one-sided, so the accuracy sum was 1.19 to 1.24%.
     - minor
     - Preamp input devices of 50 um2 and a preamp gain of 10 or more bring the sum near 1.05%.
     - startup bench, row calibrated_output with 10 samples at each corner
   * - R7
     - Fine segments one sixteenth of a unit long carry the full contact heads, so code 16 read 0.3 to 0.6% high.
     - minor
     - Every unit is 16 identical segments in series.
     - startup bench, untrimmed_error at every corner
   * - R8
     - The quiescent sum left out the replica current and its share of the tail (4 to 8 uA).
     - minor
     - Added to the budget.
     - startup bench, row quiescent
   * - R9
     - At 1.08 V only the PMOS of each transmission gate conducts, which put a pole near 11 MHz at fb.
     - minor
     - Gates sized for a fb pole above 50 MHz at the slow corner.
     - loop_gain bench at ss_1p08V_m20C
   * - R10
     - An ideal 0.1 mA load pulled vout to about -0.8 V before the pass device conducted.
     - minor
     - The bench load current falls to zero as vout approaches 0 V.
     - startup bench
   * - R11
     - In dropout at the fast corner vout rises 0.13 V/us, so the OTA must move about 6 pC of gate charge within 0.3 us once it wakes.
     - minor
     - The capped boost of 60 uA slews the gate in about 0.1 us.
     - startup bench, row startup_peak
   * - R12
     - The CPU budget left out planted faults, the drawn blocks and the flow, and a fault on a sampled startup row reruns 33 runs.
     - minor
     - Budget per configuration, with circuit faults aimed at short benches.
     - wall time of CI, recorded in the README

Found to hold: the loop sign with fb on the non-inverting input, the search direction, the trim end points (0.750 and 0.853 V), the highest search voltage (about 0.83 V), settling at each trial, the calibration divider ratio (3 sigma under 0.1%), leakage at ff and 85 C against the 0.1 mA load, and headroom at ss, -20 C and 1.08 V.

Review of the first cut
-----------------------

The first cut was simulated again at the crossings of the specification's ranges, with 10 fixed-seed mismatch samples where a row is sampled. Each finding below was mended in the circuit before the core was drawn, and no limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Start-up peak at ff MOS with wcs passives, 1.32 V and 85 C: 0.878 V without mismatch and 0.875 to 0.884 V over 10 samples, 5 of them above 0.88 V. The loop stays open until vin nears 0.86 V, and the 1 uA light-load tail then slews the pass gate no faster than vin ramps.
     - serious
     - While en (the power-on reset) is low, a PMOS switch in the OTA clamps the pass gate one diode drop below vin with a diode of 16 pass fingers. The pass current is then limited during the supply ramp, so the loop keeps vout under control with the gate near its working point.
     - startup bench, rows startup_peak (10 samples at the three corners) and startup_peak_crossed (10 samples, ff MOS with wcs passives), and calibrated_output at ss, which a first form of the fix failed
   * - F2
     - PSRR at 1 kHz at ff MOS, 1.08 V and 85 C: 42.2 dB. The loop's DC gain at 5 mA was 55.9 dB there against 70.7 dB at ss, 1.32 V and -20 C, because the output cascode of the OTA was in triode.
     - serious
     - Wider sink, diode and cascodes in the OTA's NMOS output mirror, and a cascode bias diode four times the sink density.
     - psrr bench, rows psrr_1k at every corner and psrr_1k_low_supply (ff at 1.08 V)
   * - F3
     - The phase margin was shown at 0.1 and 5 mA only, while the adaptive tail moves the crossover with the load.
     - minor
     - The loop gain is swept at 0.1, 0.3, 1, 2 and 5 mA at the three corners, and the margins are tabled in the datasheet.
     - ``make margins`` (loop_gain bench), datasheet section Stability
   * - F4
     - The comparator's noise cannot be seen in transient, and there was no estimate of it.
     - minor
     - The preamp's input-referred noise is estimated from .noise, and the calibration's error budget (trim step, offset from mismatch, noise) is given in the datasheet as an estimate.
     - ``make comparator-budget`` (comparator_noise bench), datasheet section Calibration accuracy

Review of the drawn core's records
----------------------------------

The records of a clean CI run of the drawn core (every corner, 10 samples where a row asks for them) were read against what each row claims. The findings below were mended in the circuit, the benches and the scripts, and no limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F5
     - Start-up not monotonic. While rst_n was low vout rose under the gate clamp and fell back, by 182 to 201 mV at tt, 70 to 83 mV at ss and 84 to 198 mV at ff and ff_wcs.
     - serious
     - The clamp is two pass fingers, so the pass current exceeds the load before the supply is ready, the clamp is released by the supply monitor's ready signal rather than rst_n, and a supply-ramp boost of the OTA tail keeps vout within about 10 mV of 0.8 V for the rest of the ramp.
     - startup bench, own row startup_fall (20 mV at most, 10 samples at tt, ss, ff and ff_wcs), rows startup_peak and startup_peak_crossed
   * - F6
     - Every row was labelled schematic by signoff, because the comparator, both dividers and the kit's buffer cells had no layout (CI run of 4333d42).
     - serious
     - The comparator, the feedback divider, the calibration divider and the supply monitor, which was added for F9, are drawn with the matching that each needs, one gdstk file a block, and each is signed off on its own configuration of kind analog with one row on that block alone. The regulator's benches simulate their extraction, and the kit's buffer cells from the kit's own layout.
     - signoff/comparator.toml, signoff/feedback_divider.toml, signoff/cal_divider.toml and signoff/supply_monitor.toml (DRC, LVS and their rows), and the regulator's run, in which no cell is simulated from its schematic
   * - F9
     - With the supply up and rst_n low the clamp passed 68 / 54 / 95 uA at tt / ss / ff against the 0.1 mA load, so vout fell for as long as reset lasted. Only the bench's early release of rst_n bounded the fall.
     - serious
     - rst_n reaches only the state machine. supply_monitor compares 5/6 of vin (6/7 once ready) with vref and releases the clamp once the supply passes about 0.90 V, whatever rst_n does.
     - reset_cycle bench (rst_n held 50 us past the ramp, then a warm reset of 20 us), own rows reset_held, reset_warm, reset_calibrated_first and reset_calibrated_second at every corner
   * - F10
     - The startup figures could not show that the search ran. A record with vout frozen at its code-16 value read 4 cycles and passed, and a record flat from before reset read 0 cycles.
     - serious
     - The startup bench records done and trim[4:0]. scripts/startup_figures.py fails unless done rises exactly once after reset, cal_clk strobes exactly five times, the trim code moves during the search and vout settles after reset, and it prints the final code and the start-up fall.
     - tests/test_startup_figures.py (dead trim bus, flat record, done twice or never, four or six strobes, a known final code, known dips in both orders), and every startup run in CI
   * - F11
     - bias_restart started with uic and five nodes set, a supply step with no rise time. With the start-up device cut the core still reached 1.038 uA at tt and 1.575 uA at ff, and the datasheet's claim that leakage starts it there had no record.
     - serious
     - The held state is reached through an operating point, with a bench clamp on nbias released by a source with a 5 ns edge. The fault startup_branch_held_off is caught at ss only. At tt and ff the faulted core restarts from the off-current of its ratio units, which the records of the clamp runs show (datasheet, section Start-up).
     - bias_restart bench, own row bias_restart, fault startup_branch_held_off
   * - F12
     - The logic bench ran its searches on the model's Verilog-A defaults, numbers typed in rather than taken from the blocks.
     - serious
     - The logic bench lists the five blocks that its characterisation uses, so signoff gives it the typical corner's header and netlists although it has no corners. It runs the model bench's characterisation on them, writes the card that its searches load, and fails without a figure when the characterisation fails.
     - logic bench, row logic_bench, fault sar_keep
   * - F13
     - The model bench accepted clipped fits. At ff and ff_wcs n_diode was exactly 1.00, the edge of its grid, and the rms error of a fit was never checked.
     - minor
     - A fit whose best point lies on its grid's edge, or whose rms error in log current is over 0.03 (0.1 for the replica's cap), fails the model bench. The sense diode is fitted at 4 Ut and above, where its drain, tied to its gate, keeps it in saturation, and n_diode is then 1.03 at ff. A grid opened below n = 1 was tried and gave 0.94 with an rms error of 0.040.
     - tests/test_model_bench.py, model bench at every corner
   * - F14
     - Figures that the records contradicted: a 1:125 replica (the effective ratio is 64 to 68 at 0.1 mA and 90 to 124 at 5 mA), a light-load tail of about 1 uA (3.5 / 2.7 / 4.8 uA), a replica cap near 60 uA or of 70 / 44 / 107 uA (the largest sense current is 74.5 / 46.1 / 119 uA), and a margin that rises with the load at every corner (at tt it falls from 89.0 degrees at 2 mA to 84.3 degrees at 5 mA).
     - minor
     - The figures were corrected in the datasheet and the README from the model bench, which now prints the pass-to-sense ratio at 0.1 and 5 mA, the tail at 0.1 mA and the largest sense current, and from ``make margins``. At ss the 5 mA load draws 40.6 uA of the 46.1 uA cap, which the datasheet states.
     - model bench (replica ratio, tail and cap at each corner), ``make margins``

Review of the plan for supply edges and CI time
-----------------------------------------------

The records of a clean CI run of the drawn blocks were read for the cost of each bench, and the trim search was worked by hand against the settling of the loop. The findings below were mended in the logic, the benches and the scripts, and no limit was changed. The supply-edge findings (F16, F19 to F21) came from runs of 94add7d with the startup deck's supply changed, and B6 to B9 from the plan's own review. They are open: the three benches that show them and the targets ``make ramps`` and ``make montecarlo`` are in the project, and the design that mends them is kept on the branch supply-edges until it settles within the trim schedule (design notes, section Supply edges).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F17
     - CI took 37 to 43 minutes and 256 to 291 CPU minutes on 8 cores, over its aim of 30 minutes, and would pass the 120-minute limit on 2 cores. The four reset_cycle runs started after the 44 startup runs.
     - serious
     - The search takes 19 cycles instead of 30, each wait set by the trim_settle bench with a margin of 1.5 or more. The startup and reset_cycle transients end 0.5 us after windows that follow done. The bench clock reaches its bridge without an input cell, and reset_cycle takes time steps up to 100 ns. The final clean CI run took 9.5 minutes and 63 CPU minutes here (8.2 and 51 in an earlier run of the same design), against 18.0 minutes and 124 CPU minutes for 94add7d on the same machine. The reset_cycle runs, the longest, end before the last startup runs.
     - README, section CI time (``make cost`` on the run folders of a clean CI run)
   * - F18
     - The first trial of the search moves the live output by about 3% (to 0.775 V at every corner) for the whole first bit, and a warm reset repeats it. No limit is broken, but the datasheet did not say so.
     - minor
     - The datasheet states the swing (section Operation). The trial at code 8 now lasts 3 cycles instead of 4.
     - datasheet, section Operation, and the startup and reset_cycle records in doc/startup_tt.png and doc/reset_cycle_tt.png
   * - B10
     - A search set by the loop's settling (about 19 cycles) and windows that follow done shorten the startup transient from 56 to about 33 us, but reset_cycle keeps its 50 us hold and 20 us warm reset, so the hand estimate was 187 CPU minutes against a budget of 180. A larger maximum time step does not pay, because the bench clock's edges set the time steps.
     - serious
     - The budget is 25 minutes and 180 CPU minutes for the CI work. The clock's edges cost most of the time steps through the input cell that they drove, and the cell was removed. The final run took 51% of the CPU time of 94add7d on the same machine (41% in an earlier run of the same design), where the estimate gave 73%.
     - README, section CI time (``make cost`` on the run folders of a clean CI run)
   * - F16
     - A 0.24 V line step in 1 us at 0.1 mA moved the output +107 / -182 mV at ss (8 to 10 mV at 5 mA).
     - serious
     - Open. On the branch a gate follower puts about 18 pF x dvin/dt into the pass gate, and the step moves the output by 67 mV at most (extracted).
     - line_step bench at every corner and both loads (``make transients``; datasheet, section Supply transients)
   * - F19
     - A 1 us supply ramp at ss peaked at 1.015 V and then fell to 0.51 V.
     - serious
     - Open. On the branch a soft start releases the loop from fb and a reset clamp with an output limit carries the ramp until ready (peak 0.808 V, extracted).
     - ramp_fast bench at every corner; ``make ramps`` at 1, 10, 30 and 100 us
   * - F20
     - A brown-out to 0.8 V with 1 us edges took the output to 0.45 to 0.57 V in the dip and 0.94 to 0.98 V after it.
     - serious
     - Open. On the branch the reset clamp's limit holds the pass device saturated at the load through the dip (dip 99 mV at most, peak after 0.867 V, extracted).
     - brownout bench at every corner
   * - F21
     - In an unseen mismatch sample at ss (seed base 1000, sample 10000027) vout followed vin under the clamp to 0.851 V and fell 74.9 mV when the loop took over.
     - serious
     - Open. ``make montecarlo`` runs 30 samples at tt, ss and ff from seed base 1000, and its table is in the datasheet.
     - ``make montecarlo`` (startup bench, 30 samples a corner, seed base 1000)
   * - F22
     - README: "never falls back". False on 1, 30, 100 us ramps; at fast NMOS, slow PMOS, -20 C; with a supply-tracking reference.
     - minor
     - Narrowed to the 10 us ramp at listed corners.
     - startup_fall; ``make ramps``; other cases not run
   * - B6
     - A capacitor from vin to the gate as large as Cc would halve the light-load output pole, and an unbiased detector never conducts for a 0.24 V step.
     - serious
     - On the branch the follower injects a current from its own class-AB node biased at 0.1 uA, and adds only drains to the gate. Its light-load phase margin was 56.3 to 69.5 degrees on the schematic.
     - loop_gain at 0.1 mA at every corner and ``make margins``, once the design is in the regulator
   * - B7
     - A soft start from the reset value turns the pass device off at release, and a release that waits for vout never comes into 5 mA.
     - serious
     - On the branch ss follows fb until ready and then moves to vref. The release stays on ready.
     - startup_fall and startup_peak; ``make ramps`` with a start-up into 5 mA
   * - B8
     - A brown-out to 0.8 V runs for about 10.6 us in the monitor's not-ready state, and the ramp boost came in at once at ready.
     - serious
     - On the branch the clamp and its limit set the not-ready state, and the ramp boost reaches its switch through an RC of about 0.5 us.
     - brownout bench (ready low through the dip)
   * - B9
     - A clamp that keeps the gate off the rail in dropout has no room at ss, 1.08 V and 5 mA, where the gate regulates near 0.4 V.
     - serious
     - Open. Dropout sensing from vin - vout is not built on the branch either. There the reset clamp and its limit are switched off at ready and leave only drains on the gate.
     - psrr_1k at every corner and psrr_1k_low_supply; load_step at ss
