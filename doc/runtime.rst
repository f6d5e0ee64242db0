Run times
=========

Time of each bench at each corner in the ``.ci/run`` of commit 83fe97a in a fresh clone
with an empty HOME, on 2026-12-23. Each ngspice run is one thread, and signoff ran eight at
a time on the machine's eight cores, so a figure is the run's wall time from its first to
its last file and runs somewhat longer than it would alone. The plan's budget is 180
CPU-minutes for the whole of CI, with no single run over 12 minutes. The two benches with
no corner are listed under tt_1p20V_27C, where signoff files them.

.. list-table:: Seconds a run (a sampled row counts each sample as a run)
   :header-rows: 1

   * - Bench
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_105C
     - sf_1p08V_m40C
     - fs_1p32V_105C
   * - function (whole macro, 130 ns)
     - 513
     - 525
     - 482
     - 529
     - 480
   * - read_energy (whole macro, 45 ns)
     - 193
     - not a row corner
     - not a row corner
     - not a row corner
     - not a row corner
   * - leakage (whole macro, 40 ns)
     - not a row corner
     - not a row corner
     - 40
     - not a row corner
     - not a row corner
   * - core_timing (column slice)
     - 80
     - 76 to 102, nominal and each of 8 samples
     - 76
     - 85
     - 85
   * - hold_strike (column slice, 8 strikes)
     - 54
     - 72
     - 55
     - 60
     - 58
   * - read_margin (cell, each of 30 samples at 1.08 V)
     - 3 to 5
     - 3 to 5
     - 3 to 5
     - 3 to 4
     - 3 to 5
   * - read_strike (cell, load run and bisection over 4 nodes and 2 values)
     - 48
     - 41
     - 62
     - 37
     - 38
   * - model (device sweeps, fit, model margin and estimate, transistor margin)
     - 21 to 23, at each of 3 supplies
     - 21
     - 19
     - 19
     - 20
   * - timer (block bench)
     - 11
     - 11
     - 11
     - 10
     - 9
   * - row_decoder (block bench, 32 address steps)
     - 21
     - 24
     - 22
     - 23
     - 22
   * - bist_sim (Icarus, no corner)
     - 3
     -
     -
     -
     -
   * - bist_flow (OpenROAD flow and two timing runs, no corner)
     - 109
     -
     -
     -
     -

The runs of the table add up to 89 minutes. ``read_margin`` now takes 3 to 5 s a sample,
because a mismatch sample searches only the four-source margin (``doc/failures.rst``). The
longest single run is ``function`` at sf_1p08V_m40C, 529 s, under its 12-minute limit.

Each planted fault reruns its row at every corner on one core, and the faults run side by
side. The access-width fault's rerun of ``read_margin`` (30 samples at five corners) took
483 s and set the length of the faults group, 484 s. The others took 224 s (interlock,
``hold_strike``), 106 s (decoder), 101 s (access width, ``model``) and 3 s (March order).
The analog configuration (DRC, LVS and extraction of the four drawn blocks, then
``cell_leakage`` and ``core_read`` at three corners and the layout fault's LVS) took under
a minute, and the tests 65 s.

Whole CI
--------

The same ``.ci/run`` took 1251 s of wall time, with ``nproc`` giving 8: 677 s for the
models configuration's rows and 484 s for its faults. It ended with SIGNOFF PASS on
``signoff/core.toml`` and SIGNOFF OPEN on ``signoff/sram16x16.toml``, whose one open item,
the access-width fault that ``read_margin`` does not catch, is on the pending list. On
fewer cores the wall time grows towards the table's total.
