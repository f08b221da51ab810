hutch-vreg datasheet
====================

hutch-vreg is an output-capacitorless LDO for 0.8 V at 0.1 to 5 mA from a 1.08 to 1.32 V supply, in IHP SG13G2 with sg13_lv devices. A three-current-mirror OTA with an NMOS input pair drives a PMOS pass device. A one-finger replica of the 125-finger pass device feeds its current into the OTA's tail, so the tail is 2.7 to 4.8 uA at 0.1 mA and grows to about 50 uA at 5 mA and during fast load steps. A supply monitor clamps the pass gate until the supply is up and boosts the tail while the supply ramps, so the output is regulated whenever the supply is up, however long the power-on reset lasts. At power-up a state machine trims the feedback divider against a 0.75 V reference by a successive-approximation search and then powers the comparator down. Every analog block is drawn, and every transistor figure on this page comes from the blocks' extracted layouts (capacitance only), with the logic's buffer cells taken from the kit's own layout and estimated wire loads on the nets between blocks. The long load-step records come from a Verilog-A model whose parameters are taken from the extracted blocks at the same corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vin
     - supply
     - 1.08 to 1.32 V, also the supply of the trim logic
   * - vss
     - supply
     - ground
   * - vout
     - output
     - regulated 0.8 V, 0.1 to 5 mA, on-chip load up to 500 pF
   * - vref
     - input
     - 0.75 V reference from the system, through up to 10 kOhm
   * - clk
     - input
     - 1 MHz clock for the trim search
   * - rst_n
     - input
     - reset of the trim state machine, asynchronous and active low. The output stays regulated at code 16 while it is low, and a new search runs after each release
   * - done
     - output
     - high once the trim code is final

Between the analog top (ip/regulator.spice) and the state machine (rtl/sar_trim.sv) the trim code trim[4:0], the comparator enable cal_en, its strobe cal_clk and its decision cal_out are exchanged. The state machine's outputs reach the analog side through sg13g2_buf_2 cells powered from vin.

Operation
---------

In regulation, fb is 15/16 of vout at code 16 and the OTA holds it at vref. The OTA's output current is limited to its tail current. At 0.1 mA the tail is the base current of the bias core plus the replica's share, 3.5 uA at tt, 2.7 uA at ss and 4.8 uA at ff (model bench). When the load rises, vout falls, the OTA pulls the pass gate down, the replica's current rises with the pass current, and the sense diode mirrors it into the tail. The replica is one finger beside the 125 of the array, but its drain sits on the sense diode rather than on vout, so the pass current is 64 to 68 times the sense current at 0.1 mA and 90 to 123 times at 5 mA. A limit device in series with the sense diode caps the sense current, whose largest value in the model bench's sweep is 74.5 uA at tt, 46.1 uA at ss and 119 uA at ff. At ss the 5 mA load already draws 40.6 uA of those 46.1 uA. The Miller capacitor (18 pF in cap_cmim) with its 2 kOhm nulling resistor sets the light-load crossover near 0.4 MHz, and the boosted tail moves the crossover with the output pole up to about 9 MHz at 5 mA.

The regulation loop does not depend on rst_n. A supply monitor (ip/supply_monitor.spice) compares 5/6 of vin with vref. Until vin passes about 0.91 V its output ready is low, and the pass gate is clamped one diode drop below vin by a diode of two pass fingers, so the pass current is about 60 times the OTA's sink current and vout rises with the supply ramp. Once ready rises the clamp is released, the divider tap moves to 6/7 of vin (ready falls again 13 to 19 mV lower), and for as long as vin keeps rising the monitor adds about 30 uA at 0.1 V/us to the OTA tail through the boost diode, so the loop follows the ramp with vout within about 10 mV of its final value. The output is then regulated at the trim code that the state machine holds, 16 while rst_n is low, however long reset lasts. After rst_n rises the state machine waits 4 cycles, enables the comparator and the calibration divider, and then tries each trim bit from the MSB down in 3 cycles. A bit is kept while the calibration tap (15/16 of vout) is below vref. The comparator and the calibration divider are powered down when done rises, 19 cycles after rst_n, and the code is held until the next reset. One trim step is 0.39% of fb (0.42% of vout near code 16), and the range is 0.750 to 0.853 V.

.. list-table:: Trim sequence, counted in clock cycles after rst_n rises
   :header-rows: 1

   * - Cycles
     - cal_en
     - Action
   * - 0 to 3
     - low
     - vout settles at code 16 from the supply ramp or from the code before reset
   * - 4 to 18
     - high
     - five trials of 3 cycles: the trial bit is set at the first edge, cal_clk is high for the third cycle, and the bit is kept or cleared at the next edge. The comparator and the calibration tap settle within the first trial.
   * - 19 onwards
     - low
     - done high, code held

With a 1 MHz clock the search ends 19 us after rst_n rises. Each wait is at least 1.5 times the settling measured by the trim_settle bench at its slowest corner (section Trim settling). rst_n must not rise before the supply ramp ends, so that vout has settled at code 16 when the first trial is strobed.

The search moves the live output. At every corner the untrimmed output lies above 0.8 V, so the first decision clears the MSB and the second trial runs at code 8, near 0.775 V and about 3% under the calibrated output, for 3 cycles. The later trials move it by 4, 2 and 1 codes, and a warm reset repeats the sequence from code 16. The output never leaves the range of the trim codes during a search, and the specification sets no limit on it.

Results
-------

