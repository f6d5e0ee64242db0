Design failures
===============

Each note gives what failed, why, and what was changed.

Cell leakage over its share
---------------------------

The first DICE sizing (pull-downs 0.45/0.13 um, access 0.30/0.13 um, pull-ups 0.15/0.13 um)
leaked 8.4 nA a cell in the ``cell_leakage`` bench at ff_1p32V_105C (schematic), against a
share of about 6 nA a cell. Longer NMOS and access devices made it worse, because the kit's
short devices show reverse short-channel behaviour at this corner. The fix was a long,
narrow pull-up (0.15/0.30 um) and narrower pull-downs and access devices (0.36/0.13 and
0.24/0.13 um), which keeps the cell ratio at 1.5. The same bench then gave 5.5 nA a cell
(3.6 nA from VDDA, 1.8 nA into the bitline).

Core timing read a 1 where a 0 was meant
----------------------------------------

The first ``core_timing`` deck set word 1 by the checkerboard, which puts a 1 in column 0,
so Q0 never rose on the following read of word 0 and the access measure found nothing. The
deck now sets word 0 to 1 and word 1 to 0 explicitly.

Hold strike ran a third time
----------------------------

The first ``hold_strike`` deck set the stored value by a parameter and ran twice from its
own ``.control`` block (``alterparam``, ``reset``, ``run``). The sign-off flow runs the deck
once more after that block, and the third run's measures failed, which voided the result.
The deck now holds two standalone cells, one for each stored value, and strikes both in one
hold span with no control block.

Slice operating point went to NaN at ss -40 C
---------------------------------------------

Two of the eight mismatch samples of ``core_timing`` at ss_1p08V_m40C (samples 4 and 6)
stopped before the transient started. Every node of the operating point read NaN after
gmin stepping, source stepping and ngspice's transient operating point (100 ns steps) had
failed. The same decks converged at 27 C and with mismatch turned off, so a cold device
evaluated at a wild Newton step overflows. The configuration now gives ngspice
``optran 1 1 1 10p 5n 0``, which keeps the usual order but runs the last resort in 10 ps
steps. Both samples then settle, and the eight samples read 2.44 to 2.51 ns access and
0.51 to 0.57 ns write.

Read strike measure fell off the end of the run
-----------------------------------------------

At ff_1p32V_105C the wordline crossed mid-rail at 0.58 ns, so the check time and the stop
time were both 2.58 ns. The last time point fell a rounding error short of that, and the
``find ... at=`` measure was out of interval, which failed the bench. The run now goes
10 ps past the check time.

Function bench ran out of time at ss -40 C
------------------------------------------

``function`` at ss_1p08V_m40C was stopped at its 12-minute limit, where the typical corner
took 4.7 minutes. A hand run of the same schematic deck cut to 30 ns spent 11 minutes on the operating
point alone, with every supply at 0 V, before the first time point. The
deck starts from a supply ramp at 0 V, so the state with every node at 0 V is already the
operating point. The ``.tran`` line now has ``uic``, and the cut deck then ran its 30 ns
at ss_1p08V_m40C in 77 s (724 time points), as fast as at the typical corner. The whole
130 ns run then took 5.5 CPU-minutes at ss_1p08V_m40C and read no wrong bit.

Read-state critical charge short of its stretch goal
----------------------------------------------------

``read_strike`` on the schematic cell (``signoff sim``, 2026-12-22) found 10.2 fC at ff_1p32V_105C, 12.5 fC at fs_1p32V_105C and 17.2 fC at
tt_1p20V_27C against the stretch goal of 20 fC; ss_1p08V_m40C (24.2 fC) and
sf_1p08V_m40C (21.1 fC) meet it. The weakest strikes are on x0 and x2 with a 1 stored and
on x1 and x3 with a 0 stored. No run has yet isolated the cause. The likely path: a strike
that pulls a high node low turns off the pull-down of the next low node, whose access
device then lifts it from the precharged bitline, and a fast NMOS access device does that
soonest. No sizing change has been tried yet; the row stays open as a stretch goal. The
sizing attempts recorded below met it.

