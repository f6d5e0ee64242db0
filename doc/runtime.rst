Run times
=========

CPU time of each bench at each corner, as ``user`` time of one
``signoff sim signoff/sram16x16.toml BENCH --corner NAME -j 1`` run on 2026-12-22, with one
ngspice thread a run. At most two such runs shared the machine at a time. The plan's
budget is 180 CPU-minutes for the whole of CI, with no single run over 12 minutes.

.. list-table:: CPU seconds a run (samples are counted inside the run)
   :header-rows: 1

   * - Bench
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_105C
     - sf_1p08V_m40C
     - fs_1p32V_105C
   * - function (whole macro, 130 ns)
     - 309
     - 329
     - 339
     - 309
     - 346
   * - read_energy (whole macro, 40 ns)
     - 294
     - not a row corner
     - not a row corner
     - not a row corner
     - not a row corner
   * - leakage (whole macro, 20 ns)
     - not a row corner
     - not a row corner
     - 168
     - not a row corner
     - not a row corner
   * - core_timing (column slice, 8 mismatch samples)
     - not a row corner
     - 444
     - not a row corner
     - not a row corner
     - not a row corner
   * - hold_strike (column slice, 8 strikes)
     - 26
     - 32
     - 25
     - 25
     - 22
   * - read_margin (cell, 30 mismatch samples at 1.08 V)
     - 69
     - 58
     - 52
     - 59
     - 56
   * - read_strike (cell, bisection over 4 nodes and 2 values)
     - 23
     - 22
     - 33
     - 21
     - 36
   * - cell_leakage (cell)
     - 1.2
     - 1.4
     - 1.3
     - 1.3
     - 1.3
   * - timer (block bench)
     - 6.7
     - 7.3
     - 7.9
     - 7.1
     - 6.9
   * - row_decoder (block bench, 32 address steps)
     - 12.8
     - 12.6
     - 12.4
     - 12.5
     - 12.8

The sum over the table is 53 CPU-minutes. The planted faults rerun their rows at every
corner: ``interlock_n0_gate`` reruns ``hold_strike`` (about 2 CPU-minutes) and
``decoder_wl3_on_address2`` reruns ``row_decoder`` (about 1 CPU-minute). The longest single
run is ``function`` at fs_1p32V_105C, 5.8 minutes, under its 12-minute limit.

Whole CI
--------

``.ci/run`` in a fresh clone with an empty HOME took 597 s of wall time on 2026-12-22, on
a machine where ``nproc`` gives 8. A second run, after the cell benches were made to need
PDK_ROOT, took 642 s, and a third, after the cell benches shared their stored-state
helper, took 596 s. In the first run ``signoff run`` spent 529 s on the rows and
59 s on the two planted faults, and pytest took 6 s. The ngspice logs of that run give
about the same time a run as the table, 256 to 284 s for each ``function`` corner and 45
to 82 s for each ``core_timing`` sample. On fewer cores the wall time grows towards the
CPU total of about 57 minutes.
