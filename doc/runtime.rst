Run times
=========

Time of each bench at each corner in the ``.ci/run`` of commit e7422f6 in a fresh clone
with an empty HOME, on 2026-12-23. Each run is one ngspice thread, and signoff ran eight at
a time on the machine's eight cores, so a figure is the run's wall time from its first to
its last file and runs somewhat longer than it would alone. The plan's budget is 180
CPU-minutes for the whole of CI, with no single run over 12 minutes.

.. list-table:: Seconds a run (a sampled row counts each sample as a run)
   :header-rows: 1

   * - Bench
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_105C
     - sf_1p08V_m40C
     - fs_1p32V_105C
   * - function (whole macro, 130 ns)
     - 520
     - 564
     - 521
     - 540
     - 495
   * - read_energy (whole macro, 45 ns)
     - 176
     - not a row corner
     - not a row corner
     - not a row corner
     - not a row corner
   * - leakage (whole macro, 40 ns)
     - not a row corner
     - not a row corner
     - 41
     - not a row corner
     - not a row corner
   * - core_timing (column slice)
     - 75
     - 86 nominal, 83 to 109 for each of 8 samples
     - 80
     - 81
     - 74
   * - hold_strike (column slice, 8 strikes)
     - 52
     - 62
     - 47
     - 53
     - 47
   * - read_margin (cell, each of 30 samples at 1.08 V)
     - 6 to 12
     - 6 to 11
     - 6 to 11
     - 6 to 11
     - 6 to 10
   * - read_strike (cell, load run and bisection over 4 nodes and 2 values)
     - 38
     - 34
     - 64
     - 34
     - 33
   * - timer (block bench)
     - 10
     - 13
     - 17
     - 13
     - 12
   * - row_decoder (block bench, 32 address steps)
     - 21
     - 20
     - 19
     - 24
     - 20

The runs of the table add up to 98 minutes. The planted faults rerun their rows at every
corner and took 80 s of wall time together. The analog configuration (DRC, LVS and
extraction of the four drawn blocks, then ``cell_leakage`` and ``core_read`` at three
corners and the layout fault's LVS) took under a minute. The longest single run is
``function`` at ss_1p08V_m40C, 564 s, under its 12-minute limit. ``read_margin`` grew from
about 1 to about 4 CPU-minutes a corner when it began to search three source placements
for each sample.

Whole CI
--------

The same ``.ci/run`` took 882 s of wall time, with ``nproc`` giving 8. It ended with
SIGNOFF PASS on ``signoff/core.toml`` and SIGNOFF OPEN on ``signoff/sram16x16.toml``, whose
open rows are all on the pending list. On fewer cores the wall time grows towards the
table's total.
