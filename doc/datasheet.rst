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
simulated, so these are the only period and high time that the figures support. Setup and
hold are measured on the column slice (``input_timing`` bench, ``make input-timing``): one
write of a 1 into word 0 while word 1 holds 0, with one input's edge moved and every other
input changed on the falling edges. A run passes when word 0 holds the 1 and word 1 still
holds its 0 at the end of the cycle, every node within 10% of its rail. The search halves a
12 ns span seven times, so each figure is within 94 ps above the true edge. Address setup
and hold come from A0 moving between words 0 and 1. A negative setup means the input may
change that long after the rising edge.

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
   * - CLK rise to Q, read
     - 2.43 ns
     - ss_1p08V_m40C, nominal devices (``make corner-timing``, extracted blocks)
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
     - 0.13
     - 0.03
     - 0.03
     - 0.13
   * - CE hold
     - 0.03
     - 0.03
     - 0.03
     - 0.03
   * - WE setup
     - 0.13
     - 0.03
     - 0.03
     - 0.13
   * - WE hold
     - 0.03
     - 0.03
     - 0.03
     - 0.03

The datasheet figure is the largest of the three conditions, rounded up. A and D may
arrive after the rising edge, because the decoder and the write drivers act only once the
timer opens the window, but we quote 0 ns so that the address is never in flight when a
wordline opens. A and D must hold until the window ends, which is latest in slow silicon at
105 C. CE and WE are captured by the timer's flip-flops, so their setup and hold are those
of the flip-flops. The figures were measured in a write, where a late address corrupts a
second word. A read was not searched, and neither mismatch samples nor the fast-cold and
sf crossings were run for these figures.

Electrical characteristics
--------------------------

The table gives every row of the specification with its limit, its worst figure and where
that was found. The slice and whole-macro benches simulate the extracted netlists of the
drawn blocks (``dice_cell``, ``precharge``, ``sense_amp``, ``sram_core``) and the
schematics of the decoder, timer and write driver, shown as "extracted cells". A figure
from the model says so. The CI run is ``.ci/run`` in a fresh clone of commit 83fe97a, on
2026-12-23.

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
     - extracted cells, ``function``
   * - read_access
     - at most 8 ns
     - 3.95 ns, worst of 8 samples
     - ss_1p08V_m40C
     - extracted cells, ``core_timing``
   * - write_time
     - at most 3 ns
     - 1.16 ns, worst of 8 samples
     - ss_1p08V_m40C
     - extracted cells, ``core_timing``
   * - read_margin
     - at least 80 mV at 1.08 V
     - 173.7 mV, worst of 30 samples
     - ff_1p32V_105C
     - extracted cell, ``read_margin``
   * - hold_strike
     - 0 bits upset at 200 fC
     - 0 at every corner
     - all five
     - extracted cell in the slice, ``hold_strike``
   * - read_energy
     - at most 3 pJ
     - 2.28 pJ
     - tt_1p20V_27C
     - extracted cells, ``read_energy``
   * - array_leakage
     - at most 3 uA
     - 1.85 uA
     - ff_1p32V_105C
     - extracted cells, ``leakage``
   * - read_qcrit (stretch)
     - at least 20 fC
     - 31.2 fC
     - ff_1p32V_105C
     - extracted cell with column load, ``read_strike``
   * - model_agreement
     - at most 15 %
     - 4.61 % at 1.08 V (4.08 at 1.2 V, 2.10 at 1.32 V)
     - tt_1p20V_27C, at 1.08, 1.2 and 1.32 V
     - model against the extracted cell, ``model``
   * - model_margin (project)
     - at least 80 mV
     - 173.4 mV (fs 179.4, tt 224.6, sf 255.9, ss 257.7)
     - ff_1p32V_105C, at 1.08 V
     - model of the extracted cell, ``model``
   * - bitline_split (project)
     - at least 120 mV
     - 1068.9 mV
     - ss_1p08V_m40C
     - extracted cells, ``core_timing``
   * - window_over_write (project)
     - at least 2
     - 2.30
     - sf_1p08V_m40C
     - extracted cells, ``core_timing``
   * - timer_sae_in_write (project)
     - at most 0.1 V
     - 0.38 mV
     - ff_1p32V_105C
     - schematic, ``timer``
   * - timer_wden_in_read (project)
     - at most 0.1 V
     - 0.73 mV
     - ff_1p32V_105C
     - schematic, ``timer``
   * - decoder_select (project)
     - 0 wrong lines
     - 0 at every corner
     - all five
     - schematic, ``row_decoder``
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

Unless a sample count is given, a figure is for nominal devices. The project rows and the
drawn blocks' rows are the project's own, the others the specification's. The whole-macro
benches run the macro at every corner's own supply and temperature.

Strike tolerance
----------------

The cell holds its bit through a strike on any single node in hold. ``hold_strike`` strikes
each node of both stored values with 200 fC (5 ps rise, 50 ps fall) on the column slice and
upset no bit at any corner in the CI run. ``make strike-map`` searched the critical charge
of each node and stored value in three states on the extracted cell with its column's
bitline and wordline load, at the five corners with nominal devices
(``doc/records/strike_map.csv``):

- Hold, with the precharge on: no upset up to 1000 fC on any node, at every corner.
- Read, struck at the wordline's rise: the lowest is 31.2 fC at ff_1p32V_105C (x0 and x2 of
  a stored 1, x1 of a stored 0), rising to 75 fC at ss_1p08V_m40C. Each value has two
  nodes that hold to 78 fC or more, where the strike aids the read.
- Write of the other value, struck at the wordline's rise or at its fall: no upset up to
  400 fC, at every corner. At the rise each strike pushes its node the way the write is
  going, and at the fall the write drivers still hold the bitlines.

The read figure was checked once on the column slice at its worst corner, with x0 of a
stored 1 struck as the wordline rose and Q read back: 29.7 fC at ff_1p32V_105C, against
31.2 fC on the cell alone (``doc/records/strike_map_slice.csv``). Both are above the
specification's stretch goal of 20 fC.

The model also estimates the read-state critical charge, by integrating its node equations
with both bitlines floating on the column's measured load and the strike on one node. This
is an estimate and no substitute for the transistor strike. At each corner's own supply it
gave 20.3 fC at ff_1p32V_105C, 24.1 at fs, 35.1 at tt, 45.0 at sf and 45.6 at ss
(``signoff sim`` of the ``model`` bench, extracted cell), 31 to 39% below ``read_strike``,
with the same worst node. The model has no junctions and was fitted with every terminal at
or above the bulk, while a struck 1-node swings about 0.9 V below ground, so the model
draws too much of the strike from the bitline. ``doc/records/model_margin_supply.csv``
holds the estimate at the supplies that the records ran.

Crossings
---------

``make crossings`` ran each block's shortest bench at the crossings that no corner covers
(slow and sf at 1.08 V and 105 C, fast and fs at 1.32 V and -40 C) and every row held
there. The slowest read is at ss, 1.08 V and 105 C: 5.14 ns with a 3.81 ns window. The
figures are in ``doc/crossings.rst``.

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

Read access and write time at the five corners, nominal devices (``make corner-timing``,
``core_timing`` on the column slice, extracted core).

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
or 9 ns after a rising edge. The controller was taken through the kit's OpenROAD flow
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
