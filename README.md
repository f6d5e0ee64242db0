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
turns the precharge off and opens a window of 2.19 to 2.60 ns at the five corners
(`core_timing` in the CI run named under Results, extracted core), in which the
addressed wordline is high. A read latches the bitlines into the sense amplifiers when
the window ends, and Q holds the word until the next read. A and D must be stable from
before the rising edge until the window ends. The benches change them on the falling edge.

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

The core is drawn (see `doc/layout.rst`). Benches simulate the extracted netlists of the
drawn blocks (`dice_cell`, `precharge`, `sense_amp`, `sram_core`) and the schematics of the
decoder, timer and write driver, so a figure from the slice or the whole macro is
"extracted cells, schematic periphery". Each figure comes from the `signoff run` of a
`.ci/run` in a fresh clone of commit 83fe97a on 2026-12-23, with nominal devices unless a
sample count is given. The rows and limits are the specification's.
Items still open are listed in `signoff/pending`.

| Row | Limit | Figure | Corner | Bench and view |
|---|---|---|---|---|
| function_typical | 0 bits | 0 bits | tt_1p20V_27C | function, extracted cells, schematic periphery |
| function | 0 bits | 0 bits at each corner | all five | function, extracted cells, schematic periphery |
| read_access | at most 8 ns | 3.95 ns, worst of 8 samples | ss_1p08V_m40C | core_timing, extracted core, schematic periphery |
| write_time | at most 3 ns | 1.16 ns, worst of 8 samples | ss_1p08V_m40C | core_timing, extracted core, schematic periphery |
| read_margin | at least 80 mV at 1.08 V | 173.7 mV, worst of 30 samples a corner (fs 181.9, tt 220.0, sf 251.1, ss 254.6) | ff_1p32V_105C | read_margin, extracted cell |
| hold_strike | 0 bits at 200 fC | 0 bits at each corner | all five | hold_strike, extracted cell, schematic periphery |
| read_energy | at most 3 pJ | 2.28 pJ | tt_1p20V_27C | read_energy, extracted cells, schematic periphery |
| array_leakage | at most 3 uA | 1.85 uA | ff_1p32V_105C | leakage, extracted cells, schematic periphery |
| read_qcrit (stretch) | at least 20 fC | 31.2 fC (fs 36.7, tt 51.6, sf 64.8, ss 75.0) | ff_1p32V_105C | read_strike, extracted cell |
| model_agreement | at most 15 % | 4.61 % at 1.08 V (4.08 at 1.2 V, 2.10 at 1.32 V) | tt_1p20V_27C at 1.08, 1.2 and 1.32 V | model, against read_margin's search on the extracted cell |
| bist_bench | 0 checks | 0 | no corner | bist_sim, Icarus |
| bist_reset | 0 outputs | 0 | no corner | bist_sim, Icarus |
| bist_routed | 0 markers | 0 | no corner | bist_flow, OpenROAD |
| bist_setup_slow, bist_hold_slow | at least 0 ns | setup 5.16 ns, hold 0.31 ns | slow Liberty, 5 % derate | bist_flow, OpenSTA |
| bist_setup_fast, bist_hold_fast | at least 0 ns | setup 5.56 ns, hold 0.12 ns | fast Liberty, 5 % derate | bist_flow, OpenSTA |

Project rows, each at every corner with nominal devices:

| Row | Limit | Worst figure | Corner | Bench and view |
|---|---|---|---|---|
| decoder_select | 0 lines | 0 lines | all five | row_decoder, schematic |
| bitline_split | at least 120 mV | 1068.9 mV | ss_1p08V_m40C | core_timing, extracted core |
| window_over_write | at least 2 | 2.30 | sf_1p08V_m40C | core_timing, extracted core |
| model_margin | at least 80 mV | 173.4 mV (fs 179.4, tt 224.6, sf 255.9, ss 257.7) | ff_1p32V_105C | model, at 1.08 V, extracted cell |
| timer_sae_in_write | at most 0.1 V | 0.38 mV | ff_1p32V_105C | timer, schematic |
| timer_wden_in_read | at most 0.1 V | 0.73 mV | ff_1p32V_105C | timer, schematic |

The drawn blocks have their own configuration, `signoff/core.toml`, of kind analog. It
holds DRC, LVS and extraction of `dice_cell`, `precharge`, `sense_amp` and `sram_core`, a
row on the cell's hold leakage (6.58 nA at ff_1p32V_105C, extracted, against 11.7 nA, the
cell's share of the array leakage limit) and a row on two reads of `sram_core` through its
own sense amplifier (0 wrong bits at tt, ss and ff, extracted). It ended SIGNOFF PASS in
the same CI run, and `signoff/sram16x16.toml` ended SIGNOFF OPEN with one open item on the
pending list. The planted faults in that run:

| Fault | Row | Outcome |
|---|---|---|
| N0 gated from x3 (netlist and layout) | hold_strike | caught, 2 bits upset at every corner |
| word 3 decoded from address 2 | decoder_select | caught, 2 wrong wordlines at every corner |
| missing Q via in the sense amplifier (layout) | LVS of sram_core | caught |
| access devices three times too wide (netlist and layout) | model_margin | caught, 77.07 mV at ff_1p32V_105C |
| the same | read_margin | not caught, 87.3 mV at worst (limit 80 mV), a listed miss in `signoff/pending` |
| March element down(r0,w1) run upward | bist_bench | caught, 6 failed checks |

![Drawn DICE cell](doc/dice_cell.png)

![Drawn core: four rows by two columns of cells, column 0's precharge and sense amplifier below](doc/sram_core.png)

The cell uses pull-ups of 0.42/0.30 um, pull-downs of 0.45/0.13 um and access devices of
0.24/0.13 um. These sizes came out of three recorded attempts to meet the read-state
critical charge, which the first cut missed (10.2 fC at ff on the schematic). The drains of
the two sensitive pairs (x0 with x2, x1 with x3) are 2.44 um apart in the drawn cell.
`doc/failures.rst` keeps the attempts, `doc/crossings.rst` the runs at the corners' crossings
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
| `flow/` | the controller's configuration, constraints and scripts for the kit's OpenROAD flow |
| `dice_model/` | the Python model of the cell |
| `layout/` | one KLayout script a drawn block over `kit.py`, the module of kit helpers |
| `signoff/` | the models and analog configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, layout notes, crossings and run times; generated records in `records/` and plots in `plots/` |
