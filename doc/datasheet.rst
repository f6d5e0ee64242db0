sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit static RAM for IHP SG13G2, built from 12-transistor DICE
cells with sg13_lv devices only. It holds trim and configuration words for a
power-management chip in satellite and avionics supplies. A charge strike on any single
storage node of a cell in hold does not flip its bit. It works from 1.08 to 1.32 V and
from -40 to 105 C, and every figure below is untrimmed.

A March C- controller (``rtl/mbist.sv``) tests the array after reset and then hands the
port to the trim loader. It is described at the end.

Block diagram
-------------

::

                     A[3:0]
                       |
     CLK CE WE --> timer --WLEN--> row_decoder --WL[15:0]--+
                     |                                     |
                     +--PCHB-->  precharge[i]   (VDDA)     |
                     |           BL[i] / BLB[i] <----> dice_array 16 x 16
                     +--WDEN-->  write_driver[i] <-- D[i]
                     +--SAE--->  sense_amp[i]    --> Q[i]        i = 0..15

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - an access starts on the rising edge
   * - CE
     - input
     - chip enable, active high, captured on the rising edge
   * - WE
     - input
     - write enable, active high, captured on the rising edge
   * - A[3:0]
     - input
     - word address, not registered
   * - D[15:0]
     - input
     - write data, not registered
   * - Q[15:0]
     - output
     - read data, held until the next read
   * - VDD
     - supply
     - periphery (decoder, timer, write drivers, sense amplifiers)
   * - VDDA
     - supply
     - cell array and bitline precharge
   * - VSS
     - ground
     - common

VDD and VDDA are tied to the same supply in use. They are separate pins so that the
array current can be measured alone.

Operation
---------

A rising CLK with CE high starts an access. The timer captures CE and WE on that edge,
turns the bitline precharge off and opens the access window, during which the addressed
wordline is high. In a write the write drivers pull one bitline of each column low for the
window. In a read the sense amplifiers latch the bitline difference when the window ends,
and Q changes to the word read. Q holds that word through writes and idle cycles until the
next read. When CLK falls the precharge is restored. With CE low only the timer's clock
input toggles.

The macro has no input registers for A and D. They must be stable from their setup time
before the rising CLK edge until their hold time after it, which covers the window. The
testbenches and the BIST controller change every input on the falling CLK edge, which meets
every figure in the timing table with more than 6 ns to spare at a 20 ns period.

Timing
------

All benches clock the macro at 50 MHz with CLK high for 10 ns. Shorter periods were not
simulated, so these are the only period and high time that the figures support. Clock to Q
is measured on the column slice of extracted blocks (``core_timing`` bench) with one kit
inverter (sg13g2_inv_1) on each Q and no route, between the 50% points of CLK and Q. The
sense amplifier's Q driver is sized for a kit gate input plus about 20 fF of route, and a
route adds to every clock-to-Q figure here. Setup and hold are measured on the column slice
(``input_timing`` bench, ``make input-timing``): one write of a 1 into word 0 while word 1
holds 0, with one input's edge moved and every other input changed on the falling edges. A
run passes when word 0 holds the 1 and word 1 still holds its 0 at the end of the cycle,
every node within 10% of its rail. The search halves a 12 ns span seven times, so each
figure is within 94 ps above the true edge. Address setup and hold come from A0 moving
between words 0 and 1. A negative setup means the input may change that long after the
rising edge.

.. list-table:: Clock and access
   :header-rows: 1

   * - Parameter
     - Figure
     - Where
   * - Clock period
     - 20 ns
     - every bench, at every corner
   * - CLK high
     - 10 ns
     - every bench, at every corner
   * - CLK rise to Q, read, slowest
     - 2.81 ns
     - slower Q edge at ss, 1.08 V, 105 C, nominal devices (``signoff sim`` of
       ``core_timing`` at ss_1p08V_m40C with ``--at temp=105``, 2026-12-24)
   * - CLK rise to Q, read, fastest
     - 0.77 ns
     - faster Q edge at ff, 1.32 V, -40 C, nominal devices (``signoff sim`` of
       ``core_timing`` at ff_1p32V_105C with ``--at temp=-40``, 2026-12-24)
   * - CLK rise to Q, read, at the corners
     - 1.31 to 2.43 ns
     - slower Q edge, ff_1p32V_105C to ss_1p08V_m40C, nominal devices
       (``make corner-timing``)
   * - Read window
     - 0.63 to 1.02 ns
     - the five corners, nominal devices (``make corner-timing``)
   * - Write window
     - 2.10 to 2.80 ns
     - the five corners, nominal devices (``make corner-timing``)