Read-state critical charge: three sizing attempts
-------------------------------------------------

``read_strike`` now loads the bitlines with the column's own devices, measured once a run
(15 cells, the sense amplifier and the write driver), which gave 19.8 fF a bitline at
ff_1p32V_105C on the schematic, against the 17.7 fF estimated before. The first sizing
still gave 10.2 fC there (``signoff sim``, schematic). Trial runs of ``read_strike`` alone
at ff_1p32V_105C showed that the pull-up is the main lever, because the weakest strike
pulls a 1-node low and its own pull-up restores it (pull-downs 0.36, 0.54, 0.72 and
1.0 um with the 0.15/0.30 um pull-up gave 10.2, 12.5, 15.6 and 19.5 fC; a 0.30/0.30 um
pull-up with 0.72 um pull-downs gave 21.1 fC). A stronger pull-up slows the write, which
the access device must win, and ``window_over_write`` holds the write to half the window.
Each attempt below ran ``read_strike`` at all five corners and ``core_timing`` at sf and
the other corners (schematic, ``signoff sim`` on a copy of the configuration pointing at the
trial netlists).

- Attempt 1, pull-ups 0.45/0.30 um, pull-downs 0.54/0.13 um, access 0.24/0.13 um: 23.4 fC
  at ff_1p32V_105C and 25.0 to 40.6 fC elsewhere, ``hold_strike`` 0 bits at ff. The write
  at sf_1p08V_m40C took 0.90 ns against a 1.17 ns window, a ratio of 1.31 where 2 is
  needed, so the attempt was dropped. The ``leakage`` bench did not finish (see below), and
  the eight-sample ``core_timing`` run at ss was stopped once the sf miss was known.
- Attempt 2, pull-ups 0.45/0.30 um, pull-downs 0.36/0.13 um: 20.3 fC at ff_1p32V_105C,
  22.7 at fs, 28.1 at tt, 32.0 at sf and 36.7 at ss. The window ratio was 2.03 at sf with
  the old window chain and 2.42 with its long NMOS at 2.4 um. ``hold_strike`` read 0 bits
  at ff and sf, ``read_margin`` 166.4 mV worst of 30 samples at ff (1.08 V), and
  ``array_leakage`` 1.78 uA. It was dropped because the pull-down out-drives the on
  pull-up only 2.27 to 1 at sf (a DC run of the two devices, both at full gate drive and
  full drain bias), short of the 3 to 1 that the strike recovery budget asks for.
- Attempt 3, pull-ups 0.42/0.30 um, pull-downs 0.45/0.13 um, window chain NMOS at 2.6 um:
  21.1 fC at ff_1p32V_105C, 22.7 at fs, 28.1 at tt, 32.8 at sf and 37.5 at ss. The window
  ratio is 2.30 at sf (1.57 ns window, 0.68 ns write) and 2.65 to 3.43 at the other
  corners. ``hold_strike`` read 0 bits at all five corners, ``read_margin`` 177.5 mV worst
  of 30 samples at ff, and ``array_leakage`` 1.85 uA. The pull-down out-drives the pull-up
  3.04 to 1 at sf. These sizes were kept.

The longer window adds about 0.4 ns to the read access at every corner. All figures in this
note are from the schematic cell. On the drawn and extracted cell the ``.ci/run`` of commit
e7422f6 gave 31.2 fC at ff_1p32V_105C and 36.7 to 75.0 fC at the other corners, because
the drawn nodes and bitlines carry more capacitance than the schematic.

Leakage bench stuck in its operating point
------------------------------------------

