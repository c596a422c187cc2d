# BLOCK
BLOCK_DIR := build/block
BLOCK_CELLS := $(CELLS)
BLOCK_SOURCES := flow/block.tcl flow/pdn.tcl flow/vddl.tcl flow/fill.tcl flow/shifter_bank.v flow/shifter_bank.sdc
KLAYOUT_TECH := $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyt
KLAYOUT_MAP := $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.map
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef

.PHONY: block

block: $(BLOCK_DIR)/shifter_bank.gds

$(BLOCK_DIR)/shifter_bank.odb: $(BLOCK_SOURCES) lef/site.lef $(BLOCK_CELLS:%=lef/%.lef)
	@mkdir -p $(BLOCK_DIR)
	BLOCK_DIR=$(BLOCK_DIR) BLOCK_CELLS="$(BLOCK_CELLS)" openroad -no_init -no_splash -exit flow/block.tcl > $(BLOCK_DIR)/block.log 2>&1 || (tail -30 $(BLOCK_DIR)/block.log; exit 1)
	@test -s $@

$(BLOCK_DIR)/shifter_bank.def: $(BLOCK_DIR)/shifter_bank.odb ;

# The kit's and our GDS are merged under the DEF by the flow's def2stream.
$(BLOCK_DIR)/klayout.lyt: $(KLAYOUT_TECH) lef/site.lef $(BLOCK_CELLS:%=lef/%.lef)
	@mkdir -p $(BLOCK_DIR)
	$(PYTHON_EXE) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(KLAYOUT_TECH) --output $@ \
		--lef-files $(KIT_LEF)/sg13g2_tech.lef $(KIT_LEF)/sg13g2_stdcell.lef $(abspath lef/site.lef $(BLOCK_CELLS:%=lef/%.lef)) \
		--reference-dir $(BLOCK_DIR) --map-files $(KLAYOUT_MAP)

$(BLOCK_DIR)/shifter_bank.gds: $(BLOCK_DIR)/shifter_bank.def $(BLOCK_DIR)/klayout.lyt $(BLOCK_CELLS:%=build/gds/%.gds)
	klayout -zz -rd design_name=shifter_bank -rd in_def=$(BLOCK_DIR)/shifter_bank.def \
		-rd in_files="$(KIT_GDS) $(BLOCK_CELLS:%=build/gds/%.gds)" -rd seal_file="" -rd out_file=$@ \
		-rd tech_file=$(BLOCK_DIR)/klayout.lyt -rd layer_map=$(KLAYOUT_MAP) \
		-r $(FLOW_HOME)/util/def2stream.py > $(BLOCK_DIR)/stream.log 2>&1 || (cat $(BLOCK_DIR)/stream.log; exit 1)
	@test -s $@

# ROUTE VIOLATIONS
.PHONY: check-route-violations

check-route-violations: checks/route_violations.tcl $(BLOCK_DIR)/shifter_bank.odb
	@mkdir -p build/checks
	tclsh checks/route_violations.tcl $(BLOCK_DIR)/route_drc.rpt $(BLOCK_DIR)/block.log > build/checks/route_violations.rpt 2>&1 || (cat build/checks/route_violations.rpt; exit 1)
	@tail -1 build/checks/route_violations.rpt
