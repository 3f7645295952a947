# vantia

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/vantia.toml

.PHONY: all frontend test unit core layout model model-cards plot plots datasheet signoff crossings note attempts pattern starter clean

all: frontend

# Run the front end at typical and print its figures; each row line gives
# the figure with its unit and limit
frontend: layout
	@for bench in ac noise supply offset receive; do \
		$(SIM) $$bench --corner tt || exit 1; \
	done

# Run the unit tests, then sign-off on every configuration
test: unit signoff

unit:
	tclsh tests/run.tcl

# Write the core's netlist from the tia's devices
core:
	tclsh scripts/coregen.tcl

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Build the drawn core from its Magic script into build/layout, extract it,
# and write its netlist with each finger's sa and sb
layout:
	rm -rf build/layout
	mkdir -p build/layout
	$(MAGIC) layout/tia_core.tcl
	$(MAGIC) layout/extract.tcl
	tclsh scripts/extracted.tcl build/layout

# Compile the Verilog-A model into build/model
model:
	mkdir -p build/model
	openvaf model/vantia.va -o build/model/vantia.osdi

# Fit the model at every corner and write one card a corner into model/cards
model-cards: layout model
	tclsh model/cards.tcl

# Render the built core for the docs
plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/tia_core.gds doc/tia_core_layout.png

# Run the benches behind the datasheet plots at typical and draw them into doc
plots: layout model
	tclsh scripts/plots.tcl

signoff: layout model
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Write the characteristics table from the tables of the last make signoff
datasheet:
	@for table in build/signoff/vantia/spec/values.csv build/signoff/tia_core/spec/values.csv; do \
		if [ ! -f $$table ]; then \
			echo "datasheet: $$table is missing; run make signoff (or make test) first" >&2; \
			exit 1; \
		fi; \
	done
	tclsh scripts/characteristics.tcl doc/characteristics.rst signoff/pending \
		signoff/vantia.toml build/signoff/vantia/spec/values.csv \
		signoff/tia_core.toml build/signoff/tia_core/spec/values.csv

# Run each block's shortest bench at the crossings outside CI
crossings: layout
	tclsh scripts/crossings.tcl

# Figures of the design note: the signal TIA's operating point at each corner
# and a CF sweep on a copy of the tree, outside CI (sweeps/design_note.txt)
note:
	tclsh scripts/note.tcl

# Run the recorded attempts at the crossing misses, each patch on a copy of the tree
attempts: layout
	tclsh scripts/attempts.tcl

# Run a PRBS15 with noise through the model fitted at each corner
pattern: layout model
	tclsh scripts/pattern.tcl

# Show the self-biased starter inverter at typical and slow_cold
starter:
	$(SIM) starter_op --corner tt
	$(SIM) starter_op --corner slow_cold

clean:
	rm -rf build