.. list-table:: Setup and hold against the rising CLK edge, in ns (``make input-timing``, column slice, extracted core, nominal devices)
   :header-rows: 1

   * - Input
     - ss_1p08V_m40C
     - ff_1p32V_105C
     - ss, 1.08 V, 105 C
     - Datasheet figure
   * - A setup
     - -0.72
     - -0.34
     - -0.72
     - 0 (at least -0.34)
   * - A hold
     - 2.94
     - 2.19
     - 4.06
     - 4.1
   * - D setup
     - -2.69
     - -2.03
     - -3.81
     - 0 (at least -2.03)
   * - D hold
     - 2.94
     - 2.09
     - 3.97
     - 4.0
   * - CE setup
     - 0.03
     - 0.03
     - 0.03
     - 0.13
   * - CE hold
     - -0.06
     - 0.03
     - 0.03
     - 0.03
   * - WE setup
     - 0.03
     - 0.03
     - 0.03
     - 0.13
   * - WE hold
     - -0.06
     - 0.03
     - -0.06
     - 0.03

For A and D the datasheet figure is the largest of the three conditions, rounded up. A and D
may arrive after the rising edge, because the decoder and the write drivers act only once
the timer opens the window, but we quote 0 ns so that the address is never in flight when a
wordline opens. A and D must hold until the window ends, which is latest in slow silicon at
105 C. CE and WE are captured by the timer's flip-flops, so their setup and hold are those
of the flip-flops. The figures were measured in a write, where a late address corrupts a
second word. A read was not searched, and neither mismatch samples nor the fast-cold and sf
crossings were run for these figures.

The search moves only the rising edge of CE and WE, in a write that must happen. A falling
CE or WE must keep an access or a write from starting, and it needs more setup than the
rising edge. In a run outside these records (the timer, the row decoder and the load of all
16 columns, nominal devices, each input from an sg13g2_buf_2 with 60 ps edges, offsets
between 50% points at the pins, with no record of which blocks were extracted), a falling CE
needed 0.069 ns and a falling WE 0.072 ns at ss_1p08V_m40C. In that run 0.13 ns of setup and
0.03 ns of hold passed for both edges at the five corners, at ss and sf at 1.08 V and 105 C,
and at fs at 1.08 V and -40 C, and these are the datasheet figures for CE and WE.

Electrical characteristics
--------------------------

The table gives every row of the specification and the project's own rows with the limit,
the worst figure and where it was found. Every figure is from one CI run, ``.ci/run`` in a
fresh clone of commit cf38b28 on 2026-12-24, and from its reports of
``signoff/sram16x16.toml`` and ``signoff/core.toml``. Every block is drawn, and the slice
and whole-macro benches simulate the extracted netlists of all eight drawn blocks, with
estimated control-wire loads at the macro level ("extracted blocks" below). The report
calls those rows met on the schematic, because the kit's buffers that drive the inputs and
the kit inverter on each Q are simulated from their SPICE netlists. A figure from the model
says so.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - View and bench
   * - function_typical, function
     - 0 wrong bits
     - 0 at every corner
     - all five
     - extracted blocks, ``function``
   * - read_access
     - at most 8 ns
     - 2.49 ns, worst of 8 samples
     - ss_1p08V_m40C
     - extracted blocks, ``core_timing``
   * - write_time
     - at most 3 ns
     - 0.92 ns, worst of 8 samples
     - ss_1p08V_m40C
     - extracted blocks, ``core_timing``
   * - read_margin
     - at least 80 mV at 1.08 V
     - 174.9 mV, worst of 30 samples
     - ff_1p32V_105C
     - extracted cell, ``read_margin``
   * - hold_strike
     - 0 bits upset at 200 fC
     - 0 at every corner
     - all five
     - extracted blocks, ``hold_strike``
   * - read_energy
     - at most 3 pJ
     - 2.46 pJ
     - tt_1p20V_27C
     - extracted blocks, one sg13g2_inv_1 on each Q and no route, ``read_energy``
   * - array_leakage
     - at most 3 uA
     - 1.83 uA
     - ff_1p32V_105C
     - extracted blocks, ``leakage``
   * - read_qcrit (stretch)
     - at least 20 fC
     - 26.6 fC (38.3 at tt, 53.1 at ss, 46.9 at sf, 29.7 at fs)
     - ff_1p32V_105C
     - extracted cell alone, wordline from a kit buffer, ``read_strike``
   * - model_agreement
     - at most 15 %
     - 6.00 % at 1.08 V (5.56 at 1.2 V, 3.75 at 1.32 V)
     - tt_1p20V_27C, at 1.08, 1.2 and 1.32 V
     - model against the extracted cell, ``model``
   * - model_margin (project)
     - at least 80 mV
     - 177.5 mV (fs 184.9, tt 228.0, sf 257.4, ss 259.3)
     - ff_1p32V_105C, at 1.08 V
     - model of the extracted cell, ``model``
   * - bitline_split (project)
     - at least 120 mV
     - 773.4 mV
     - sf_1p08V_m40C
     - extracted blocks, ``core_timing``
   * - window_over_write (project)
     - at least 2
     - 2.91
     - sf_1p08V_m40C
     - extracted blocks, ``core_timing``
   * - timer_sae_in_write (project and drawn blocks)
     - at most 0.1 V
     - 1.34 mV
     - ff_1p32V_105C
     - extracted timer, ``timer`` (the same bench in both configurations)
   * - timer_wden_in_read (project)
     - at most 0.1 V
     - 1.81 mV
     - ff_1p32V_105C
     - extracted timer, ``timer``
   * - timer_pchb_before_wden (project)
     - at least 0 ns
     - 0.11 ns
     - ff_1p32V_105C
     - extracted timer, ``timer``
   * - timer_wden_before_pchb (project)
     - at least 0 ns
     - 7.22 ns
     - ss_1p08V_m40C
     - extracted timer, ``timer``
   * - decoder_select (project)
     - 0 wrong lines
     - 0 at every corner
     - all five
     - extracted predecoder and row drivers, ``row_decoder``
   * - pair_distance (project)
     - at least 4 um
     - 5.00 um
     - none (a drawn distance)
     - drawn cell, ``pair_distance``
   * - cell_leakage (drawn blocks)
     - at most 11.7 nA
     - 6.58 nA
     - ff_1p32V_105C
     - extracted cell, ``cell_leakage``
   * - core_read (drawn blocks)
     - 0 wrong bits
     - 0
     - tt, ss and ff
     - extracted core, ``core_read``
   * - column_write (drawn blocks)
     - at most 1.5 ns
     - 0.84 ns
     - ss_1p08V_m40C
     - extracted write driver and core, ``write_driver``
   * - wordline_delay (drawn blocks)
     - at most 0.32 ns
     - 0.29 ns
     - ss_1p08V_m40C
     - extracted row driver, ``row_driver``
   * - predecode_select (drawn blocks)
     - 0 wrong lines
     - 0
     - tt, ss and ff
     - extracted predecoder, ``predecoder``

