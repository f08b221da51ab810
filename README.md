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

RESULTS_TABLE

## Set-up and use

The project needs the tools of the machine image: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Yosys (with read_slang), Python 3 with pytest, and `signoff`, the project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the trim logic and runs the whole regulator starting up and calibrating at the typical corner (`signoff sim signoff/hutch_vreg.toml startup --corner tt_1p20V_25C`), printing its figures |
| `make check` | builds everything from source, runs the project's own tests and `signoff run signoff/hutch_vreg.toml`, then prints the open items; `.ci/run` installs the packages and calls it |

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `regulator.spice`, the analog top with estimated wire loads |
| `rtl/sar_trim.sv` | the start-up trim state machine |
| `benches/` | ngspice decks: startup, load_step, loop_gain, psrr, bias_start, and `logic_io.spice`, which runs the state machine through d_cosim and Icarus behind kit standard cells |
| `scripts/` | the divider netlist generator and the startup bench's waveform figures |
| `signoff/` | the locked limits, the configuration and the list of open items |
| `doc/` | datasheet, design review and design notes |
