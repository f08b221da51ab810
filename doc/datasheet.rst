hutch-vreg datasheet
====================

hutch-vreg is an output-capacitorless LDO for 0.8 V at 0.1 to 5 mA from a 1.08 to 1.32 V supply, in IHP SG13G2 with sg13_lv devices. It trims its own output at power-up against a 0.75 V reference. The OTA, the adaptive-bias core and the pass device are drawn, and every figure on this page that involves them comes from their extracted layouts (capacitance only). The dividers, the comparator and the logic's buffer cells are simulated from their schematics with estimated wire loads on the nets between blocks. The regulator model is not built yet.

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
     - 0.75 V reference from the system
   * - clk
     - input
     - 1 MHz clock for the trim search
   * - rst_n
     - input
     - power-on reset, low until the supply ramp has ended
   * - done
     - output
     - high once the trim code is final

Operation
---------

While rst_n is low the pass gate is clamped one diode drop below vin by a diode of 16 pass fingers, which limits the pass current during the supply ramp, and the trim code is 16, which places fb at exactly 15 of the 16 divider units, so vout is 0.8 V apart from the OTA offset. After rst_n rises the state machine waits 8 cycles, enables the comparator and the calibration divider for 2 cycles, and then tries each trim bit from the MSB down in 4 cycles. A bit is kept while the calibration tap (15/16 of vout) is below vref. The comparator and the calibration divider are powered down when done rises, 30 cycles after rst_n. One trim step is 0.42% of the output near code 16, and the range is 0.750 to 0.853 V.

.. list-table:: Trim sequence
   :header-rows: 1

   * - Cycles after rst_n
     - cal_en
     - Action
   * - 0 to 7
     - low
     - vout settles at code 16
   * - 8 and 9
     - high
     - comparator and calibration divider biased
   * - 10 to 29
     - high
     - five trials of 4 cycles, cal_clk strobed in the fourth
   * - 30 onwards
     - low
     - done high, code held

Results
-------

The figures below come from ``signoff run signoff/hutch_vreg.toml`` on 2026-12-21 (the run that ``make check`` makes), with the three drawn blocks simulated from their extraction. Rows with samples use 10 fixed-seed mismatch samples at each corner. ff_wcs_1p32V_85C (fast MOS against wcs resistors and capacitors) is a corner of the project's own, added because the start-up peak was highest there. signoff's own table marks every row "schematic", because the dividers, the comparator and the buffer cells in each bench have no layout.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_1p20V_25C
     - ss_1p08V_m20C
     - ff_1p32V_85C
     - ff_wcs_1p32V_85C
   * - Calibrated output, no mismatch
     - 0.788 to 0.812 V
     - 0.7983 V
     - 0.7981 V
     - 0.8003 V
     - 0.8004 V
   * - Calibrated output, 10 samples
     - 0.788 to 0.812 V
     - 0.7960 to 0.7996 V
     - 0.7960 to 0.7999 V
     - 0.7967 to 0.8004 V
     - not a row
   * - Error before trim, 10 samples
     - printed only
     - -0.08 to +0.59%
     - -0.12 to +0.57%
     - +0.16 to +0.82%
     - not a row
   * - Calibration cycles, 10 samples
     - 40 at most
     - 30 to 31
     - 26 to 31
     - 30
     - not a row
   * - Start-up peak, 10 samples
     - 0.88 V at most
     - 0.806 to 0.829 V
     - 0.800 to 0.827 V
     - 0.815 to 0.821 V
     - 0.812 to 0.817 V
   * - Quiescent current at 0.1 mA
     - 60 uA at most (tt)
     - 14.7 uA
     - 11.8 uA (not a row)
     - 19.6 uA (not a row)
     - 17.3 uA (not a row)
   * - Droop, 0.1 to 5 mA in 100 ns
     - 0.2 V at most
     - 0.135 V
     - 0.116 V
     - 0.160 V
     - 0.158 V
   * - Phase margin at 0.1 mA
     - 45 degrees at least
     - 63.7 degrees
     - 69.7 degrees
     - 56.4 degrees
     - 59.9 degrees
   * - Phase margin at 5 mA
     - 45 degrees at least
     - 84.3 degrees
     - 96.2 degrees
     - 84.6 degrees
     - 78.2 degrees
   * - PSRR at 1 kHz, 5 mA
     - 40 dB at least
     - 48.9 dB
     - 48.2 dB
     - 51.5 dB (47.7 dB at 1.08 V)
     - 51.6 dB
   * - PSRR at 1 MHz, 5 mA (stretch)
     - 20 dB at least
     - 14.3 dB
     - 12.2 dB
     - 15.0 dB
     - 13.6 dB
   * - Bias core current after a 10 us ramp
     - 0.5 uA at least
     - 1.04 uA
     - 0.69 uA
     - 1.60 uA
     - 1.26 uA

The stretch PSRR at 1 MHz is not met. The loop crosses over at 7 to 10 MHz with 5 mA, so little loop gain is left at 1 MHz. The quiescent figures away from tt are single runs of the startup bench and are given for reference.

Stability
---------

The adaptive tail moves the crossover with the load, so the loop gain is swept over the load range by ``make margins`` (loop_gain bench at 0.1, 0.3, 1, 2 and 5 mA, extracted core, run on 2026-12-21). The margin rises with the load at every corner, and the lowest is at 0.1 mA at ff.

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
     - 65.4 (0.89)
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

