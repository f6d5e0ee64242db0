PYTHON ?= python3
CONFIG := signoff/sram16x16.toml
CORNER ?= tt_1p20V_27C

GENERATED := netlist/dice_array.spice netlist/sram16x16.spice netlist/column_slice.spice \
	benches/function.sp benches/read_energy.sp benches/leakage.sp \
	benches/core_timing.sp benches/hold_strike.sp

.PHONY: all netlists layout function sim test signoff ci crossings clean

all: netlists

netlists: $(GENERATED)

netlist/dice_array.spice: scripts/make_array.py
	$(PYTHON) $< $@

netlist/sram16x16.spice: scripts/make_macro.py
	$(PYTHON) $< $@

netlist/column_slice.spice: scripts/make_slice.py scripts/make_macro.py
	$(PYTHON) $< $@

benches/function.sp benches/read_energy.sp benches/leakage.sp: scripts/make_macro_benches.py scripts/make_slice_benches.py
	$(PYTHON) $< $(basename $(notdir $@)) $@

benches/core_timing.sp benches/hold_strike.sp: scripts/make_slice_benches.py
	$(PYTHON) $< $(basename $(notdir $@)) $@

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw_core.py

# One bench at one corner, e.g. make sim BENCH=core_timing CORNER=ss_1p08V_m40C
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

function: netlists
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
crossings: netlists
	$(PYTHON) scripts/run_crossings.py build/crossings $(if $(SCHEMATIC),--schematic)

ci: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
