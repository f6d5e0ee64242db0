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
soonest. No sizing change has been tried yet; the row stays open as a stretch goal.