Each block's shortest bench was run once at the crossings of the specification's ranges by ``make crossings`` on 2026-12-21, without mismatch and with the extracted core. Every figure meets its row. A case that misses a row or comes within 5% of its limit is kept as a row of the project's own. For the calibrated output, whose window is only 1.5% wide on each side, the margin is read against the half-width of the window (12 mV), and the smallest is 10 mV. No case came within 5%, and the two crossings that were weakest in the first design are kept as rows all the same: the start-up peak with 10 samples at ff_wcs_1p32V_85C (row startup_peak_crossed) and PSRR at 1 kHz at ff, 1.08 V and 85 C (row psrr_1k_low_supply).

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
     - 0.803 V
     - 0.817 V
     - 0.814 V
     - 0.814 V
   * - Quiescent current
     - 12.3 uA
     - 18.9 uA
     - 13.3 uA
     - 17.3 uA
   * - Droop
     - 0.112 V
     - 0.163 V
     - 0.116 V
     - 0.158 V
   * - Phase margin at 0.1 mA
     - 68.9 degrees
     - 57.6 degrees
     - 66.7 degrees
     - 59.9 degrees
   * - Phase margin at 5 mA
     - 84.7 degrees
     - 87.0 degrees
     - 89.8 degrees
     - 78.2 degrees
   * - PSRR at 1 kHz
     - 51.0 dB
     - 47.7 dB
     - 47.7 dB
     - 51.6 dB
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

Calibration accuracy
--------------------

The calibration's error budget below is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator's noise comes from .noise on its preamp with the latch in reset, and its offset from the preamp's DC imbalance over fixed-seed mismatch samples. Both come from the comparator_noise bench (``make comparator-budget``, 2026-12-21, schematic), which drives the calibration divider from a 0.8 V source and refers every figure to vout. The rppd loads make thermal noise in .noise, which was checked on one 360 um resistor against an ideal resistor of the same value (39.2 against 39.4 nV/rtHz). The StrongARM latch's own offset and noise are divided by the preamp gain of 26 to 54 and are left out.

.. list-table::
   :header-rows: 1

   * - Term
     - Value at vout
     - Share of 0.8 V
   * - Trim step, truncation to one step below 0.8 V
     - 0 to -3.3 mV
     - 0 to -0.42%
   * - Preamp and calibration divider offset, 20 samples at tt (sigma 0.61 mV)
     - 3 sigma 1.8 mV
     - 0.23%
   * - Preamp noise, integrated over its 5.7 to 7.0 MHz bandwidth
     - 76 to 105 uV rms, 3 sigma 0.31 mV
     - 0.04%
   * - Sum, worst case
     - 5.4 mV
     - 0.68%

The sum is within the specification's 1.5% with room for the OTA's offset drift between calibration and use. The calibrated output measured over 10 samples at each corner lies between 0.7960 and 0.8004 V.

Layout
------

The OTA, the adaptive-bias core and the pass device are drawn by ``scripts/draw_core.py`` (``make layout``) from the kit's own PCells, one device at a time, placed and wired by the script. Each block has its own configuration of kind analog (signoff/ota.toml, signoff/adaptive_bias.toml and signoff/pass_device.toml), which checks DRC, LVS and extraction and holds one row on that block alone. All three ended in SIGNOFF PASS on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching
     - Own row (tt / ss / ff, extracted)
   * - ota
     - 72.3 x 60.9 um, 359 fF of wiring
     - input pair common-centroid with dummies, PMOS loads and mirrors interdigitated in two mirrored rows, boost tail units interleaved with the sense diode units in one array
     - DC gain into the pass gate at 5 mA, 42 dB at least: 47.3 / 48.6 / 45.3 dB
   * - adaptive_bias
     - 70.3 x 44.7 um, 312 fF of wiring
     - 1:4 core ratio common-centroid, PMOS mirror interdigitated, the limit's reference stack at the centre of its 60 units
     - core current after a ramp, 0.5 to 3 uA: 1.04 / 0.69 / 1.60 uA
   * - pass_device
     - 112.0 x 115.5 um, 413 fF of wiring
     - replica finger at the centre of the 125-finger array, Miller plates over the array, Rc beside the gate
     - array to replica current ratio at 5 mA, 60 to 160: 88.5 / 82.7 / 93.0

The regulator's benches simulate Magic's extraction of each block with its parallel fingers merged into one instance (``make extracted``). Every estimated wire load left in ip/regulator.spice sits on a net between blocks, which no layout covers, so all of them stay.

.. figure:: layout_ota.png

   OTA layout, drawn by scripts/draw_core.py.

.. figure:: layout_adaptive_bias.png

   Adaptive-bias core layout, drawn by scripts/draw_core.py.

.. figure:: layout_pass_device.png

   Pass device layout, drawn by scripts/draw_core.py. The four Miller plates cover the transistor row.

Start-up
--------

During the 10 us supply ramp the clamp limits the pass current to a few times the OTA's sink current, so vout rises only part of the way and is not regulated until rst_n rises. Without mismatch it reaches 0.54 V at tt, 0.80 V at ss and 0.31 V at ff during the ramp, and it falls back somewhat before the ramp ends (to 0.36 V at tt). When rst_n rises the clamp is released, and the OTA, whose gate starts close to its working point, brings vout to 0.8 V within about 3 us, well ahead of the first comparison 13 cycles later. The peak over the whole start-up without mismatch is 0.807 V at tt and 0.818 V at ff.

.. figure:: startup_tt.png

   Start-up and calibration at tt_1p20V_25C, 0.1 mA, extracted core. Generated by ``scripts/plot_startup.py`` (``make plots``) from the startup bench record.

Supply current
--------------

At 0.1 mA and tt the regulator draws 14.7 uA besides the load, with the comparator and the calibration divider off (startup bench, extracted core). The feedback divider takes 2.5 uA, the bias core and its replica limit stack about 3 uA, the OTA about 7.5 uA with the replica share of its tail, and the replica branch about 1.5 uA.