With the attempt 1 cell the ``leakage`` bench at ff_1p32V_105C spent its whole 10-minute
limit in dynamic gmin stepping, before the first time point. The bench now ramps its
supplies from 0 V and starts with ``uic``, the checkerboard set by ``.ic``, and runs 40 ns,
averaging over the last 10 ns. Nodes that only leakage charges settle slowly from 0 V, so
the figure is a little high. In trial runs of the first sizing, started with ``uic`` at
full supply, the array read 1.64 uA over 10 to 20 ns, 1.58 over 20 to 30 ns and 1.56 over
30 to 40 ns, against 1.53 uA from the operating point.

``read_energy`` with the final cell and the drawn blocks stopped the same way, at its
10-minute limit at tt_1p20V_27C, and now also ramps its supplies and starts with ``uic``.
The read that it measures starts 23 ns after the ramp.

Write too slow for the window on the drawn core
-----------------------------------------------

With the drawn and extracted ``sram_core`` (``signoff sim`` of ``core_timing``, extracted
core with schematic periphery), the write took 0.93 ns at sf_1p08V_m40C and 0.98 ns at
ss_1p08V_m40C, against 0.68 and 0.62 ns on the schematic cell. The last nodes to settle are
the two rising ones, which the pull-up alone takes through the top 10% of the supply, and
the drawn nodes carry more junction and strap capacitance than the schematic estimated.
``window_over_write`` fell to 1.69 at sf and 1.93 at ss against its limit of 2. The
cell's sizes were left alone, because they set the read-state critical charge, and the
window chain's long NMOS went from 2.6 to 3.4 um instead. The same runs then gave a window
of 2.19 ns at sf and 2.60 ns at ss, ratios of 2.30 and 2.59, and the read access at ss
grew from 3.2 to 3.9 ns, well inside the specification's 8 ns.

Slice lost its stored word after a failed operating point
---------------------------------------------------------

With the attempt 3 cell, sample 6 of ``core_timing`` at ss_1p08V_m40C (schematic) failed
gmin and source stepping, and the transient operating point that followed left word 0
holding 0 where ``.ic`` set 1. The read of word 0 then never raised Q0 and the write
measures found nothing, which voided the sample. ``core_timing`` now ramps its supplies from
0 V and starts with ``uic``, as ``function`` does, so the stored state comes from ``.ic``
alone. All eight samples then ran, in the CI run of commit e7422f6 among others (read
access 3.82 to 3.95 ns, write 0.95 to 1.16 ns, extracted core).

Slice benches could not reach the extracted core's nodes
--------------------------------------------------------

Once ``sram_core`` had its layout key, ``core_timing`` stopped at every corner on an
``.ic`` syntax error (``signoff sim``, extracted core). The extracted netlist is flat, and
the flat extraction kept only the top cell's labels, so the cells' storage nodes came out
as ``net_...``. signoff also rewrites a hierarchical name such as ``xcore.xcell_0_0.x0``
only where the drawn block is placed in the deck itself, and the slice placed it inside
``column_slice``. ``sram_core`` now labels each cell's nodes in its top cell
(``xcell_0_0/x0``), and the slice benches place ``sram_core`` at their top level. The
same runs then set and measured every node.

Core read found no Q edge on the extracted core
-----------------------------------------------

The first ``core_read`` bench timed SAE to Q on the rising Q of its first read. With the
extracted core (``signoff sim`` of ``signoff/core.toml`` at tt_1p20V_27C) the output latch
came up high from the operating point, Q never rose, and the measure voided the run,
although both reads were right. The delay is now taken on the second read, where Q must
fall.

Access-width fault escapes the read margin row
----------------------------------------------

The planted fault types the four access devices 0.72 um wide in place of 0.24 um, and its
build redraws the cell. The plan expected ``read_margin`` to fail under it. With the fault
applied to a copy and the cell redrawn and extracted, ``read_margin`` at ff_1p32V_105C and
1.08 V gave 107.5 mV with nominal devices and 87.3 mV as the worst of its 30 samples
(``signoff sim``, 2026-12-23), against 173.7 mV without the fault and the limit of 80 mV.
The margin halves, but the cell had more than twice the limit at its worst corner, so the
row still passes and the fault is not caught there. The fault's rerun in the CI run of
commit 83fe97a agrees (150 values from 87.3 to 217.1 mV over the five corners). We keep the
fault entry as a listed miss in ``signoff/pending``, because the cell must not be made
weaker so that the fault is caught. The model's own row ``model_margin`` catches it:
102.0 mV less three sigma of 8.3 mV gives 77.07 mV at ff_1p32V_105C, in both runs.

