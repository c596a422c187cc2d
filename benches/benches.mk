WELL_CELLS := fill2h_1

.PHONY: benches bench-dc-decap bench-dc-fill bench-well-leakage test-benches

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

# TESTS
test-benches: $(EXTRACTED)
	tclsh tests/benches.test
