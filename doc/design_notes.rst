Design notes
============

Failures met while the blocks and benches were brought up, each with its cause and the fix that was kept.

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