CI over its 30 minutes with the access-width fault
--------------------------------------------------

The first ``.ci/run`` with the model, the controller and the access-width faults (commit
fb1be99, fresh clone, empty HOME) was green but took 1961 s. The spec group took 840 s and
the faults group 1036 s, because signoff runs each fault's rerun on one core and the
access-width rerun of ``read_margin`` is 30 samples at five corners, each sample 6 to 12 s.
Two thirds of a sample went to the 0-node and 1-node record searches. A mismatch sample now
searches the four-source margin alone, and nominal runs still print the records. A sample
then takes about 3 s, and the row's figures are unchanged (191.3 to 192.5 mV for the first
three samples at ff_1p32V_105C, as before).

Fault builds raced in the temporary folder
------------------------------------------

The second ``.ci/run`` of the model and controller (commit 3ec8298) failed because the
interlock fault's build (``make layout``) stopped in the kit's PCell library with
``FileNotFoundError: /tmp/via_stack_code_pre.py``. The library writes each preprocessed
module under a fixed name in the temporary folder and deletes it after loading, and three
fault builds now draw the layout at the same time, so one build deleted the file that
another was loading. The first run had passed by chance. ``make layout`` now gives each
KLayout run a temporary folder of its own through ``TMPDIR``, and three builds in separate
clones then finished side by side.

Critical charge estimate of the model ten times low
---------------------------------------------------

The model's first read-state critical charge estimate took the node capacitance times the
swing to mid-supply plus the restoring current over the strike's 50 ps fall. It gave 3 to
5 fC (``model`` bench, extracted cell, tt), where ``read_strike`` finds 31.2 to 75 fC,
because the bitlines carry most of the charge in a read. The estimate now integrates the
model's node equations in time with both bitlines floating on the column's measured load.
That gave 20.3 to 45.6 fC at the five corners' own supplies, still 31 to 39% below
``read_strike`` with the same worst node (one attempt, ``signoff sim`` of ``model`` at
each corner). The fitted devices have no junctions and were fitted with every terminal at
or above the bulk, while a struck 1-node swings about 0.9 V below ground, so the model
draws too much of the strike from the bitline. Fitting below ground and adding junctions
was not tried. The figure is printed and documented as an estimate, and no row judges it.

Write barely faster with the bitline hold
-----------------------------------------

The first write driver hold (one PMOS stack a bitline, turned on by a local inverse of
WDEN) cut the write at ss_1p08V_m40C only from 1.003 to 0.873 ns (``core_timing``,
extracted core, schematic periphery), and the undriven bitline still dipped to 0.69 V. The
hold turns on one inverter after WDEN, which rises with the wordline, so the dip comes
before the hold can act. Holds of 2 and 3 um gave no faster write (0.874 and 0.871 ns) and
0.5 um left a 0.51 V dip that took 1.5 ns to recover, so 1 um was kept. At fs the same hold
cut the write from 0.724 to 0.487 ns.

Write window too short once reads had their own
-----------------------------------------------

Tapping the window chain after its first stage for reads, with that stage shortened to
0.90 um, cut the write window to 1.33 to 1.74 ns, and ``window_over_write`` fell to 1.9 to
2.0 at ss and sf (``core_timing``, extracted core). Lengthening the third stage to 5 and
6 um still left sf at 2.05 to 2.3. The fix was a long-gate NMOS (0.30/3.40 um) in the
inverter after the third stage, which loads it and holds the write window at 2.04 to
2.55 ns over the corners. A first read tap at 0.70 um also gave SAE only 3.0 times the time
of a 120 mV split after the wordline at ss, so it became 0.90 um (3.6 times).

