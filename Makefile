CELLS := fill2h_1 decap2h_8 ls_dcvs_x1 ls_mdcvs_en_x1 vddl_tap2h

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all views extract test tcltest signoff clean
.DELETE_ON_ERROR:

export PDK := ihp-sg13g2

all: views extract lib verilog build/doc/results_area.rst block block-vmin

views: $(NETLISTS) $(LAYOUTS)

# SCHEMATICS
# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/netlist $*.sch > ../build/netlist/$*.xschem.log 2>&1
	@test -s $@

# LAYOUTS
build/gds/%.gds: layout/%.tcl layout/template.tcl layout/devices.tcl
	@mkdir -p build/gds build/lef build/magic
	$(MAGIC) $< > build/magic/$*.log 2>&1
	@! grep -q '^Error' build/magic/$*.log
	@test -s $@ && test -s build/lef/$*.lef

build/lef/%.lef: build/gds/%.gds ;

# EXTRACTION
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	@mkdir -p build/extracted
	signoff extract signoff/peerrail.toml $* > build/extracted/$*.log 2>&1 || (cat build/extracted/$*.log; exit 1)

extract: $(EXTRACTED)

# DOCUMENTS
# The committed doc/results_area.rst is checked against this build by signoff's rebuilt check.
build/doc/results_area.rst: doc/area.tcl $(CELLS:%=lef/%.lef)
	@mkdir -p build/doc
	tclsh doc/area.tcl $@ $(CELLS)

include char/char.mk
include checks/checks.mk
include benches/benches.mk
include study/device_roles/device_roles.mk
include study/characterisation/characterisation.mk
include study/cold/cold.mk
include study/sizing/sizing.mk
include flow/flow.mk

# TESTS
tcltest: all
	tclsh tests/all.tcl

# signoff's verdict is the last line of its output; SIGNOFF FAIL and ERROR exit non-zero.
# Both configurations run even when the first fails, and either failing fails the target.
signoff: all
	@status=0; \
	signoff run signoff/peerrail_vmin.toml || status=1; \
	signoff run signoff/peerrail.toml || status=1; \
	exit $$status

# The pending list is printed before the run, so that signoff's verdict is the last line.
test: all
	$(MAKE) check-template check-rails check-klayout-lvs check-pin-access check-route-violations check-sta-power bench-well-leakage bench-wiring
	$(MAKE) tcltest
	@echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; echo
	$(MAKE) signoff

clean:
	rm -rf build
