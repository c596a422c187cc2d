WELL_CELLS := fill2h_1 vddl_tap2h
BENCH_CONFIG := signoff/peerrail.toml
BENCH_CORNERS := typ_1p20V_25C_vddl1p20 slow_1p08V_125C_vddl1p20
SHIFTER_CELLS := ls_mdcvs_en_x1 ls_dcvs_x1
SHIFTER_SOURCES := benches/run.tcl benches/shifter.inc char/config.tcl char/measure.tcl $(BENCH_CONFIG)

SWEEP_VDDL := 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.90 1.00 1.10 1.20
SWEEP_DIR := build/benches/sweep
SWEEP_REPORT := doc/results_sweep.rst

sweep_points = $(foreach cell,$(SHIFTER_CELLS),$(foreach corner,$(BENCH_CORNERS),$(foreach point,$1,$(SWEEP_DIR)/$(cell)/$(corner)/$(point)/figures.txt)))

SWEEP_SEARCHES := $(call sweep_points,vmin)
SWEEP_POINTS := $(call sweep_points,$(SWEEP_VDDL))

.PHONY: benches bench-dc-decap bench-dc-fill bench-well-leakage bench-wiring sweep test-benches

benches: bench-dc-decap bench-dc-fill bench-well-leakage

# DC BENCHES
bench-dc-decap: build/gds/decap2h_8.gds build/extracted/decap2h_8.spice
	signoff sim signoff/peerrail.toml dc_decap

bench-dc-fill: build/gds/fill2h_1.gds build/extracted/fill2h_1.spice
	signoff sim signoff/peerrail.toml dc_fill

# NWELL JUNCTION LEAKAGE
bench-well-leakage: $(WELL_CELLS:%=build/gds/%.gds) $(WELL_CELLS:%=build/extracted/%.spice)
	@test -n "$(PYTHON_EXE)" || (echo "PYTHON_EXE names no Python with klayout"; exit 1)
	@mkdir -p build/benches/well_leakage
	for cell in $(WELL_CELLS); do \
		$(PYTHON_EXE) benches/well_leakage.py $$cell > build/benches/well_leakage/$$cell.txt || exit 1; \
		echo "$$cell:"; cat build/benches/well_leakage/$$cell.txt; \
	done

# TRIM WIRING
bench-wiring: build/benches/wiring/wiring.csv
	@cat $<

# The shifter note includes the bench's own table.
doc/wiring.rst: build/benches/wiring/wiring.csv
	cp build/benches/wiring/wiring.rst $@

build/benches/wiring/wiring.csv: build/netlist/ls_mdcvs_en_x1.spice benches/wiring.tcl benches/wiring.sp $(SHIFTER_SOURCES)
	tclsh benches/wiring.tcl $(BENCH_CONFIG) $< build/benches/wiring $(BENCH_CORNERS)

# VDDL SWEEP
# One ngspice run a point, in its own folder CELL/CORNER/VDDL or CELL/CORNER/vmin.
# The searches take longest, so they come first and start first under make -j.
sweep: $(SWEEP_REPORT)

$(SWEEP_REPORT): $(SWEEP_SEARCHES) $(SWEEP_POINTS) benches/sweep.tcl
	tclsh benches/sweep.tcl report $(BENCH_CONFIG) $@ $(SWEEP_SEARCHES) $(SWEEP_POINTS)

# A cell's points depend on its own netlist only. They do not depend on
# sweep.tcl, so that a change to the report runs no point again.
define sweep_cell
$(SWEEP_DIR)/$1/%/figures.txt: build/netlist/$1.spice $(SHIFTER_SOURCES) $(wildcard benches/convert_*.sp benches/vmin_*.sp)
	tclsh benches/sweep.tcl point $(BENCH_CONFIG) $1/$$* $$@
endef
$(foreach cell,$(SHIFTER_CELLS),$(eval $(call sweep_cell,$(cell))))

# TESTS
test-benches: $(EXTRACTED)
	tclsh tests/benches.test
