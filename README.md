# hutch-vreg

hutch-vreg is an output-capacitorless low-dropout regulator for the always-on domain of a wearable sensor hub, built in IHP SG13G2 with sg13_lv devices only. It delivers 0.8 V at 0.1 to 5 mA from a 1.08 to 1.32 V supply into an on-chip load of 500 pF, and trims its own output at power-up against a 0.75 V reference. A three-current-mirror OTA with an NMOS input pair drives a PMOS pass device. A one-finger replica of the 125-finger pass device feeds its current back into the OTA tail (adaptive current-boost bias), so the tail is a few microamps at light load and grows with the load and during fast steps. Until a supply monitor finds the supply above about 0.91 V, the pass gate is clamped one diode drop below the supply, and while the supply ramps the monitor adds a boost to the OTA tail, so on the specified 10 us ramp the output rises with the supply and falls back by at most 17.4 mV at the listed corners over their mismatch samples (startup_fall, extracted). The output is regulated whenever the supply is up, however long the power-on reset lasts. A state machine trims the feedback divider by a successive-approximation search at start-up, then powers the comparator down.

## Block diagram

```
 vin ─┬──────────────┬──────────────────────┬────────────────────────┐
      │              │                      │                        │
 adaptive_bias      ota                 pass_device                  │
 (base current,  (3 mirrors, NMOS    ┌─► PMOS array ──────────────┬──┴─ vout ─► load
  start-up,       pair, base tail,   │   replica finger ─ sense ┐ │    (500 pF cap_cmim
  replica limit)  sense diode and    │   Cc + Rc to vout        │ │     + current source)
      │           boost tail, gate   │                          │ │
      │           clamp on en)       │                          │ │
      │  nbias ──►  │  out ── gate ──┘                          │ │
      │  nboost ◄─► │ ◄── fb                                    │ │
      └◄────────────┼──────────── sense (replica current) ◄─────┘ │
                    │ ◄── vref (0.75 V), en ◄── ready             │
 supply_monitor ─► ready, and a tail boost into nboost            │
 (vin divider against vref,       while vin ramps)                │
        feedback_divider ◄── trim[4:0] ◄──┐                       │
        (16 rppd units, 32 fine taps,     │                       │
         transmission-gate tree) ─► fb    │                       │
                                 sar_trim (SystemVerilog) ◄── clk, rst_n
                                          │ cal_en, cal_clk
 cal_divider (15/16) ─► cal_tap ─► comparator ─► cal_out ──┘
                                   (rppd-loaded preamp, StrongARM, SR latch)
```

## Results

Every figure below comes from `signoff run signoff/hutch_vreg.toml` on 2026-12-21, the run that `make check` makes. Every analog block is simulated from its extracted layout (capacitance only) and the logic's buffer cells from the kit's own layout (the bench clock reaches its bridge without a cell), with estimated wire loads on the nets between blocks, which are not drawn. The typical column is tt_1p20V_25C. The worst is over tt_1p20V_25C, ss_1p08V_m20C and ff_1p32V_85C, and ff_wcs_1p32V_85C (fast MOS against wcs passives) where a row runs there. Rows with samples use 10 fixed-seed mismatch samples at each corner. The datasheet has every corner, the crossings, the margins over load and the calibration's error budget.