Unless a sample count is given, a figure is for nominal devices. The project rows and the
drawn blocks' rows are the project's own, the others the specification's. The whole-macro
benches run the macro at every corner's own supply and temperature. The controller's rows
are in the last section.

Strike tolerance
----------------

The cell holds its bit through a strike on any single node in hold. ``hold_strike`` strikes
each node of both stored values with 200 fC (5 ps rise, 50 ps fall) on the column slice and
upset no bit at any corner in the CI run named above.

In a read the cell is weaker. In the same CI run ``read_strike``, which strikes the
extracted cell alone with a kit buffer (sg13g2_buf_2) driving its wordline, which stays high
for the 2 ns after the strike, and the column's loads lumped on its bitlines, found 26.6 fC
at ff_1p32V_105C (x0 of a stored 1, 50 ps after the wordline's mid-rise), and the column
slice with the macro's own timer, row driver and sense amplifier upsets at a lower charge.
The other corners gave 29.7 fC (fs) to 53.1 fC (ss). At ff_1p32V_105C each stored value has
two nodes that hold to 60 fC or more. A slice figure comes from ``read_strike_slice`` at
ff_1p32V_105C, which has not been run on the blocks drawn today.

``make strike-map`` searched the critical charge of each node and stored value in hold and
in a write on the first drawn cell, with its column's bitline and wordline load, at the five
corners with nominal devices (``doc/records/strike_map.csv``). It has not been run on the
redrawn cell. It found:

- Hold, with the precharge on: no upset up to 1000 fC on any node, at every corner.
- Write of the other value, struck at the wordline's rise or at its fall: no upset up to
  400 fC, at every corner. At the rise each strike pushes its node the way the write is
  going, and at the fall the write drivers still hold the bitlines.

The model also estimates the read-state critical charge, by integrating its node equations
with both bitlines floating on the column's measured load and the strike on one node. This
is an estimate and no substitute for the transistor strike. In the CI run, at 1.08 V, it
gave 21.6 fC at ff_1p32V_105C, 22.5 at fs, 30.1 at tt and 36.6 at sf and ss (``model``
bench, extracted cell). At tt_1p20V_27C and 1.2 V, where ``read_strike`` also ran, the
estimate is 29.3 fC against 38.3 fC, 24% lower. The model has no junctions and was fitted
with every terminal at or above the bulk, while a struck 1-node swings about 0.9 V below
ground, so the model draws too much of the strike from the bitline.

Crossings
---------

``make crossings`` ran each block's shortest bench at the crossings that no corner covers
(slow and sf at 1.08 V and 105 C, fast and fs at 1.32 V and -40 C) and every row held
there. That run was made on the first drawn cell with the decoder, timer and write driver
as schematics, and its figures are in ``doc/crossings.rst``. On the blocks drawn today the
slowest read is at ss, 1.08 V and 105 C, with clock to Q of 2.81 ns and a 1.24 ns read
window on the extracted blocks, and the fastest Q edge is at ff, 1.32 V and -40 C (the timing table's two
``signoff sim`` runs).

Plots
-----

Each plot is generated by ``scripts/plot_datasheet.py`` (``make plots``) from the records
in ``doc/records/``, and names its run on the figure.

.. image:: plots/read_margin_supply.png

Read margin against supply, from the model at every corner and from the transistors at
tt_1p20V_27C (``make model-records``, model bench on the extracted cell, nominal devices).

.. image:: plots/margin_mismatch.png

Read margin at 1.08 V and ff_1p32V_105C over mismatch: 10,000 model draws of Pelgrom
threshold offsets against the 30 samples of the ``read_margin`` bench on the extracted
cell (``make model-records``). The model's draws have a mean of 193.3 mV and a sigma of
6.4 mV, the transistors' samples 187.5 and 5.6 mV.

.. image:: plots/corner_timing.png

Read access and write time at the five corners, nominal devices, one sg13g2_inv_1 on Q
(``make corner-timing``, ``core_timing`` on the column slice, extracted blocks).

.. image:: sram_core.png

The drawn core, four rows by two columns of cells with column 0's precharge and sense
amplifier (``layout/sram_core.py``, see ``doc/layout.rst``).

Power-up self-test
------------------

``rtl/mbist.sv`` runs March C- (up or down w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0,
up or down r0) after reset, first with a solid background (0x0000) and then with a
checkerboard (0x5555 on even words, 0xAAAA on odd words). Every memory-side output is
registered on the falling clock edge, as the macro requires. A read is compared with the
expected word at the next rising edge, by which time Q has been valid for at least 12 ns.
The first miscompare sets ``fail`` and stores its address, and ``done`` rises after both
passes, 322 cycles after reset is released (``bist_sim``). From then on the memory port follows the trim
loader's ``load_*`` inputs, still through the falling-edge registers.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - input
     - clock, asynchronous active-low reset (released through two flip-flops)
   * - load_ce, load_we, load_a[3:0], load_d[15:0]
     - input
     - trim loader's port, passed to the macro after the test
   * - mem_ce, mem_we, mem_a[3:0], mem_d[15:0]
     - output
     - to the macro's CE, WE, A and D, changed on the falling edge
   * - mem_q[15:0]
     - input
     - from the macro's Q
   * - done, fail, fail_addr[3:0]
     - output
     - test finished, a read miscompared, first failing address

The Icarus testbench (``bist_sim``) runs twelve copies of the controller, each against a
behavioural model of the macro with one fault: none, stuck-at 0 and 1, a bit that cannot
rise and one that cannot fall, two address aliases, a double-address fault, three
idempotent coupling faults (aggressor below and above the victim) and one inversion
coupling fault. Each copy must end with the expected ``fail`` and first failing address,
the fault-free one must hand the port to the loader, and all must pass again after a reset
in the middle of the test. The model also flags any input that changes within 1 ns before
or 9 ns after a rising edge. The same bench also runs the controller against the Verilog view
(``views/sram16x16.v``) with its typical clock-to-Q delay, followed by a load and read-back
of 16 trim words. The controller was taken through the kit's OpenROAD flow
(``bist_flow``, ``flow/config.mk``) and timed once with the slow and once with the fast
Liberty with a 5% derate. It has 315 cells including clock-tree and port buffers, 62 of
them flip-flops (``bist_flow`` in the CI run named above).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Bench
   * - bist_bench
     - 0 failed checks
     - 0
     - ``bist_sim``, Icarus
   * - bist_reset
     - 0 unknown outputs
     - 0
     - ``bist_sim``, Icarus
   * - bist_on_view
     - 0 failed checks
     - 0
     - ``bist_sim``, Icarus, controller against the Verilog view
   * - bist_routed
     - 0 markers
     - 0
     - ``bist_flow``, detailed routing
   * - bist_setup_slow, bist_hold_slow
     - at least 0 ns
     - setup 5.16 ns, hold 0.31 ns
     - ``bist_flow``, slow Liberty (1.08 V, 125 C), 5% derate
   * - bist_setup_fast, bist_hold_fast
     - at least 0 ns
     - setup 5.56 ns, hold 0.12 ns
     - ``bist_flow``, fast Liberty (1.32 V, -40 C), 5% derate

The slack is OpenSTA's on the routed block, with parasitics extracted by OpenRCX from the
kit's rules and scaled by 1.1 at slow and 0.9 at fast. The constraints give the macro's Q
8 ns after the rising edge, and ask the memory-side outputs for 2 ns of setup and 4 ns of
hold at the macro, which covers the timing table above.
