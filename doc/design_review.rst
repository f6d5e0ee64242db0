Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. A second
reading of the plan and the specification added one case, a review of the first cut
added findings 10 to 16, a review of the drawn core added findings 17 to 26, and a
comparison of the datasheet and view with the circuit added finding 27. Each row
gives the failing case, its severity, the fix and what covers it now. Items still open stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Q follows a write. With SAE low the sense amplifier's latch nodes follow the written
       bitline down to about ``|Vtp|``, below a NAND latch's trip point at 1.2 V.
     - serious
     - The output latch of ``sense_amp`` is set and reset only through stacks gated by SAE.
     - ``function`` checks Q after every cycle once a word has been read, including the
       write and the CE-low cycle. It read no wrong bit at any of the five corners.
   * - 2
     - CI time. A whole-macro transient costs about 0.1 s a time point, and the first
       sequences and searches came to 157 to 365 CPU-minutes.
     - serious
     - Six function cycles with a 100 ps maximum step and a minutes entry, strikes on the
       slice with state by ``.ic``, the read strike search on the cell, and a timer of a
       few long-channel stages.
     - CPU time per bench and corner, about 57 CPU-minutes in all, and the wall time of a
       whole CI run in a fresh clone (596 to 642 s) are recorded in ``doc/runtime.rst``. The
       longest single run is ``function`` at fs_1p32V_105C, 5.8 minutes.
   * - 3
     - Planted faults after drawing. A schematic-only patch leaves the extracted netlist
       unchanged, and a strike inside ``sram_core`` can't reach unlabelled nodes.
     - serious
     - Strikes land on standalone cells at the bench's top level, and the layout script
       takes every size from the netlist. The interlock fault patches the netlist and the
       layout script together, and its build step redraws the layout.
     - ``signoff run`` of ``signoff/sram16x16.toml`` in CI reruns ``hold_strike`` on the
       patched, redrawn and extracted cell as the ``interlock_n0_gate`` fault, and
       ``read_margin`` and ``model_margin`` under the access-width fault, also redrawn.
       ``model_margin`` catches that fault (77.1 mV at ff_1p32V_105C). ``read_margin`` does
       not (87.3 mV at worst, above its 80 mV limit), which stays a listed miss in
       ``signoff/pending`` with its note in ``doc/failures.rst``.
   * - 4
     - SAE pulses on a write followed by a read, because WE reaches the SAE gate before the
       timer's clock.
     - minor
     - ``timer`` captures CE and WE on the rising CLK edge, and gates with a clock that is
       delayed past the flip-flops' clock-to-Q.
     - ``function`` (WE falls with CLK after the write to word 10, Q checked) and the
       ``timer`` block bench.
   * - 5
     - Column 1 floats in the column slice.
     - minor
     - The slice has a precharge on column 1 on the real PCHB.
     - ``core_timing`` prints BL1 and BLB1 at SAE rise.
   * - 6
     - The access budget did not add up, and bitlines swing to the rail.
     - minor
     - Budget rewritten as CLK to WLEN, window and SAE to Q.
     - ``core_timing`` prints the window, CLK to wordline, SAE to Q and the access time at
       ss_1p08V_m40C. ``read_energy`` at tt_1p20V_27C.
   * - 7
     - The strike amplitude was called the peak.
     - minor
     - Amplitude is Q / 45 ps.
     - ``tests/test_strike_charge.py`` simulates each strike line of ``hold_strike`` into
       1 ohm and checks 200 fC within 1% and its polarity.
   * - 8
     - Wire loads counted twice once the cell is drawn.
     - minor
     - Per-cell loads left ``dice_array`` and the slice once the cell was drawn. The slice
       keeps only the missing columns' share of each wordline.
     - ``doc/layout.rst`` compares the extracted cell's bitline and wordline capacitance
       with the estimates that they replace.
   * - 9
     - Decoder errors on 14 of the 16 words pass every row. A NAND3 on the wrong predecode
       line opens two words for one address and none for another, and the function and
       timing benches use only a few words.
     - serious
     - A project row, ``decoder_select``, on ``row_decoder`` alone steps all 16 addresses
       with WLEN low and high and counts wordlines that differ from the single expected
       one. The limit is 0.
     - ``row_decoder`` bench at every corner. The planted fault
       ``tests/faults/decoder_wl3_on_address2.patch`` wires word 3's NAND3 to the
       predecode line of address 2; a run of the bench on the patched copy at
       tt_1p20V_27C gave 2 wrong lines, and CI reruns it as a ``[[fault]]``.
   * - 10
     - No write overturns a held value at most corners, because the function bench wrote
       words straight from power-up.
     - serious
     - Every word that ``function`` writes first holds the complement of its write, set by
       ``.ic`` during the supply ramp, and the preset is checked again just before the
       write. A lost preset counts as a wrong bit.
     - ``function`` at every corner, sf and fs included.
   * - 11
     - Timing over corners was judged nowhere. The bitline split, the window against the
       write time and SAE staying low in a write were printed at ss alone.
     - serious
     - Project rows ``bitline_split`` and ``window_over_write`` on ``core_timing``, and
       ``timer_sae_in_write`` and ``timer_wden_in_read`` on ``timer``, at every corner.
     - Those rows in ``signoff run``. ``window_over_write`` missed on the drawn core at
       sf and ss, and the window chain was lengthened (``doc/failures.rst``).
   * - 12
     - The read strike bench's bitline was too light, because it left out the sense
       amplifier's, write driver's and precharge's drains.
     - serious
     - The bench measures the load of the column's own devices at its corner once a run
       (15 cells, the sense amplifier and the write driver) and keeps the real precharge.
       With the drawn cell the wire comes from the extraction. The pull-up and pull-down
       were resized in three recorded attempts.
     - ``read_strike`` at every corner on the extracted cell. ``make strike-map`` confirmed
       the worst node once on the column slice of the first drawn cell with schematic
       periphery (29.7 fC against 31.2 fC on the cell, at ff_1p32V_105C, recorded in
       ``doc/records/strike_map_slice.csv``).
   * - 13
     - Read margin took the mildest reading, with sources on the two 0-nodes only.
     - serious
     - Four sources of one value, each in the direction that aids flipping. The 0-node and
       1-node figures are printed as records by nominal runs (``make crossings``, or
       ``signoff sim`` with ``--samples 0``), and mismatch samples search the four-source
       margin alone.
     - ``read_margin``, 30 samples at each corner, on the extracted cell.
   * - 14
     - No clock period or minimum CLK-high time was stated.
     - minor
     - The datasheet gives the period and CLK-high time that the benches use, and setup
       and hold of A, D, CE and WE, each from a measured figure that names its run.
     - ``core_timing`` at every corner, and ``make input-timing`` (the ``input_timing``
       bench on the column slice at ss_1p08V_m40C, ff_1p32V_105C and ss at 105 C).
   * - 15
     - The slow-hot and fast-cold crossings were never simulated.
     - minor
     - ``make crossings`` runs each block's shortest bench at the four crossings.
     - Its recorded figures in ``doc/crossings.rst``.
   * - 16
     - A struck 0-node rises far past a diode drop above VDDA at large charge.
     - minor
     - Rechecked on the extracted cell, whose drawn junctions are larger. At 200 fC a struck
       0-node still peaks at 2.28 V (0.96 V over VDDA) and a struck 1-node at -0.90 V, at
       ff_1p32V_105C, with a peak strike current of about 3 mA through the drain junction.
       Every node returned to its rail and no bit flipped.
     - ``hold_strike`` on the extracted cell prints each struck node's deepest excursion
       (``signoff sim`` at ff_1p32V_105C on 2026-12-23).
   * - 17
     - Two struck nodes flip the cell at a few fC each (hold, nominal): a 0-node pushed up
       with the next node of the ring pulled down at 4.9 fC a node at tt, both 1-nodes at
       8.8 fC, both 0-nodes at 19.5 fC. The drawn cell put those junctions 1.06, 1.99 and
       2.02 um apart edge to edge.
     - serious
     - The cell is redrawn in two halves 5 um apart, with the pull-up row's node order
       rotated against the pull-down row's, so every pair that flips has one node in each
       half (``doc/layout.rst``). The area a bit grew from 21.48 to 27.82 um2.
     - Project row ``pair_distance`` (at least 4 um) on the drawn cell, and the two-node
       strike record of every pair kind and stored value at the five corners
       (``make pair-strike``, ``doc/records/pair_strike.csv``).
   * - 18
     - No whole macro could be drawn: the sense amplifier was wider than the column, and the
       write driver, decoder and timer were not drawn.
     - serious
     - Every periphery block drawn at the pitch: the redrawn cell's 9.29 um column holds the
       precharge, write driver and sense amplifier, and one row driver sits in each
       2.995 um row. The predecoder is drawn for the corner.
     - DRC, LVS and a row of its own for each drawn block in ``signoff/core.toml``. Blocks
       not drawn yet and the assembled macro are on the pending list.
   * - 19
     - The undriven bitline floats in a write and the cell discharges it (BLB to 0.35 V at
       tt), so the rising nodes' access devices pull them back.
     - minor
     - The write driver holds the undriven bitline at the supply through a PMOS stack that
       is on only in a write.
     - ``core_timing``'s ``write_time`` and ``window_over_write`` at every corner.
   * - 20
     - Precharge turned on 0.27 ns before WDEN fell at the end of a write, so the
       precharge and the write driver conducted together.
     - minor
     - WDEN now ends with the write window, well before CLK falls and precharge returns.
     - Project rows ``timer_wden_before_pchb`` and ``timer_pchb_before_wden`` on the timer
       bench at every corner.
   * - 21
     - A read kept its wordline open about 2.4 ns after the bitline had reached the rail.
     - minor
     - A read window of its own, tapped after the chain's first stage, 3.6 times the time of
       a 120 mV split at ss. The write keeps the whole chain.
     - ``bitline_split`` and ``read_access`` at every corner. The decoder still closes the
       wordline about 0.5 ns after WLEN falls, 0.68 ns after SAE at ss, which is harmless
       because the sense amplifier is isolated by then.
   * - 22
     - The model tied the bitlines to the supply where the read margin bench holds them
       through the precharge, so part of the stated agreement came from the two
       definitions differing.
     - minor
     - The model's bitlines are two more unknowns, held by the precharge's fitted PMOS.
     - ``model_agreement``, and model tests of the bitline levels in a read.
   * - 23
     - The read-state critical charge is lowest about 25 ps after the wordline's mid-rise,
       not at it.
     - minor
     - ``read_strike`` strikes at 0, 25 and 50 ps after the mid-rise and takes the worst.
     - ``read_strike`` at every corner (26.6 fC at ff_1p32V_105C, 50 ps late, extracted
       cell, in the CI run of cf38b28).
   * - 24
     - The controller compared with ``!=``, so a read of an unknown value passed.
     - minor
     - It compares with ``!==``.
     - The controller bench's case of an address that opens no word (``open_6``), which
       fails 6 checks with ``!=``.
   * - 25
     - The sense amplifier's two latch nodes carried unequal wiring (2.00 and 1.89 fF).
     - minor
     - The cross-coupling wires swap tracks at the centre line, so each is the other's
       mirror image but for a short Metal3 bridge.
     - The layout notes give both latch nodes' extracted wiring, 2.091 and 2.104 fF
       (``signoff extract`` of ``sense_amp``).
   * - 26
     - The cell had no boundary layer and its drawn box overhung its row pitch.
     - minor
     - Every drawn block has a prBoundary at its pitch.
     - DRC and LVS of the drawn blocks, and of the assembled macro once it exists.
   * - 27
     - The view and datasheet gave control setup, clock to Q and read-state critical charge
       that the drawn circuit does not give.
     - serious
     - Figures corrected or withdrawn, each naming its run and Q load.
     - The datasheet's timing and electrical tables.
