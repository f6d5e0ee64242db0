Crossings
=========

The five corners put slow and skewed-slow silicon at 1.08 V and -40 C, and fast and
skewed-fast silicon at 1.32 V and 105 C. The crossings of those ranges that no corner
covers are slow and sf silicon at 1.08 V and 105 C, and fast and fs silicon at 1.32 V and
-40 C. ``make crossings`` runs each block's shortest bench there, with nominal devices:
``timer``, ``row_decoder``, ``core_timing``, ``hold_strike`` (200 fC), ``read_margin``
(at 1.08 V) and ``read_strike``. It is not part of CI.

The figures below are from one run of ``make crossings`` on 2026-12-23
(``python3 scripts/run_crossings.py build/crossings``), which took 14.8 CPU-minutes. The
drawn blocks are extracted and the decoder, timer and write driver are schematic. Every
run finished and every row that the benches carry was met.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.08 V, 105 C
     - sf, 1.08 V, 105 C
     - ff, 1.32 V, -40 C
     - fs, 1.32 V, -40 C
   * - Read access (ns)
     - 5.14
     - 4.23
     - 2.01
     - 2.34
   * - Access window (ns)
     - 3.81
     - 3.18
     - 1.49
     - 1.71
   * - Write time (ns)
     - 1.10
     - 1.00
     - 0.56
     - 0.60
   * - Window over write time
     - 3.47
     - 3.19
     - 2.67
     - 2.85
   * - Bitline split at SAE (mV)
     - 1078
     - 1084
     - 1324
     - 1318
   * - Highest SAE in a write (mV)
     - 0.25
     - 0.28
     - 0.43
     - 0.39
   * - Highest WDEN in a read (mV)
     - 0.55
     - 0.58
     - 0.74
     - 0.71
   * - Wrong wordlines
     - 0
     - 0
     - 0
     - 0
   * - Bits upset by 200 fC in hold
     - 0
     - 0
     - 0
     - 0
   * - Read margin at 1.08 V (mV)
     - 244.6
     - 238.5
     - 236.1
     - 240.8
   * - Read-state critical charge (fC)
     - no upset up to 100
     - 79.7
     - 39.8
     - 43.8

We note two things:

- The slowest read is at the slow-hot crossing, not at ss_1p08V_m40C where the
  specification states the access row. The window chain's long NMOS slows down when hot,
  so the window grows from 2.60 ns at ss and -40 C to 3.81 ns at 105 C, and the access
  from 3.95 to 5.14 ns. It stays inside the 8 ns limit and the 10 ns CLK high time.
- The read-state critical charge is lowest at the fast-hot corner (31.2 fC at
  ff_1p32V_105C), and the fast-cold crossing gives 39.8 fC, so heat rather than supply
  sets it.

The design has no passive component, so no crossing of passives against transistors
applies.