The transistor figures below come from ``signoff run signoff/hutch_vreg.toml`` on 2026-12-21 (the run that ``make check`` makes), with every analog block simulated from its extraction and the kit's buffer cells from the kit's own layout. Rows with samples use 10 fixed-seed mismatch samples at each corner. ff_wcs_1p32V_85C (fast MOS against wcs resistors and capacitors) is a corner of the project's own, added because the start-up peak was highest there, and every row without a corner list runs there too. Rows marked own are the project's own, beside the specification's. The margin is the distance of the worst figure from its limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_1p20V_25C
     - ss_1p08V_m20C
     - ff_1p32V_85C
     - ff_wcs_1p32V_85C
     - Margin
     - Source, bench
   * - function_typical, calibrated output
     - 0.788 to 0.812 V
     - 0.7983 V
     - not a row
     - not a row
     - not a row
     - 10.3 mV
     - extracted, startup
   * - function_corners, calibrated output
     - 0.788 to 0.812 V
     - 0.7983 V
     - 0.7981 V
     - 0.7970 V
     - 0.7971 V
     - 9.0 mV
     - extracted, startup
   * - calibrated_output, 10 samples
     - 0.788 to 0.812 V
     - 0.7962 to 0.8002 V
     - 0.7977 to 0.8008 V
     - 0.7966 to 0.8002 V
     - 0.7968 to 0.8003 V (not a row)
     - 8.2 mV
     - extracted, startup
   * - untrimmed_error, 10 samples
     - printed only
     - +0.15 to +0.45%
     - +0.10 to +0.42%
     - +0.38 to +0.69%
     - +0.38 to +0.70% (not a row)
     - none
     - extracted, startup
   * - calibration_cycles, 10 samples
     - 40 at most
     - 19
     - 16 to 19
     - 19
     - 19 to 20 (not a row)
     - 21 cycles
     - extracted, startup
   * - startup_peak, 10 samples
     - 0.88 V at most
     - 0.807 to 0.813 V
     - 0.811 to 0.829 V
     - 0.810 to 0.815 V
     - 0.813 to 0.819 V (startup_peak_crossed)
     - 51 mV
     - extracted, startup
   * - startup_fall, 10 samples (own row)
     - 20 mV at most
     - 6.6 to 11.4 mV
     - 9.5 to 17.4 mV
     - 7.9 to 11.5 mV
     - 10.4 to 15.8 mV
     - 2.6 mV
     - extracted, startup
   * - reset_held, from 5 us after the ramp until rst_n first rises (own row)
     - 1.5% at most
     - 0.21%
     - 0.17%
     - 0.45%
     - 0.47%
     - 1.03 points
     - extracted, reset_cycle
   * - reset_warm, through a 20 us warm reset (own row)
     - 1.5% at most
     - 0.25%
     - 0.29%
     - 0.56%
     - 0.55%
     - 0.94 points
     - extracted, reset_cycle
   * - reset_calibrated_first and reset_calibrated_second (own rows)
     - 0.788 to 0.812 V
     - 0.7983 V, 0.7983 V
     - 0.7981 V, 0.7981 V
     - 0.7970 V, 0.7970 V
     - 0.7971 V, 0.7971 V
     - 9.0 mV
     - extracted, reset_cycle
   * - trial_settle, vout and the tap after a trim step (own row)
     - 1333 ns at most
     - 776 ns
     - 933 ns
     - 1194 ns
     - 1298 ns
     - 35 ns
     - extracted, trim_settle
   * - enable_settle, vout, the tap and the preamp after cal_en (own row)
     - 1333 ns at most
     - 818 ns
     - 795 ns
     - 791 ns
     - 946 ns
     - 387 ns
     - extracted, trim_settle
   * - ramp_settle, vout after the supply ramp (own row)
     - 3333 ns at most
     - 2754 ns
     - 2251 ns
     - 1485 ns
     - 1160 ns
     - 579 ns
     - extracted, trim_settle
   * - quiescent at 0.1 mA
     - 60 uA at most (tt)
     - 17.0 uA
     - 13.5 uA (not a row)
     - 22.8 uA (not a row)
     - 20.1 uA (not a row)
     - 43.0 uA
     - extracted, startup
   * - droop, 0.1 to 5 mA in 100 ns
     - 0.2 V at most
     - 0.135 V
     - 0.116 V
     - 0.160 V
     - 0.158 V
     - 40 mV
     - extracted, load_step
   * - phase_margin at 0.1 mA
     - 45 degrees at least
     - 63.5 degrees
     - 69.4 degrees
     - 56.1 degrees
     - 59.6 degrees
     - 11.1 degrees
     - extracted, loop_gain
   * - phase_margin at 5 mA
     - 45 degrees at least
     - 84.2 degrees
     - 95.6 degrees
     - 84.1 degrees
     - 78.0 degrees
     - 33.0 degrees
     - extracted, loop_gain
   * - psrr_1k, 5 mA
     - 40 dB at least
     - 48.9 dB
     - 48.2 dB
     - 50.3 dB (46.9 dB at 1.08 V, psrr_1k_low_supply)
     - 50.3 dB
     - 6.9 dB
     - extracted, psrr
   * - psrr_1m, 5 mA (stretch)
     - 20 dB at least
     - 14.5 dB
     - 12.4 dB
     - 15.3 dB
     - 13.8 dB
     - unmet by 7.6 dB
     - extracted, psrr
   * - bias_startup, after a 10 us ramp
     - 0.5 uA at least
     - 1.04 uA
     - 0.69 uA
     - 1.60 uA
     - 1.26 uA
     - 0.19 uA
     - extracted, bias_start
   * - bias_restart, 13 to 14 us after a clamp on the core is released (own row)
     - 0.5 uA at least
     - 1.04 uA
     - 0.69 uA
     - 1.60 uA
     - 1.25 uA
     - 0.19 uA
     - extracted, bias_restart
   * - model_droop, model against transistors
     - 15% at most
     - 3.5%
     - 4.0%
     - 5.7%
     - 5.5%
     - 9.3 points
     - model and extracted, model
   * - logic_bench, failures
     - 0 at most
     - 0
     - no corner
     - no corner
     - no corner
     - met
     - logic (Icarus, and the model through d_cosim, set from the blocks at tt)
   * - logic_setup_slack, worst of slow and fast
     - 0 ns at least
     - 798.864 ns
     - no corner
     - no corner
     - no corner
     - 798.864 ns
     - routed logic, flow
   * - logic_hold_slack, worst of slow and fast
     - 0 ns at least
     - 0.175 ns
     - no corner
     - no corner
     - no corner
     - 0.175 ns
     - routed logic, flow
   * - logic_route_violations
     - 0 at most
     - 0
     - no corner
     - no corner
     - no corner
     - met
     - routed logic, flow

The stretch PSRR at 1 MHz is not met. The loop crosses over at 7 to 10 MHz with 5 mA, so little loop gain is left at 1 MHz. The quiescent figures away from tt are single runs of the startup bench and are given for reference. The figures marked not a row at ff_wcs_1p32V_85C come from the startup_peak_crossed runs, which the other sampled rows share. The samples' final codes were 14 and 15 at tt, ff and ff_wcs_1p32V_85C and 15 and 16 at ss. Without mismatch the final code is 15 at tt and ss and 14 at ff and ff_wcs_1p32V_85C, where the calibration tap at code 15 lies about 0.3 mV above vref. The drawn comparator's decisions no longer lean towards the last one, so the search keeps the code below 0.8 V there, as its rule says, and the calibrated output at ff is 3.3 mV lower than in the earlier run, within the truncation that the calibration budget carries. The logic's rows run once at tt_1p20V_25C, which stands for no process corner: the logic bench runs in Icarus and the flow times its own slow and fast corners.

The start-up fall kept less of its margin than before the dividers, the comparator and the supply monitor were drawn (worst 17.0 mV against 14.8 mV). The drawn monitor's parasitic capacitance delays ready, and vout, which rises above 0.8 V under the clamp, peaks higher before the loop takes over. Part of it was won back in the monitor's layout, and the rest is recorded in the design notes.

The mismatch samples of this run are a new draw of the kit's statistics. The bench clock's input cell was removed from the startup deck, and the kit's mismatch is drawn for each device as ngspice expands the netlist, where the cell's devices stood before the regulator's. On the earlier draw the worst start-up fall was 17.0 mV at ff_wcs_1p32V_85C, and on this one it is 17.4 mV at ss. With the cell kept, so with the earlier draw, the shorter search moved no sampled figure by more than 0.4 mV (design notes, section Trim schedule and CI time).

Model
-----

model/regulator.va is compiled by OpenVAF (``make model``) and loaded in every ngspice run through the configuration's osdi key. It holds only continuous-time constructs. Its equations, with Ut the thermal voltage at the corner's temperature:

