PYTHON ?= python3
CONFIG := signoff/sram16x16.toml
CORNER ?= tt_1p20V_27C

GENERATED := netlist/dice_array.spice netlist/sram16x16.spice netlist/column_slice.spice \
	benches/function.sp benches/read_energy.sp benches/leakage.sp \
	benches/core_timing.sp benches/hold_strike.sp benches/input_timing.sp benches/read_strike_slice.sp \
	netlist/row_decoder.spice benches/row_decoder.sp benches/predecoder.sp

.PHONY: all netlists layout function sim test signoff ci crossings bist bist-flow model-records input-timing strike-map pair-strike corner-timing plots clean

all: netlists

netlists: $(GENERATED)

netlist/dice_array.spice: scripts/make_array.py
	$(PYTHON) $< $@

netlist/sram16x16.spice: scripts/make_macro.py
	$(PYTHON) $< $@

netlist/column_slice.spice: scripts/make_slice.py scripts/make_macro.py
	$(PYTHON) $< $@

netlist/row_decoder.spice: scripts/make_decoder.py
	$(PYTHON) $< $@

benches/row_decoder.sp: scripts/make_decoder_bench.py
	$(PYTHON) $< $@

benches/predecoder.sp: scripts/make_decoder_bench.py
	$(PYTHON) $< --predecoder $@

benches/function.sp benches/read_energy.sp benches/leakage.sp: scripts/make_macro_benches.py scripts/make_slice_benches.py
	$(PYTHON) $< $(basename $(notdir $@)) $@

benches/core_timing.sp benches/hold_strike.sp benches/input_timing.sp benches/read_strike_slice.sp: scripts/make_slice_benches.py
	$(PYTHON) $< $(basename $(notdir $@)) $@

# One script a drawn block. The kit's PCell library writes preprocessed modules under fixed
# names in the temporary folder, so each run gets a folder of its own to let the fault builds
# run side by side.
DRAWN := dice_cell precharge sense_amp write_driver row_driver predecoder timer sram_core

layout:
	tmp=$$(mktemp -d) && status=0 && for block in $(DRAWN); do \
		TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
			klayout -zz -r layout/$$block.py || { status=1; break; }; \
	done; rm -rf $$tmp; exit $$status

# One bench at one corner, e.g. make sim BENCH=core_timing CORNER=ss_1p08V_m40C. The drawn
# blocks are simulated extracted, so their GDS is drawn first.
sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

function: netlists layout
	signoff sim $(CONFIG) function --corner tt_1p20V_27C

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

# Each block's shortest bench at the supply and temperature crossings that no corner covers,
# nominal devices, two cores. Not part of CI. SCHEMATIC=1 keeps the schematics of drawn blocks.
crossings: netlists layout
	$(PYTHON) scripts/run_crossings.py build/crossings $(if $(SCHEMATIC),--schematic)

# The March C- controller's testbench in Icarus, as the bist_sim bench runs it
bist:
	$(PYTHON) benches/bist_sim.py build/bist_sim

# The controller through the kit's OpenROAD flow, timed at slow and fast; output in build/bist_flow
bist-flow:
	$(PYTHON) benches/bist_flow.py

# Read margin against supply at every corner from the model bench, and 10,000 model mismatch draws
# at ff_1p32V_105C and 1.08 V against the read_margin bench's 30 samples; about 10 minutes on two cores
model-records: netlists layout
	$(PYTHON) scripts/model_records.py

# Setup and hold of A, D, CE and WE on the column slice at ss and ff and at the slow-hot
# crossing, three workers; records for the datasheet
input-timing: netlists layout
	$(PYTHON) scripts/input_timing.py build/input_timing doc/records/input_timing.csv --workers 3

# Critical charge by node, stored value and state (hold, read, write) on the cell at the five
# corners, and the read figure confirmed once on the column slice; records for the datasheet
strike-map: netlists layout
	$(PYTHON) scripts/run_strike_map.py build/strike_map doc/records

# Charge per node that flips the cell when two of its nodes are struck together in hold, for
# every pair kind and stored value at the five corners; record for the datasheet
pair-strike: netlists layout
	$(PYTHON) scripts/run_pair_strike.py build/pair_strike doc/records/pair_strike.csv

# Read access, write time and window at the five corners, nominal devices; records for the datasheet
corner-timing: netlists layout
	$(PYTHON) scripts/corner_timing.py build/corner_timing doc/records/corner_timing.csv

# Datasheet plots from the committed records
plots:
	$(PYTHON) scripts/plot_datasheet.py doc/records doc/plots

ci: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
