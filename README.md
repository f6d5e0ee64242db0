# sram16x16

sram16x16 is a 16-word by 16-bit static RAM macro for IHP SG13G2, built from 12-transistor
DICE cells with sg13_lv devices only. It holds trim and configuration words for a
power-management chip in satellite and avionics supplies, where a charge strike on any
single storage node of a cell in hold must never flip a bit. It works from 1.08 to 1.32 V
and from -40 to 105 C. Every block is a hand-written ngspice subcircuit in `netlist/`.

## Block diagram

```
                 A[3:0]
                   |
 CLK CE WE --> timer --WLEN--> row_decoder --WL[15:0]--+
                 |                                     |
                 +--PCHB-->  precharge[i]   (VDDA)     |
                 |           BL[i] / BLB[i] <----> dice_array 16 x 16
                 +--WDEN-->  write_driver[i] <-- D[i]
                 +--SAE--->  sense_amp[i]    --> Q[i]        i = 0..15
```

A rising CLK with CE high starts an access. The timer captures CE and WE on that edge,
turns the precharge off and opens the addressed wordline for a window of its own: 0.63 to
1.02 ns for a read and 2.10 to 2.80 ns for a write at the five corners (`make corner-timing`,
`doc/records/corner_timing.csv`, column slice of extracted blocks, nominal devices). A read
latches the bitlines into the sense amplifiers when its window ends, and Q holds the word
until the next read. In a write the write drivers pull one bitline of each column low and
hold the other at the supply, and WDEN falls with the window, long before the precharge
returns. A and D must be stable from before the rising edge until the window ends. The
benches change them on the falling edge.

Every bench clocks the macro at 50 MHz (20 ns period) with CLK high for 10 ns. The
timing table, with setup and hold of A, D, CE and WE against the rising CLK edge, and the
electrical table, strike tolerance and plots are in the datasheet, `doc/datasheet.rst`.

A March C- controller, `rtl/mbist.sv`, tests the array at power-up with a solid and a
checkerboard background and then hands the port to the trim loader. A Python model of the
cell, `dice_model/`, predicts the read margin against supply and mismatch from device fits
of the very cell netlist that the benches simulate.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | access starts on the rising edge |
| CE | input | chip enable, active high |
| WE | input | write enable, active high |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| VDD | supply | periphery |
| VDDA | supply | cell array and bitline precharge |
| VSS | ground | common |

## Results

Every block is drawn (see `doc/layout.rst`) and every slice and whole-macro bench simulates
the extracted netlists of the drawn blocks, with estimated control-wire loads at the macro
level. The `.ci/run` of commit cf38b28 in a fresh clone with an empty HOME on 2026-12-24
took 944 s on eight cores (75 CPU-minutes). It passed the tests (403), ended SIGNOFF PASS on
`signoff/core.toml` (DRC, LVS and extraction of eight drawn blocks and their rows) and met
all 26 rows of `signoff/sram16x16.toml`. The stretch row read_qcrit came to 26.6 fC at
ff_1p32V_105C from `read_strike` on the extracted cell alone with a kit buffer on its
wordline, and the column slice with the macro's own periphery upsets at a lower charge.
That configuration ended SIGNOFF OPEN, because two planted access-width faults pass
read_margin and model_margin, and both are listed misses. The datasheet's electrical table
gives every row's figure from that run. Its clock-to-Q and read-energy figures are
measured with one kit inverter (sg13g2_inv_1) on each Q and no route.
Items still open are listed in `signoff/pending`.

![Drawn DICE cell](doc/dice_cell.png)

![Drawn core: four rows by two columns of cells, column 0's precharge and sense amplifier below](doc/sram_core.png)

The cell uses pull-ups of 0.42/0.30 um, pull-downs of 0.45/0.13 um and access devices of
0.24/0.13 um. These sizes came out of three recorded attempts to meet the read-state
critical charge, which the first cut missed (10.2 fC at ff on the schematic). The cell is
drawn 9.290 by 2.995 um (27.82 um2 a bit) in two halves 5 um apart, with the pull-up row's
node order rotated against the pull-down row's, so that every pair of nodes that one ion
track would flip by striking both has one node in each half. The `pair_distance` bench
measures the smallest such distance edge to edge on the drawn cell, 5.000 um (kind c
5.053, kind a 5.000, kind b 5.580), against the project's 4 um, where the first drawn cell
had 1.06 um. Two struck nodes flip the cell at 3.6 fC a node at worst (ss_1p08V_m40C,
`make pair-strike`, `doc/records/pair_strike.csv`, measured on the first drawn cell), so the
distance, not the charge, is what protects against them. `doc/layout.rst` describes every
drawn block, `doc/failures.rst` keeps the design failures and attempts,
`doc/crossings.rst` the runs at the corners' crossings (made before the cell was redrawn)
and `doc/runtime.rst` the run time of each bench.

## Tools

The project needs ngspice, KLayout, Icarus Verilog, the OpenROAD flow scripts under
`$FLOW_HOME` with Yosys and OpenROAD, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with
numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command that judges the benches
against the locked limits and runs DRC, LVS and extraction on the drawn blocks. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

Run the main job, the function testbench at the typical corner:

    make function

Run the tests (pytest, then `signoff run` on each configuration in `signoff/`):

    make ci

`make sim BENCH=core_timing CORNER=ss_1p08V_m40C` runs one bench at one corner, and `make layout`
draws the core into `build/gds/`. `make bist` runs the controller's Icarus testbench and
`make bist-flow` takes the controller through the OpenROAD flow.

These targets are not part of CI. Each rewrites records in `doc/records/`, which say in
their first line what made them, and `make plots` draws the datasheet's plots from them:

| Target | Records |
|---|---|
| `make crossings` | each block's shortest bench at the supply and temperature crossings that no corner covers (`doc/crossings.rst`) |
| `make model-records` | model read margin against supply at every corner, and 10,000 model mismatch draws against the `read_margin` bench's 30 samples |
| `make strike-map` | critical charge by node, stored value and state (hold, read, write) at every corner, and the read figure on the column slice |
| `make input-timing` | setup and hold of A, D, CE and WE |
| `make corner-timing` | read access, write time and window at every corner, nominal devices |

## Layout of the repository

| Path | Contents |
|---|---|
| `netlist/` | one block a file; `dice_array`, `sram16x16` and `column_slice` are generated by `scripts/` |
| `benches/` | ngspice testbenches, the command benches (`read_margin.py`, `read_strike.py`, `model.py`, `strike_map.py`, `bist_sim.py`, `bist_flow.py`) and the controller's testbench in `bist/` |
| `rtl/` | `mbist.sv`, the March C- controller |
| `views/` | `sram16x16.v`, the integrator's behavioural Verilog view with the datasheet's timing in a specify block |
| `flow/` | the controller's configuration, constraints and scripts for the kit's OpenROAD flow |
| `dice_model/` | the Python model of the cell |
| `layout/` | one KLayout script a drawn block over `kit.py`, the module of kit helpers |
| `signoff/` | the models and analog configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, layout notes, crossings and run times; generated records in `records/` and plots in `plots/` |