| Row | Limit | Typical | Worst | Bench | Source |
|---|---|---|---|---|---|
| function_typical | 0.788 to 0.812 V | 0.7983 V | (typical only) | startup | extracted |
| function_corners | 0.788 to 0.812 V | 0.7983 V | 0.7970 V (ff) | startup | extracted |
| calibrated_output | 0.788 to 0.812 V | 0.7962 to 0.8002 V | 0.7962 V (tt) | startup, samples | extracted |
| untrimmed_error | printed | +0.15 to +0.45% | +0.69% (ff) | startup, samples | extracted |
| droop | 0.2 V at most | 0.135 V | 0.160 V (ff) | load_step | extracted |
| phase_margin | 45 deg at least | 63.5 deg (0.1 mA), 84.2 deg (5 mA) | 56.1 deg (ff, 0.1 mA) | loop_gain | extracted |
| quiescent | 60 uA at most | 17.0 uA | (typical only) | startup | extracted |
| psrr_1k | 40 dB at least | 48.9 dB | 48.2 dB (ss) | psrr | extracted |
| psrr_1k_low_supply (own row) | 40 dB at least | | 46.9 dB (ff at 1.08 V) | psrr | extracted |
| calibration_cycles | 40 at most | 19 | 19 | startup, samples | extracted |
| startup_peak | 0.88 V at most | 0.807 to 0.813 V | 0.829 V (ss) | startup, samples | extracted |
| startup_peak_crossed (own row) | 0.88 V at most | | 0.819 V (ff_wcs) | startup, samples | extracted |
| startup_fall (own row) | 20 mV at most | 6.6 to 11.4 mV | 17.4 mV (ss) | startup, samples | extracted |
| reset_held (own row) | 1.5% at most | 0.21% | 0.47% (ff_wcs) | reset_cycle | extracted |
| reset_warm (own row) | 1.5% at most | 0.25% | 0.56% (ff) | reset_cycle | extracted |
| reset_calibrated_first, reset_calibrated_second (own rows) | 0.788 to 0.812 V | 0.7983 V | 0.7970 V (ff) | reset_cycle | extracted |
| trial_settle (own row) | 1333 ns at most | 776 ns | 1298 ns (ff_wcs) | trim_settle | extracted |
| enable_settle (own row) | 1333 ns at most | 818 ns | 946 ns (ff_wcs) | trim_settle | extracted |
| ramp_settle (own row) | 3333 ns at most | 2754 ns | 2754 ns (tt) | trim_settle | extracted |
| model_droop | 15% at most | 3.5% | 5.7% (ff) | model | model against the extracted blocks |
| psrr_1m (stretch) | 20 dB at least | 14.5 dB | 12.4 dB (ss), unmet | psrr | extracted |
| bias_startup | 0.5 uA at least | 1.04 uA | 0.69 uA (ss) | bias_start | extracted |
| bias_restart (own row) | 0.5 uA at least | 1.04 uA | 0.69 uA (ss) | bias_restart | extracted |
| logic_bench | 0 failures | 0 | (no corner) | logic | logic in Icarus, with the model set from the blocks at tt through d_cosim |
| logic_setup_slack | 0 ns at least | 798.864 ns | (worst of slow and fast) | flow | routed logic |
| logic_hold_slack | 0 ns at least | 0.175 ns | (worst of slow and fast) | flow | routed logic |
| logic_route_violations | 0 at most | 0 | (no corner) | flow | routed logic |

Every analog block is drawn and has its own configuration of kind analog, which checks DRC, LVS and the extraction and holds its rows on the block alone. All seven end in `SIGNOFF PASS`. Rows with samples use 10 fixed-seed mismatch samples at each corner.

| Configuration | Row | Limit | tt / ss / ff (extracted) | Size |
|---|---|---|---|---|
| signoff/ota.toml | ota_gain, DC gain into the pass gate at 5 mA | 42 dB at least | 47.3 / 48.6 / 45.3 dB | 72.3 x 60.9 um |
| signoff/adaptive_bias.toml | core_current after a 10 us ramp | 0.5 to 3 uA | 1.04 / 0.69 / 1.60 uA | 70.3 x 44.7 um |
| signoff/pass_device.toml | replica_ratio at 5 mA | 60 to 160 | 88.5 / 82.7 / 93.0 | 112.0 x 115.5 um |
| signoff/feedback_divider.toml | fb_ratio_16, error against 15/16 at code 16, samples | within 0.1% | -0.020 to +0.024% at each corner | 156.4 x 66.8 um |
| | fb_step_min and fb_step_max over the 32 codes, samples | 0.5 to 1.5 of vout/256 | 0.970 to 1.023 at each corner | |
| signoff/cal_divider.toml | tap_ratio, error against 15/16, samples | within 0.1% | -0.005 to +0.025% at each corner | 43.3 x 82.1 um |
| signoff/comparator.toml | comparator_decisions, wrong decisions 3 mV either side of 0.75 V, samples | 0 | 0 at each corner | 75.0 x 85.5 um |
| signoff/supply_monitor.toml | ready_threshold, supply at which ready rises, samples | 0.85 to 1.0 V | 0.907 to 0.917 / 0.893 to 0.904 / 0.916 to 0.925 V | 65.0 x 84.9 um |