WDEN later with a three-input gate
----------------------------------

Ending WDEN with the window put a third device in its NAND stack, and at 1.4 um it
delayed WDEN enough to add 0.03 ns to the write at ss (0.873 to 0.903 ns). The stack was
widened to 2.0 um and the WDEN output PMOS to 8 um.

Cell alone failed NW.b after the redraw
---------------------------------------

The first redrawn cell left the N-wells that the PMOS PCells draw for themselves reaching
0.2 um past the row edge, with notches between them, and the cell alone failed NW.b. The
cell now draws one N-well from below the PMOS row to 0.31 um over its top. A first layout of
the interlock fault then failed M1.d and M1.b, because there was no room for a Via1 beside
N0's gate pad. The links of x1, x2 and x3 now run at the pull-up drain level, so the
fault's via sits above the pad.

Row driver layout failures
--------------------------

The first drawn row driver and predecoder met six DRC and LVS failures, each fixed in the
script:

- The cell drew its N-well and tap nBuLay to its left edge, so the driver keeps its N-well
  2.2 um from the array (NBL.d) until the cell keeps a margin of its own.
- At a 5.04 um trial pitch the deck's own nBuLay, which it makes in any N-well over 2.99 um
  wide, came too close to the tap's (NBL.b). The PMOS row moves up in tall rows.
- With a two-finger last stage the wordline via sat beside a gate contact (M1.b). The via
  moved half a landing width to the right.
- One predecoder tap pair left the far PMOS over 20 um from a tap (LU.a). Each group now
  has its own taps.
- A tap's nBuLay overlapped a PMOS drain and Magic extracted a parasitic pnp, which failed
  LVS. Taps are kept clear of the nBuLay in both blocks.
- A gate contact at an inverter made a poly notch (Gat.b) and a Metal2 spacing error. The
  contact now touches the gate and the output is taken from the PMOS drain.

Access-width fault escapes model_margin
---------------------------------------

In the ``.ci/run`` of commit e4e8f66 the planted access-width fault (access devices typed
0.72 um) no longer failed ``model_margin``: the model's margin less three sigma fell from
194.3 to 89.6 mV at ff_1p32V_105C, above the 80 mV limit. Before the model held its
bitlines through the precharge and before the cell was redrawn, the same fault gave
77.07 mV. The held bitline sags under the read current and lifts the 0-nodes less, which
the wider access devices no longer overcome. No fix was tried. The fault stays in as a
listed miss in ``signoff/pending``, and a circuit fault that the model catches is still to
be found.

Timer and write driver layout failures
--------------------------------------

The first drawn timer failed NBL.a at its top row's taps, because the deck derives
nBuLay inside a well over 2.99 um and met the tap's only across 0.26 um (taps moved to the
well's middle), and M1.d on its CE and WE input strips (strips lengthened). Its first
wiring ran clk_buf beside clk_b with 8.6 fF between them, which delayed clk_buf from 62 to
157 ps and CLK to WLEN from 0.31 to 0.42 ns at tt (extracted), and PCHB rose 1.8 ps after
WLEN because start_b ran beside start. Both nets were rerouted apart. The first write
driver put its enable contacts on its data contacts, because an offset formula had the
wrong sign, which shorted WDEN to the data lines in LVS. The formula was corrected, and a
pSD notch, two spacing errors and a poly notch were mended in the script.

README commands failed in a fresh clone
---------------------------------------

In a fresh clone with nothing built, ``make bist`` stopped with iverilog exiting 255,
because ``bist_sim.py`` ran the tools inside the work folder while naming their image by the
relative path ``build/bist_sim``. Signoff always passes an absolute folder, so CI never
met it. ``make function`` stopped because the configuration simulates the drawn blocks
extracted and no GDS had been drawn. ``bist_sim.py`` now resolves its work folder, with a
test that runs it from a relative one, and ``make function``, ``make sim`` and ``make
crossings`` draw the layout first.