- Pass device: i_pass = i_spec f² / (1 + theta f) (1 + vsd / v_early), with f = ln(1 + exp((vsg - v_threshold) / (2 n_pass Ut))). Its gate has c_gs to vin and c_gd to vout, and the Miller branch is c_c in series with r_c from the gate to vout.
- Adaptive tail: the replica current is the pass channel current over n_replica, without the Early factor, because the replica's drain does not follow vout. It is capped as i_cap tanh(i / i_cap) and flows into the sense diode, whose node has c_boost and the diode law i_diode f², with f as above in v_diode and n_diode. The tail is i_base + k_boost times the diode current.
- OTA: the pair steers the tail as tanh(vd / (2 n_ota Ut)), where vd is fb - vref less the OTA's systematic offset and less (v_gate - v_balance) / gain for its finite gain. Each side reaches the pass gate through its own mirrors with the time constant tau (i_mirror / i)^exponent, where i is the current that the side carries, so a side that starts near zero current is slow to turn on. The lag is written as the charge of that time constant, which keeps the equation explicit. The mirrors lose their drive near either rail as tanh of the distance from vin over v_room_source and from vss over v_room_sink, and the output node has c_out.
- Dividers: fb = (ratio_zero + ratio_step code) vout, the feedback string draws vout / r_divider, and the calibration tap is cal_ratio vout behind r_tap. An offset parameter adds a loop offset for the trim benches.

The model bench (``signoff sim signoff/hutch_vreg.toml model --corner NAME``, scripts/model_bench.py with the decks in benches/model) sets every parameter from block simulations at the corner it is given, through the same header and netlists as the other benches. The pass device is swept at vout 0.8 V and 0.65 V and its admittances are read at 0.1 and 5 mA. The pass device, bias core and OTA are then swept together for the replica ratio, the cap and the boost. The OTA's tanh, gain, output room and output capacitance come from DC sweeps and an AC run, and its mirror time constants from steps of fb to either side at the base tail and with the 5 mA boost. The dividers are read at codes 0 and 31. The bench then runs benches/load_step.sp twice, once on the transistors and once with the model in place of the regulator, and prints the two droops and their difference.

.. list-table:: Model parameters from the model bench, 2026-12-21, extracted core
   :header-rows: 1

   * - Parameter
     - tt_1p20V_25C
     - ss_1p08V_m20C
     - ff_1p32V_85C
     - ff_wcs_1p32V_85C
   * - Pass law: i_spec, v_threshold, n_pass, theta
     - 2.41 mA, 0.450 V, 1.33, 0.40
     - 0.99 mA, 0.522 V, 1.24, 0.16
     - 6.55 mA, 0.382 V, 1.38, 0.88
     - 6.55 mA, 0.382 V, 1.38, 0.88
   * - Pass v_early
     - 0.56 V
     - 0.49 V
     - 0.65 V
     - 0.65 V
   * - c_gs, c_gd
     - 0.64 pF, 0.42 pF
     - 0.64 pF, 0.42 pF
     - 0.65 pF, 0.41 pF
     - 0.65 pF, 0.41 pF
   * - c_c, r_c
     - 17.9 pF, 2.05 kOhm
     - 19.7 pF, 2.23 kOhm
     - 16.1 pF, 1.87 kOhm
     - 19.7 pF, 2.27 kOhm
   * - n_replica, i_cap
     - 41.4, 70.1 uA
     - 42.8, 44.2 uA
     - 41.4, 107 uA
     - 40.9, 88.2 uA
   * - i_base, k_boost
     - 1.63 uA, 1.09
     - 0.93 uA, 0.95
     - 3.57 uA, 1.21
     - 3.22 uA, 1.21
   * - c_boost
     - 0.41 pF
     - 0.40 pF
     - 0.42 pF
     - 0.42 pF
   * - n_ota, gain
     - 1.27, 481
     - 1.28, 312
     - 1.24, 197
     - 1.23, 198
   * - Sink mirror: tau at i_mirror, exponent
     - 98.7 ns at 1.16 uA, 0.69
     - 124 ns at 0.77 uA, 0.71
     - 66.5 ns at 2.26 uA, 0.67
     - 76.0 ns at 1.91 uA, 0.68
   * - Source mirror: tau at i_mirror, exponent
     - 80.1 ns, 0.64
     - 94.4 ns, 0.65
     - 49.6 ns, 0.57
     - 55.7 ns, 0.58
   * - Output room to vin and to vss
     - 39 mV, 51 mV
     - 33 mV, 44 mV
     - 50 mV, 67 mV
     - 50 mV, 66 mV
   * - ratio_step, r_divider
     - -0.003907, 320 kOhm
     - -0.003907, 349 kOhm
     - -0.003906, 291 kOhm
     - -0.003906, 352 kOhm
   * - Sense diode: i_diode, v_diode, n_diode
     - 60.9 uA, 0.280 V, 1.10
     - 58.3 uA, 0.364 V, 1.10
     - 48.0 uA, 0.172 V, 1.03
     - 48.0 uA, 0.172 V, 1.03
   * - Pass to sense current at 0.1 mA and at 5 mA (printed, not a parameter)
     - 66.0, 95.1
     - 63.9, 123
     - 68.2, 90.2
     - 68.2, 91.2
   * - Tail at 0.1 mA, largest sense current (printed, not a parameter)
     - 3.48 uA, 74.5 uA
     - 2.70 uA, 46.1 uA
     - 4.81 uA, 119 uA
     - 4.46 uA, 94.8 uA

A fit whose best point lies on the edge of its grid, or whose rms error in log current exceeds 0.03 for the inversion laws or 0.1 for the replica's cap, fails the model bench. The sense diode is fitted only where its voltage is 4 Ut or more, because below that its drain, tied to its gate, leaves saturation and no inversion law holds. Fast and hot this drops the lowest points of the sweep, and n_diode is 1.03 there instead of a value clipped at the grid's edge of 1.00.

i_base and k_boost are the intercept and slope of a straight line through the tail against the sense current up to a fifth above its 5 mA value, so i_base lies above the base tail that the OTA has with no sense current (i_mirror in the table).