The regulator's run ended in `SIGNOFF OPEN`. Two items stand in `signoff/pending`: the unmet stretch row psrr_1m, and the planted fault startup_branch, which bias_startup does not catch because the bias core starts from its own wiring capacitance during the supply ramp on the extracted layout. The same patch, planted again against the row bias_restart (a bench clamp holds the core at zero current with the supply up and is then released), is caught at ss. At tt and ff the off-current of the core's ratio units restarts the faulted core within that run. The faults boost_mirror (caught by droop), core_ratio (caught by bias_startup), replica_via (caught by LVS of the pass device) and sar_keep (caught by the logic bench) are caught. The model's droop lies 3.5 to 5.7% under the transistors' at the four corners, and with the boost-mirror fault it moved with them in the earlier run with the core drawn (0.178 against 0.179 V at tt).

## CI time

`.ci/run` on a clean clone of 4ef64d1, with ../shared beside it, an empty HOME and CI=true, took 10.1 minutes on this machine's 8 cores and 64.0 CPU minutes (62.6 user, 1.4 system). The later commits change only documents. A run of ae59662, before the ramp and sample tables read their limits from the configuration, took 7.8 minutes and 48.4 CPU minutes, and one of 9e2b0b8 took 11.3 minutes and 52.8 CPU minutes with `make montecarlo` running beside it. These commits add the supply-edge benches, which no row runs yet, and the targets `make transients`, `make ramps` and `make montecarlo`, which run outside CI, so the checks and their runs are those of a68d2a3. A clean clone of a68d2a3 took 9.5 minutes and 62.7 CPU minutes, and one of 94add7d, the design before the trim search was set by its settling, took 18.0 minutes and 123.9 CPU minutes on the same machine the same day. The machine's speed varies from run to run: the same 94add7d took 37.3 minutes and 256 CPU minutes in an earlier review. By CPU time, the run of 4ef64d1 would take about 32 minutes on 2 cores, and that of ae59662 about 25.

`make cost` (scripts/ci_cost.py) reads the table below from the run folders that `make check` leaves in build/signoff. A run's seconds run from its command file to its log, and they are close to CPU seconds while 8 runs share 8 cores. The seven block configurations run side by side with 8 runs each, so their seconds include waiting for a core. Timepoints are ngspice's own count (rusage) at tt_1p20V_25C: for a68d2a3 from the CI run, and for 94add7d from its decks run again at tt with rusage added, side by side with the new ones.

| Bench | Runs | Seconds a run, 94add7d | Seconds a run, a68d2a3 | Timepoints at tt, 94add7d | Timepoints at tt, a68d2a3 | Run seconds, 94add7d | Run seconds, a68d2a3 |
|---|---|---|---|---|---|---|---|
| startup | 44 | 97 to 141 | 25 to 49, and 108 for one tt sample | 9601 | 3323 | 4839 | 1638 |
| reset_cycle | 4 | 270 to 297 | 96 to 99 | 24421 | 7691 | 1137 | 389 |
| trim_settle | 4 | | 38 to 46 | | 4321 | | 171 |
| load_step, loop_gain, psrr, model, bias_start, bias_restart, logic, flow | 31 run folders | 5 to 55 | 7 to 91 | | | 560 | 844 |
| planted faults of the regulator | 5 faults (74 run folders) | | | | | 590 | 493 |
| seven block configurations (rows, DRC, LVS, extraction) | 152 run folders | | | | | 1563 | 1080 |
| all | | | | | | 8694 | 4619 |

Three things cut the cost. The search takes 19 cycles instead of 30, and the startup and reset_cycle transients end 0.5 us after their last window, which lies 2 to 4 us after done (33 us instead of 56 us for startup, 126 us instead of 145 us for reset_cycle). The bench clock reaches the logic's bridge without an input cell, whose switching took more than half of the time steps. reset_cycle, which holds one code for most of its run, takes its time step up to 100 ns. The design notes give the paired runs behind each, and what was tried and dropped. The machine ran slower in the middle of the a68d2a3 run, where the startup runs took 34 to 49 s against 25 to 27 s at its start, and the short benches of the regulator took longer than in the 94add7d run for the same reason.

Rows run in the order in which they are listed, the specification's rows first. The four reset_cycle runs, the longest at about 100 s each, start 4.9 minutes into the signoff runs and end at 6.8 minutes, before the last startup runs at ff_wcs_1p32V_85C. These end the regulator's benches at 7.4 minutes, so its benches end with startup runs rather than with the long ones, and its planted faults end at 9.3 minutes.

## Set-up and use

