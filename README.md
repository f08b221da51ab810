# hutch-vreg

hutch-vreg is an output-capacitorless low-dropout regulator for the always-on domain of a wearable sensor hub, built in IHP SG13G2 with sg13_lv devices only. It delivers 0.8 V at 0.1 to 5 mA from a 1.08 to 1.32 V supply into an on-chip load of 500 pF, and trims its own output at power-up against a 0.75 V reference. A three-current-mirror OTA with an NMOS input pair drives a PMOS pass device. A 1:125 replica of the pass device feeds its current back into the OTA tail (adaptive current-boost bias), so the tail is a few microamps at light load and grows with the load and during fast steps. A state machine trims the feedback divider by a successive-approximation search at start-up, then powers the comparator down.

## Block diagram

```
 vin ─┬──────────────┬──────────────────────┬────────────────────────┐
      │              │                      │                        │
 adaptive_bias      ota                 pass_device                  │
 (base current,  (3 mirrors, NMOS    ┌─► PMOS array ──────────────┬──┴─ vout ─► load
  start-up,       pair, base and     │   1:125 replica ─ sense ─┐ │    (500 pF cap_cmim
  boost diode)    boost tails)       │   Cc + Rc to vout        │ │     + current source)
      │  nbias ──►  │  out ── gate ──┘                          │ │
      │  nboost ─►  │ ◄── fb                                    │ │
      └◄────────────┼──────────── sense (replica current) ◄─────┘ │
                    │ ◄── vref (0.75 V)                           │
        feedback_divider ◄── trim[4:0] ◄──┐                       │
        (16 rppd units, 32 fine taps,     │                       │
         transmission-gate tree) ─► fb    │                       │
                                 sar_trim (SystemVerilog) ◄── clk, rst_n
                                          │ cal_en, cal_clk
 cal_divider (15/16) ─► cal_tap ─► comparator ─► cal_out ──┘
                                   (rppd-loaded preamp, StrongARM, SR latch)
```

## Results

Every figure below comes from the run of `make check` (`signoff run signoff/hutch_vreg.toml`) on 2026-12-20 and from schematic netlists with estimated wire loads. No block is drawn or extracted yet, and the model is not built yet. The typical column is tt_1p20V_25C, and the worst is over tt_1p20V_25C, ss_1p08V_m20C and ff_1p32V_85C. Rows with samples use 10 fixed-seed mismatch samples at each corner. The datasheet has every corner.

| Row | Limit | Typical | Worst | Bench | Source |
|---|---|---|---|---|---|
| function_typical | 0.788 to 0.812 V | 0.7979 V | (typical only) | startup | schematic |
| function_corners | 0.788 to 0.812 V | 0.7979 V | 0.7975 V (ss) | startup | schematic |
| calibrated_output | 0.788 to 0.812 V | 0.7966 to 0.7999 V | 0.7961 V (ss) | startup, samples | schematic |
| untrimmed_error | printed | -0.05 to +0.54% | +0.65% (ff) | startup, samples | schematic |
| droop | 0.2 V at most | 0.128 V | 0.152 V (ff) | load_step | schematic (extraction pending) |
| phase_margin | 45 deg at least | 60.4 deg (0.1 mA), 81.1 deg (5 mA) | 52.5 deg (ff, 0.1 mA) | loop_gain | schematic (extraction pending) |
| quiescent | 60 uA at most | 14.7 uA | (typical only) | startup | schematic |
| psrr_1k | 40 dB at least | 47.6 dB | 47.4 dB (ss) | psrr | schematic (extraction pending) |
| calibration_cycles | 40 at most | 30 | 30 | startup, samples | schematic |
| startup_peak | 0.88 V at most | 0.862 V | 0.874 V (ff) | startup, samples | schematic |
| model_droop | 15% at most | not built | | model | pending |
| psrr_1m (stretch) | 20 dB at least | 15.6 dB | 13.4 dB (ss), unmet | psrr | schematic |
| bias_startup | 0.5 uA at least | 1.05 uA | 0.70 uA (ss) | bias_start | schematic |
| logic_bench | 0 failures | not built | | logic | pending |
| logic_setup_slack, logic_hold_slack, logic_route_violations | 0 at least, 0 at most | not built | | flow | pending |

The run ended in `SIGNOFF OPEN`: every row above that is not met stands in `signoff/pending`, with the parts not built yet (the model, the logic bench and flow, the three drawn blocks, the planted faults and the crossed corners). CI took 10.5 minutes on 8 cores (72 CPU minutes). One startup run takes 2.1 to 2.5 CPU minutes.

## Set-up and use

The project needs the tools of the machine image: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Yosys (with read_slang), Python 3 with pytest, and `signoff`, the project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the trim logic and runs the whole regulator starting up and calibrating at the typical corner (`signoff sim signoff/hutch_vreg.toml startup --corner tt_1p20V_25C`), printing its figures |
| `make check` | builds everything from source, runs the project's own tests and `signoff run signoff/hutch_vreg.toml`, then prints the open items; `.ci/run` installs the packages and calls it |
| `make plots` | runs the startup bench at the typical corner and redraws `doc/startup_tt.png` (needs matplotlib, which CI does not install) |

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `regulator.spice`, the analog top with estimated wire loads |
| `rtl/sar_trim.sv` | the start-up trim state machine |
| `benches/` | ngspice decks: startup, load_step, loop_gain, psrr, bias_start, with `fixtures.spice` (the 500 pF load and the idle trim code) and `logic_io.spice`, which runs the state machine through d_cosim and Icarus behind kit standard cells |
| `scripts/` | the divider netlist generator (`ip/feedback_divider.spice` and `ip/cal_divider.spice` are its output, checked by `make check`), the startup bench's waveform figures and the datasheet plot |
| `tests/` | tests of the project's own measurement code |
| `signoff/` | the locked limits, the configuration and the list of open items |
| `doc/` | datasheet, design review and design notes |