.. list-table:: Load step 0.1 to 5 mA in 100 ns, model against transistors (model bench, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Droop, model
     - Droop, extracted
     - Difference
     - With the boost-mirror fault, model (earlier run)
     - With the boost-mirror fault, extracted core (earlier run)
   * - tt_1p20V_25C
     - 0.1308 V
     - 0.1355 V
     - 3.5%
     - 0.1777 V
     - 0.1789 V
   * - ss_1p08V_m20C
     - 0.1118 V
     - 0.1164 V
     - 4.0%
     - 0.1562 V
     - 0.1571 V
   * - ff_1p32V_85C
     - 0.1511 V
     - 0.1603 V
     - 5.7%
     - 0.2053 V
     - 0.2066 V
   * - ff_wcs_1p32V_85C
     - 0.1498 V
     - 0.1585 V
     - 5.5%
     - 0.2062 V
     - 0.2077 V

The model's droop lies 3.5 to 5.7% below the transistors', inside the 8% that was budgeted and the specification's 15%. The droops without the fault come from the final CI run, in which every block is drawn. The transistors' droop rose by 0.5 to 0.7 mV once the dividers, the comparator and the supply monitor were drawn, while the model, whose replica, tail and divider parameters read the same to the digits of the parameter table, did not move. The columns with the boost-mirror fault come from the earlier run with the core drawn. The boost-mirror fault (the boost tail at a tenth of its width, tests/faults/boost_mirror.patch) was applied to a copy of the project, rebuilt with ``make extracted``, and the model bench was run at each corner. The model takes its tail from the faulted block, so its droop moves with the transistors' and the two still agree within 1%.

.. figure:: load_step_model_tt.png

   Load step at tt_1p20V_25C, model against the extracted core. Drawn by scripts/plot_datasheet.py (``make curves``) from the model bench's records.

Long records on the model
~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-records`` runs the model bench at tt_1p20V_25C and then scripts/model_records.py, which drives the model with steps from 0.1 mA to 1, 2 and 5 mA with edges of 10 ns, 100 ns and 1 us, and with trains of ten 0.1 to 5 mA pulses at half duty. Each step lasts 20 us before the load returns to 0.1 mA. Every record below is from the model, run on 2026-12-21, and every record ran to its end.

.. include:: model_records.rst

The 5 mA step with a 10 ns edge gives 169 mV of droop, the largest of the records and 31 mV under the specification's limit, which is given for 100 ns. At repetition rates of 100 kHz and more the mean output climbs (to 0.843 V at 1 MHz), because each release overshoots by about 108 mV and the OTA's light-load tail pulls the gate back up more slowly than the boosted tail pulled it down. The specification sets no row for trains of steps, so this is recorded here and not gated.

Calibration over the trim range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-records`` then runs the logic bench's searches (scripts/logic_bench.py) around the model with the parameters that the model bench set at tt_1p20V_25C. The model's loop offset is swept over 68 values from +53.9 to -50.8 mV in half-code steps, so that every code from 0 to 31 is the code nearest to 0.8 V for two of them. Every search ended on the nearest code or one code below it (37 on the nearest, 31 one below, always where the offset puts 0.8 V about halfway between two codes), done rose at cycle 19, cal_en was low after done, and the code held for the three cycles after done that the bench watches. The output after the search lay between 798.0 and 806.0 mV, the upper end coming from the offsets above the range of code 0. No search failed (run of 2026-12-21, model).

Trim logic
----------

rtl/sar_trim.sv is a synthesisable SystemVerilog state machine of 18 flip-flops. Its outputs change on the rising clock edge, and rst_n resets it asynchronously to code 16 with cal_en, cal_clk and done low.

The logic bench (``signoff sim signoff/hutch_vreg.toml logic``, scripts/logic_bench.py) has two parts. The reset test (benches/sar_trim_reset.sv) runs in Icarus alone and fails on any unknown output from time zero, after a reset asserted at each clock edge of a search and after a short reset pulse, and checks a full search for every code (2686 checks). The searches run the state machine in Icarus through d_cosim around the regulator model in ngspice, with the comparator as an XSPICE latch on the calibration tap against vref, at the 68 loop offsets described above. The bench sets the model itself before the searches: signoff gives it the header and the netlists of the typical corner, and it runs the model bench's characterisation of the blocks on them and writes the card that every search loads. A characterisation that fails, or a fit that is clipped, fails the bench without a figure. Each search is judged against the model's own output at every code, read in one DC run, and must end within one code of the nearest, with done at cycle 19, cal_en low after done and the code held. The bench printed 0 failures in the run of 2026-12-21, and 101 with the planted fault sar_keep, which keeps a trial bit while the tap is above vref.

The logic is taken through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) by flow/run_flow.sh at a 1 MHz clock, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of sg13g2_stdcell with a 5% derate. The flow bench runs the flow in its own folder and reads its reports. flow/README.rst gives the settings.

.. list-table:: Flow results, flow bench of 2026-12-21 (routed logic)
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack
     - 798.864 ns
     - 799.537 ns
   * - Hold slack
     - 0.426 ns
     - 0.175 ns
   * - Route violations
     - 0
     - 0

The routed logic has 1804 um2 of cells in a 70 by 70 um core. The flow's ``make lvs`` fails as installed and is not run, and the flow's KLayout DRC is not run either, so the routed logic has neither LVS nor a DRC of its own.

Trim settling
-------------

The waits of the search are set by the trim_settle bench (benches/trim_settle.sp, figures by scripts/settle_figures.py). It ramps the supply in 10 us at 0.1 mA with code 16 and cal_en low, raises cal_en 8 us after the ramp, and then steps the code from 16 to 24 and back, from 16 to 8 and back, and from 16 to 17 and back, 3 us apart. The state machine's outputs are bench sources through 1 kOhm with 5 ns edges. After each step the bench reads how long vout and the calibration tap take to come and stay within a tenth of the step, and the preamp's differential output too for the one-code steps, where it is not driven into its limits. After the ramp and after cal_en the band is a tenth of the signal's own one-code step (0.33 mV at vout). The final value of a segment is its mean over 200 ns ending 20 ns before the next event, and a segment whose last 500 ns still move by a quarter of its band fails the bench.

.. list-table:: trim_settle bench, every block extracted, no mismatch, 0.1 mA, settling in ns (CI run of the Results section)
   :header-rows: 1

   * - Figure
     - tt_1p20V_25C
     - ss_1p08V_m20C
     - ff_1p32V_85C
     - ff_wcs_1p32V_85C
   * - vout, code 16 to 24 and 24 to 16
     - 647, 770
     - 779, 927
     - 1062, 1188
     - 678, 812
   * - vout, code 16 to 8 and 8 to 16
     - 769, 669
     - 927, 805
     - 1184, 1074
     - 811, 707
   * - vout, code 16 to 17 and 17 to 16
     - 612, 639
     - 745, 767
     - 1091, 1108
     - 1256, 1290
   * - trial_settle, slowest of vout and the tap over the six steps (own row, 1333 at most)
     - 776
     - 933
     - 1194
     - 1298
   * - preamp, code 16 to 17 and 17 to 16
     - 642, 676
     - 772, 810
     - 1076, 1156
     - 666, 1389
   * - enable_settle, slowest of vout, the tap and the preamp after cal_en (own row, 1333 at most)
     - 818
     - 795
     - 791
     - 946
   * - ramp_settle, vout from the end of the supply ramp (own row, 3333 at most)
     - 2754
     - 2251
     - 1485
     - 1160
   * - Left at the strobe, 2 us after a step, largest share of the step
     - 0.4%
     - 0.7%
     - 1.7%
     - 2.2%
   * - One code at vout
     - 3.35 mV
     - 3.35 mV
     - 3.32 mV
     - 3.33 mV
   * - Preamp output step over the tap step, one code, a large-signal ratio
     - 37.0
     - 31.7
     - 37.3
     - 36.0

The tap follows vout within 5 to 8 ns. The one-code steps at ff_wcs_1p32V_85C are the slowest, because vout overshoots them by about 11% and returns slowly. Each wait of the state machine is the fewest whole cycles that hold 1.5 times the slowest figure that it covers:

.. list-table:: Waits of the search against the trim_settle bench
   :header-rows: 1

   * - Wait
     - Cycles
     - Time it gives
     - Slowest figure
     - Margin
     - One cycle less
   * - From a trim step to its strobe (CYCLES_PER_BIT = 3)
     - 2
     - 2 us
     - 1298 ns (trial_settle, ff_wcs_1p32V_85C)
     - 1.54
     - 0.77
   * - From cal_en to the first strobe (BIAS_CYCLES = 0)
     - 2
     - 2 us
     - 946 ns (enable_settle, ff_wcs_1p32V_85C)
     - 2.11
     - not possible with 3 cycles a bit
   * - From the release of rst_n to the first strobe (SETTLE_CYCLES = 4)
     - 6 edges
     - 5 us or more
     - 2754 ns (ramp_settle, tt_1p20V_25C)
     - 1.82
     - 1.45

The preamp output is not part of trial_settle. At ff_wcs_1p32V_85C it settles within 1389 ns of a one-code step, 91 ns after the tap, which leaves a margin of 1.44 at the strobe. What is left at the strobe is at most 2.2% of a step at every corner, on a step of 8 codes at ff_wcs_1p32V_85C, which is 0.17 of a code. The rows trial_settle, enable_settle and ramp_settle hold the margins in CI. They run without mismatch.

Stability
---------

The adaptive tail moves the crossover with the load, so the loop gain is swept over the load range by ``make margins`` (loop_gain bench at 0.1, 0.3, 1, 2 and 5 mA, extracted core, run on 2026-12-21 before the dividers, the comparator and the supply monitor were drawn, after which the margins at 0.1 and 5 mA moved by 0.6 degrees at most). The margin rises with the load up to 2 mA at every corner and on to 5 mA at ss and ff, but at tt it falls from 89.0 degrees at 2 mA to 84.3 degrees at 5 mA. The lowest is at 0.1 mA at ff. These figures were run again after the supply monitor was added and did not change.

.. list-table:: Phase margin in degrees (crossover in MHz)
   :header-rows: 1

   * - Load
     - tt_1p20V_25C
     - ss_1p08V_m20C
     - ff_1p32V_85C
   * - 0.1 mA
     - 63.7 (0.37)
     - 69.7 (0.32)
     - 56.4 (0.45)
   * - 0.3 mA
     - 71.5 (0.79)
     - 76.6 (0.70)
     - 65.3 (0.90)
   * - 1 mA
     - 81.7 (1.90)
     - 86.8 (1.72)
     - 75.5 (2.07)
   * - 2 mA
     - 89.0 (3.33)
     - 94.2 (3.13)
     - 82.7 (3.46)
   * - 5 mA
     - 84.3 (9.15)
     - 96.2 (6.67)
     - 84.6 (8.25)

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges by ``make crossings`` on 2026-12-21, without mismatch and with the extracted core, and the reset_cycle bench with them. These runs were made before the dividers, the comparator and the supply monitor were drawn and have not been repeated since. The startup bench was run there again after the supply monitor's threshold and boost were last changed, and its figures below are from that run. Every figure meets its row. A case that misses a row or comes within 5% of its limit is kept as a row of the project's own. For the calibrated output, whose window is only 1.5% wide on each side, the margin is read against the half-width of the window (12 mV), and the smallest is 10 mV. The first cut of the supply monitor missed the row startup_fall at ss MOS with bcs passives (23.8 mV), and the fix is in the design notes. These runs used the search of 30 cycles, and the crossings have not been run with the search of 19 cycles. No case now comes within 5% of a limit, and the two crossings that were weakest in the first design are kept as rows all the same: the start-up peak with 10 samples at ff_wcs_1p32V_85C (row startup_peak_crossed) and PSRR at 1 kHz at ff, 1.08 V and 85 C (row psrr_1k_low_supply).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss MOS, 1.32 V, -20 C
     - ff MOS, 1.08 V, 85 C
     - ss MOS, bcs passives, 1.08 V, -20 C
     - ff MOS, wcs passives, 1.32 V, 85 C
   * - Calibrated output
     - 0.7985 V
     - 0.8001 V
     - 0.7980 V
     - 0.8004 V
   * - Error before trim
     - +0.23%
     - +0.42%
     - +0.17%
     - +0.46%
   * - Calibration cycles
     - 26
     - 30
     - 30
     - 30
   * - Start-up peak
     - 0.813 V
     - 0.810 V
     - 0.811 V
     - 0.814 V
   * - Start-up fall (own row startup_fall, 20 mV at most)
     - 12.2 mV
     - 8.4 mV
     - 10.5 mV
     - 11.8 mV
   * - Quiescent current
     - 14.3 uA
     - 21.7 uA
     - 15.3 uA
     - 20.0 uA
   * - Droop
     - 0.112 V
     - 0.163 V
     - 0.116 V
     - 0.158 V
   * - Phase margin at 0.1 mA
     - 68.9 degrees
     - 57.6 degrees
     - 66.7 degrees
     - 59.8 degrees
   * - Phase margin at 5 mA
     - 84.7 degrees
     - 87.0 degrees
     - 89.8 degrees
     - 78.2 degrees
   * - PSRR at 1 kHz
     - 51.0 dB
     - 46.9 dB
     - 47.7 dB
     - 50.4 dB
   * - PSRR at 1 MHz (stretch)
     - 13.2 dB, unmet
     - 14.7 dB, unmet
     - 14.4 dB, unmet
     - 13.6 dB, unmet
   * - Bias core current
     - 0.77 uA
     - 1.49 uA
     - 0.89 uA
     - 1.26 uA
   * - Distance from 0.8 V with rst_n held, and through the warm reset
     - 0.23%, 0.24%
     - 0.43%, 0.47%
     - 0.17%, 0.25%
     - 0.47%, 0.51%
   * - Output after each search (reset_cycle)
     - 0.7986 V
     - 0.8002 V
     - 0.7981 V
     - 0.8006 V

Calibration accuracy
--------------------

The calibration's error budget below is an estimate from the drawn comparator and calibration divider, simulated from their extraction. ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator's noise comes from .noise on its preamp with the latch in reset, in the comparator_noise bench, which drives the extracted calibration divider from a 0.8 V source. The comparator's offset comes from its trip points, in the comparator_trip bench: the comparator alone is clocked at 1 MHz while its input ramps 0.25 mV a decision across 0.75 V, up and then down, and the offset is the mean of the two trips. That offset includes the StrongARM latch and the SR latch, and the hysteresis (0.12 to 0.37 mV over 10 samples at every corner) is at the bench's resolution. The calibration divider's own ratio comes from its tap_ratio row. Every figure is referred to vout (16/15 of the tap) and comes from ``make comparator-budget`` and the CI run, both on 2026-12-21. The rppd loads make thermal noise in .noise, which was checked on one 360 um resistor against an ideal resistor of the same value (39.2 against 39.4 nV/rtHz).