The project needs the tools of the machine image: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, Icarus Verilog, Yosys (with read_slang), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout (for the kit's PCells), Magic and Netgen, Python 3 with pytest, gdstk, numpy and matplotlib, and `signoff`, the project's sign-off command. On a fresh machine two commands do all the set-up and work: `make` runs the main job and `make check` passes the tests, and each first installs the Python packages (`make deps`). Only the last line `SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the model and the trim logic, draws and extracts the core, and runs the whole regulator starting up and calibrating at the typical corner (`signoff sim signoff/hutch_vreg.toml startup --corner tt_1p20V_25C`), printing its figures |
| `make check` | builds everything from source (the model, the logic, synthesis, the dividers, the seven layouts and their extraction), runs the project's own tests, signs off the seven drawn blocks and then the regulator (`signoff run` on each configuration in `signoff/`), and prints the open items; `.ci/run` installs the packages and calls it |
| `make layout` | draws the seven analog blocks into `build/gds` (`make layout-png` also redraws their pictures in `doc/`) |
| `make crossings`, `make margins`, `make comparator-budget` | runs outside CI, recorded in the datasheet: each block's shortest bench at the crossings of the specification's ranges, the loop gain from 0.1 to 5 mA, and the comparator's noise, preamp offset and trip points |
| `make plots` | runs the startup and reset_cycle benches at the typical corner and redraws `doc/startup_tt.png` and `doc/reset_cycle_tt.png` |
| `make transients` | runs the ramp_fast, brownout and line_step benches at the typical corner and redraws `doc/supply_transients_tt.png` |
| `make ramps`, `make montecarlo` | runs outside CI, recorded in the datasheet: the start-up at supply ramps of 1, 10, 30 and 100 us at every corner and into 5 mA, and the start-up with 30 mismatch samples at tt, ss and ff from seed base 1000 |
| `make cost` | prints the runs, seconds and timepoints of every bench of the last `make check`, read from its run folders in `build/signoff` |
| `make curves` | runs the load_step, loop_gain, psrr and model benches and the trim sweep at the typical corner and redraws the datasheet's curves |
| `make model-records` | runs the model bench at the typical corner, then the long load-step records and the calibration over the whole trim range on the model, and writes `doc/model_records.rst` |
| `make flow` | takes the trim logic through the stock OpenROAD flow into `build/flow` and prints its slacks and violations (CI runs it inside the flow bench) |

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (ota, adaptive_bias, pass_device, supply_monitor, feedback_divider, cal_divider, comparator), and `regulator.spice`, the analog top with estimated wire loads on the nets between blocks |
| `rtl/sar_trim.sv` | the start-up trim state machine |
| `model/regulator.va` | the regulator's Verilog-A model, compiled by OpenVAF |
| `flow/` | the OpenROAD flow script of the trim logic, its configuration, constraints and notes |
| `benches/` | ngspice decks: startup, reset_cycle, trim_settle, ramp_fast, brownout, line_step, load_step, loop_gain, psrr, bias_start, bias_restart and comparator_noise for the regulator, ota_gain, bias_core, pass_ratio, fb_codes, cal_ratio, comparator_decisions and monitor_threshold for the drawn blocks alone, comparator_trip with its configuration `comparator_trip.toml` for `make comparator-budget`, with `fixtures.spice` (the 500 pF load and the idle trim code), `logic_io.spice`, which runs the state machine through d_cosim and Icarus behind kit standard cells, `sar_trim_reset.sv`, the Icarus reset test, `model/`, the model bench's characterisation decks and the long records' deck, `trim_sweep.sp`, and `crossings.toml` and `curves.toml`, the configurations run by `make crossings` and `make curves` |
| `layout/` | one gdstk file a drawn block, which draws it from the kit's own PCells into `build/gds/` (`make layout`), and `common.py`, the device and wiring helpers that they share |
| `scripts/` | `merge_fingers.py`, which folds the parallel fingers of an extracted netlist into one instance, the divider netlist generator (`ip/feedback_divider.spice` and `ip/cal_divider.spice` are its output, checked by `make check`), the startup and reset_cycle benches' waveform figures, the trim_settle bench's settling figures, the tables of `make ramps` and `make montecarlo`, the supply-transient plot, the CI cost table, the model bench, the long records, the logic bench, the flow's figures and the datasheet plots |
| `tests/` | tests of the project's own measurement and netlist code, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the regulator's configuration, one configuration of kind analog for each drawn block, and the list of open items |
| `doc/` | datasheet, design review, design notes, the datasheet's curves and one picture of each drawn block (written by `make plots`, `make curves` and `make layout-png`), and `model_records.rst`, written by `make model-records` |