.. list-table::
   :header-rows: 1

   * - Term
     - Value at vout
     - Share of 0.8 V
   * - Trim step, truncation to one step below 0.8 V
     - 0 to -3.3 mV
     - 0 to -0.42%
   * - Comparator offset, 10 samples at each corner (sigma 0.81 / 0.82 / 1.04 mV at tt / ss / ff)
     - 3 sigma 3.1 mV (ff)
     - 0.39%
   * - Calibration divider ratio, 10 samples at each corner (sigma 0.0095%)
     - 3 sigma 0.23 mV
     - 0.03%
   * - Preamp noise, integrated over its 5.8 to 7.1 MHz bandwidth
     - 77 to 108 uV rms, 3 sigma 0.32 mV
     - 0.04%
   * - Sum, worst case
     - 7.0 mV
     - 0.87%

The sum is within the 1.0% that the calibrated output is held to on the drawn blocks, and within the specification's 1.5%. The offset is now read from the comparator's decisions rather than from the preamp's DC imbalance, so it includes the latch, and it is larger than the earlier schematic estimate (3 sigma 1.8 mV at tt). Over 20 samples at tt the preamp's DC imbalance alone, with the divider, gives sigma 0.54 mV at vout. The preamp gain is 37 / 51 / 25 at tt / ss / ff. The calibrated output measured over 10 samples at each corner lies between 0.7962 and 0.8008 V (CI run), within 0.48% of 0.8 V.

Start-up
--------

Until the supply monitor's ready rises, the pass gate is clamped one diode drop below vin by two pass fingers. The OTA pulls the gate down while vout is below its target, and the clamp then passes about 60 times the OTA's sink current, more than the 0.1 mA load, so vout rises with the supply ramp and stays below it by the pass device's drop. On the 10 us ramp ready rises at 0.91 to 0.94 V of vin, the static threshold of about 0.91 V plus the comparator's delay (7.1 us into the ramp at ff, 7.7 us at tt and 8.4 us at ss, in scratch runs of the whole circuit). The clamp is then released and the supply-ramp boost adds about 30 uA to the OTA tail for the rest of the ramp. In the same scratch runs vout runs 4 to 8 mV above its final value until the ramp ends and settles within about 1 us. It comes within a tenth of a code (0.33 mV) of its code-16 value 1.2 to 2.8 us after the ramp ends (row ramp_settle). Without mismatch the peak is 0.810 V at tt, 0.815 V at ss, 0.812 V at ff and 0.816 V at ff_wcs_1p32V_85C, and the largest fall below the running maximum before the first comparison is 9.5, 14.9, 9.5 and 13.5 mV (startup bench, every block extracted, the run of the Results section). The figures with mismatch are in the Results table. On the other ramps of ``make ramps`` the fall passes startup_fall's 20 mV at some corners (section Supply transients), and on the 10 us ramp it fails that row with fast NMOS and slow PMOS at -20 C, and when the reference rises with the supply instead of being present before the ramp, cases that the project's benches do not run.

The state machine does not touch the loop. While rst_n is low it holds code 16, and the output is regulated there for as long as reset lasts. The reset_cycle bench shows this at every corner: rst_n is held until 50 us after the ramp, the search runs, and once calibrated rst_n is taken low for 20 us and released again, so a second search runs.

.. list-table:: reset_cycle bench, every block extracted, no mismatch, 0.1 mA (the run of the Results section)
   :header-rows: 1

   * - Figure
     - tt_1p20V_25C
     - ss_1p08V_m20C
     - ff_1p32V_85C
     - ff_wcs_1p32V_85C
   * - Largest distance from 0.8 V, 15 to 60.25 us, rst_n held
     - 0.21%
     - 0.17%
     - 0.45%
     - 0.47%
   * - Largest distance from 0.8 V during the warm reset
     - 0.25%
     - 0.29%
     - 0.56%
     - 0.55%
   * - Output after the first search
     - 0.7983 V
     - 0.7981 V
     - 0.7970 V
     - 0.7971 V
   * - Output after the second search
     - 0.7983 V
     - 0.7981 V
     - 0.7970 V
     - 0.7971 V

While reset is held the output sits at its code-16 value, which differs from 0.8 V by the untrimmed error. During the warm reset the code returns to 16 at once, and the output moves by the trim steps between the calibrated code (15 at tt and ss, 14 at ff and ff_wcs_1p32V_85C here) and code 16, about 3.3 mV a step. The two calibrated outputs agree to 0.01 mV, so the second search ends on the same code as the first. Each calibrated figure is read by scripts/startup_figures.py from 2 to 4 us after done rises, as the startup bench's is, so a search that does not end, or ends too late for its window, leaves its figure unprinted and fails its row.

.. figure:: startup_tt.png

   Start-up and calibration at tt_1p20V_25C, 0.1 mA, every block extracted, with the search of 19 cycles. Generated by ``scripts/plot_startup.py`` (``make plots``) from the startup bench record.

.. figure:: reset_cycle_tt.png

   Held reset, search, warm reset and second search at tt_1p20V_25C, 0.1 mA, every block extracted, with the search of 19 cycles. Generated by ``scripts/plot_startup.py`` (``make plots``) from the reset_cycle bench record. The dips during each search are the trial codes.

The bias core's own start-up from a clamped zero-current state with the supply up is the bias_restart row. A bench NMOS holds nbias at 0 V through the operating point and is released with a 5 ns edge. The healthy core reaches 0.5 uA within 4 ns of the release at every corner. With its start-up branch left unconnected (the planted fault startup_branch_held_off) the core stays off at ss (under 0.001 uA at the read) and the row fails there. At tt and ff the faulted core still starts, from the off-current of its four ratio units at zero gate voltage (0.8 nA at tt and 30 nA at ff, read from the operating point of the held state), which the PMOS mirror returns into nbias. It reaches 0.5 uA 9.2 us after the release at tt and 0.43 us after it at ff, so the row reads 1.04 and 1.57 uA and passes. These two figures come from scratch runs of the bias_restart deck on a copy of the project with the fault applied, not from a signoff run.

Supply transients
-----------------

The output is specified for the 10 us supply ramp of the startup bench. Three short decks show how the regulator meets faster supply edges. Each runs it at code 16 from the fixture, without the search, at 0.1 mA unless stated, with the reference through 10 kOhm and the load through its compliance, as in the other benches. ramp_fast ramps vin from zero in 1 us. brownout starts settled, takes vin to 0.8 V in 1 us, holds it there for 10 us and returns it in 1 us, so the supply monitor's ready is low through the dip. line_step moves vin from the corner's supply to 1.08 V over 2 us, then steps it to 1.32 V in 1 us and back in 1 us, at 0.1 and at 5 mA. The dip is read from the start of the falling edge to 5 us after the rising one. No row judges these figures yet. The design that holds the output through these edges is described in the design notes (section Supply edges), and is not part of the regulator yet.

.. list-table:: Supply-edge benches, every block extracted, no mismatch (``make transients`` and runs of the same decks at the other corners, 2026-12-21)
   :header-rows: 1

   * - Figure
     - Aim
     - tt_1p20V_25C
     - ss_1p08V_m20C
     - ff_1p32V_85C
     - ff_wcs_1p32V_85C
   * - ramp_fast, peak
     - 0.88 V at most
     - 1.032 V
     - 1.014 V
     - 0.833 V
     - 0.835 V
   * - ramp_fast, largest distance from 0.8 V from 5 us after the ramp
     - 1.5% at most
     - 0.21%
     - 1.11%
     - 0.45%
     - 0.47%
   * - brownout, largest distance below the lower of 0.8 V and vin
     - 100 mV at most
     - 318 mV
     - 228 mV
     - 337 mV
     - 342 mV
   * - brownout, peak after the dip
     - 0.88 V at most
     - 0.949 V
     - 0.951 V
     - 0.967 V
     - 0.987 V
   * - brownout, largest distance from 0.8 V from 5 us after vin returns
     - 1.5% at most
     - 0.21%
     - 0.17%
     - 0.45%
     - 0.46%
   * - line_step, rise at 0.1 mA / 5 mA
     - 100 mV at most
     - 95.6 / 8.0 mV
     - 107.2 / 9.6 mV
     - 82.1 / 7.6 mV
     - 96.0 / 9.1 mV
   * - line_step, fall at 0.1 mA / 5 mA
     - 100 mV at most
     - 160.5 / 7.8 mV
     - 181.8 / 9.9 mV
     - 124.8 / 7.0 mV
     - 142.3 / 8.6 mV

At 0.1 mA the pass device is in weak inversion, and its gate is tied to vout by Cc and to vin only by Cgs. The light-load tail slews the gate at about 0.17 V/us, slower than these edges, so a supply edge goes straight into the pass device's source-gate voltage. In a fast ramp the reset clamp passes too little to follow the supply, and the boosted OTA then pulls the gate down at ready. In a brown-out the pass device sits in triode in the dip, and the returning supply reaches the output. The aims in the table are the project's for the next version. The peaks, the dip and the line step at 0.1 mA miss them at most corners, and the settled figures meet them.

.. figure:: supply_transients_tt.png

   ramp_fast, brownout and line_step at tt_1p20V_25C, every block extracted (``make transients``, scripts/plot_transients.py). The dotted line is 0.88 V.

``make ramps`` runs the startup bench, with its search, at supply ramps of 1, 10, 30 and 100 us at every corner, and at 10 us into 5 mA, every block extracted and no mismatch (2026-12-21). The table is printed by scripts/ramp_table.py, which marks a figure past the limit of its row (startup_peak 0.88 V, startup_fall 20 mV, calibrated_output 0.788 to 0.812 V).

======  ================  ======  =============  ===============  ============  ==========
ramp    corner            load    vout_peak (V)  startup_fall_mv  vout_cal (V)  cal_cycles
======  ================  ======  =============  ===============  ============  ==========
1 us    tt_1p20V_25C      0.1 mA  1.0337 over    343.24 over      0.7983        19
1 us    ss_1p08V_m20C     0.1 mA  1.0153 over    506.38 over      0.7981        16
1 us    ff_1p32V_85C      0.1 mA  0.8328         33.89 over       0.7970        19
1 us    ff_wcs_1p32V_85C  0.1 mA  0.8344         37.34 over       0.7971        19
10 us   tt_1p20V_25C      0.1 mA  0.8102         9.52             0.7983        19
10 us   ss_1p08V_m20C     0.1 mA  0.8152         14.91            0.7981        16
10 us   ff_1p32V_85C      0.1 mA  0.8115         9.45             0.7970        19
10 us   ff_wcs_1p32V_85C  0.1 mA  0.8158         13.49            0.7971        19
30 us   tt_1p20V_25C      0.1 mA  0.8172         39.71 over       0.7983        19
30 us   ss_1p08V_m20C     0.1 mA  0.8344         33.80 over       0.7981        16
30 us   ff_1p32V_85C      0.1 mA  0.8128         10.73            0.7970        19
30 us   ff_wcs_1p32V_85C  0.1 mA  0.8120         9.57             0.7971        19
100 us  tt_1p20V_25C      0.1 mA  0.8078         34.44 over       0.7983        19
100 us  ss_1p08V_m20C     0.1 mA  0.8172         17.70            0.7981        16
100 us  ff_1p32V_85C      0.1 mA  0.8106         8.48             0.7970        19
100 us  ff_wcs_1p32V_85C  0.1 mA  0.8106         8.08             0.7971        19
10 us   tt_1p20V_25C      5 mA    0.8039         11.38            0.7979        19
10 us   ss_1p08V_m20C     5 mA    0.8117         16.74            0.7969        19
10 us   ff_1p32V_85C      5 mA    0.8074         13.37            0.7997        19
10 us   ff_wcs_1p32V_85C  5 mA    0.8063         12.76            0.7996        19
======  ================  ======  =============  ===============  ============  ==========

Only the 10 us ramp is the specification's, and it holds at every corner and into 5 mA. The 1 us ramp peaks at 1.03 V at tt and 1.02 V at ss, the failure of the ramp_fast bench. The 30 us and 100 us ramps fall 34 to 40 mV at tt and ss. At tt the output follows the supply under the reset clamp to 0.817 V at 0.83 V of vin (30 us ramp) or to 0.796 V at 0.80 V (100 us), and then falls to 0.777 V and 0.762 V while vin rises towards ready. The clamp passes about 60 times the OTA's sink current, and that current falls as fb nears vref. The search still ends with the output calibrated in every run.

.. list-table:: ``make montecarlo``: startup bench with 30 mismatch samples at each corner from seed base 1000, which CI does not use, every block extracted, 0.1 mA, 10 us ramp (2026-12-21)
   :header-rows: 1

   * - Corner
     - Start-up peak
     - Start-up fall
     - Calibrated output
     - Calibration cycles
     - Samples that miss a limit
   * - tt_1p20V_25C
     - 0.8070 to 0.8303 V
     - 6.75 to 13.12 mV
     - 0.7961 to 0.8009 V
     - 19 to 20
     - none
   * - ss_1p08V_m20C
     - 0.8109 to 0.8289 V
     - 10.10 to 15.86 mV
     - 0.7959 to 0.8007 V
     - 16 to 20
     - none
   * - ff_1p32V_85C
     - 0.8080 to 0.8171 V
     - 7.96 to 13.36 mV
     - 0.7946 to 0.7999 V
     - 19
     - none

Every sample holds the limits of startup_peak (0.88 V), startup_fall (20 mV), calibrated_output (0.788 to 0.812 V) and calibration_cycles (40). The review's sample 10000027 at ss, which fell 74.9 mV on 94add7d, falls 13.2 mV and peaks at 0.812 V here. Its number no longer names the same draw: the kit draws each device's mismatch as ngspice expands the netlist, and the bench clock's input cell, removed since, stood ahead of the regulator (design notes, section Trim schedule and CI time). The worst fall over the 90 samples is 15.9 mV.

Supply current
--------------

At 0.1 mA and tt the regulator draws 17.0 uA besides the load, with the comparator and the calibration divider off (startup bench, every block extracted, read from 2 to 4 us after done). The figure includes the logic's buffer cells, which are idle after done. The feedback divider takes 2.5 uA, the bias core and its replica limit stack about 3 uA, the OTA about 7.5 uA with the replica share of its tail, the replica branch about 1.5 uA, and the supply monitor 2.3 uA (its divider 0.9 uA, its comparator tail about 1 uA, and its pull-ups). The supply-ramp boost draws nothing once the supply is flat. A weak pull-up drains the leakage of its NMOS mirror, which would otherwise add several microamps to the OTA tail when fast and hot.

Curves
------

The curves below are drawn by scripts/plot_datasheet.py (``make curves``) from the records of the load_step, loop_gain, psrr and model benches and of the trim_sweep deck (benches/curves.toml), all run at tt_1p20V_25C on the extracted core on 2026-12-21, before the dividers, the comparator and the supply monitor were drawn. Their figures at tt moved by less than 1 mV, 0.3 dB or 0.3 degrees in the final CI run. The start-up curve above is drawn by scripts/plot_startup.py (``make plots``).

.. figure:: load_step_tt.png

   Load step from 0.1 to 5 mA and back with 100 ns edges (load_step bench, extracted core).

.. figure:: loop_gain_tt.png

   Loop gain at 0.1 and 5 mA (loop_gain bench, extracted core).

.. figure:: psrr_tt.png

   Supply rejection at 5 mA (psrr bench, extracted core).

.. figure:: trim_code_tt.png

   Output against trim code at 0.1 mA, with the ideal divider's output for comparison (trim_sweep deck, extracted core). The output rises at every code, in steps of 2.95 to 3.78 mV, and lies about 0.21% above the ideal divider's output, from 0.7516 V at code 0 to 0.8551 V at code 31.

Layout
------

Every analog block is drawn from the kit's own PCells, one device at a time, and placed and wired by a short gdstk file of its own in layout/ (``make layout``), with the helpers that they share in layout/common.py. Each block has its own configuration of kind analog in signoff/, which checks DRC, LVS and the extraction and holds one row on that block alone. All seven end in SIGNOFF PASS in the CI run of the Results section.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching
     - Own row (tt / ss / ff, extracted)
   * - ota
     - 72.3 x 60.9 um, 342 fF of wiring
     - input pair common-centroid with dummies, PMOS loads and mirrors interdigitated in two mirrored rows, boost tail units interleaved with the sense diode units in one array, the reset clamp of two fingers and a dummy beside the hold switch
     - DC gain into the pass gate at 5 mA, 42 dB at least: 47.3 / 48.6 / 45.3 dB
   * - adaptive_bias
     - 70.3 x 44.7 um, 312 fF of wiring
     - 1:4 core ratio common-centroid, PMOS mirror interdigitated, the limit's reference stack at the centre of its 60 units
     - core current after a ramp, 0.5 to 3 uA: 1.04 / 0.69 / 1.60 uA
   * - pass_device
     - 112.0 x 115.5 um, 413 fF of wiring
     - replica finger at the centre of the 125-finger array, Miller plates over the array, Rc beside the gate
     - array to replica current ratio at 5 mA, 60 to 160: 88.5 / 82.7 / 93.0
   * - feedback_divider
     - 156.4 x 66.8 um, 606 fF of wiring
     - 16 rows of 16 equal segments in one array inside a ring of dummy segments, the two fine units side by side under the pass-gate tree and its inverters, 32 tap wires of 9.2 um each
     - error of the ratio at code 16 against 15/16, within 0.1%: -0.020 to +0.024% at each corner; smallest and largest step over the 32 codes, 0.5 to 1.5 of vout/256: 0.970 and 1.023 at worst
   * - cal_divider
     - 43.3 x 82.1 um, 225 fF of wiring
     - the 16 units in one row, each the same PCell the same way up, a dummy at each end, and the unit between tap and vout in the middle of the row, with the bottom switch beside it
     - error of the tap ratio against 15/16, within 0.1%: -0.005 to +0.025% at each corner
   * - comparator
     - 75.0 x 85.5 um, 503 fF of wiring
     - each preamp pair ABBA with dummies, each pair of loads interleaved in 60 um segments, the StrongARM latch, the inverters and the SR latch drawn as one half and its mirror image, the tail units together beside their enable switches
     - wrong decisions at 3 mV either side of 0.75 V, each after a decision the other way, none allowed: 0 in every sample
   * - supply_monitor
     - 65.0 x 84.9 um, 690 fF of wiring
     - the 14 divider units in one array of 47.5 um segments with dummies, the comparator pair ABBA with dummies, both 1:8 ramp mirrors with their diodes in the middle of the row, the 5 pF MIM above the divider
     - supply at which ready rises, 0.85 to 1.0 V: 0.907 to 0.917 / 0.893 to 0.904 / 0.916 to 0.925 V, falling again 13 to 19 mV lower

The rows with samples use 10 fixed-seed mismatch samples at each corner, and the figures give the range over them. The regulator's benches simulate Magic's extraction of each block with its parallel fingers merged into one instance (``make extracted``), and the kit's buffer cells from Magic's extraction of the kit's own layout. The estimated wire loads in ip/regulator.spice stand for the wires between blocks, which are not drawn, so they all stay, the 15 fF on fb and on the calibration tap too.

Magic leaves every rppd body as a node of its own, held only by its capacitors (and by signoff's 1e15 Ohm resistor), about 440 of them in the drawn blocks. The kit's rppd model already carries the body's own capacitance to the substrate, so these nodes add only their couplings. They slowed ngspice's default solver 1.7 times in a startup run, so the startup and reset_cycle decks select KLU.

.. figure:: layout_ota.png

   OTA layout, drawn by layout/ota.py.

.. figure:: layout_adaptive_bias.png

   Adaptive-bias core layout, drawn by layout/adaptive_bias.py.

.. figure:: layout_pass_device.png

   Pass device layout, drawn by layout/pass_device.py. The four Miller plates cover the transistor row.

.. figure:: layout_feedback_divider.png

   Feedback divider layout, drawn by layout/feedback_divider.py. The speed-up capacitors stand to the left of the array.

.. figure:: layout_cal_divider.png

   Calibration divider layout, drawn by layout/cal_divider.py.

.. figure:: layout_comparator.png

   Comparator layout, drawn by layout/comparator.py.

.. figure:: layout_supply_monitor.png

   Supply monitor layout, drawn by layout/supply_monitor.py. The 5 pF MIM covers the divider array.

Open items
----------

Two items stand in signoff/pending. The stretch row psrr_1m is unmet by 7.6 dB at ss, because the loop crosses over at 7 to 10 MHz with 5 mA and leaves little gain at 1 MHz. The planted fault startup_branch (the bias core's start-up branch left unconnected) is not caught by bias_startup, because on the extracted layout the bias core starts from its own wiring capacitance during the 10 us ramp at every corner. It stays listed as a miss. The same patch is planted a second time as startup_branch_held_off against the row bias_restart, where a bench clamp holds the core at zero current through the operating point with the supply up and is then released. Without the start-up branch the core stays off at ss (under 0.001 uA), so that entry catches the fault there. At tt and ff the off-current of the core's ratio units starts the faulted core within the run (section Start-up), so the fault is caught at ss only. The other planted faults are caught: boost_mirror by droop, replica_via by LVS of the pass device, core_ratio by bias_startup and sar_keep by logic_bench.
