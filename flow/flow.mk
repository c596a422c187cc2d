# BLOCKS
# The shifter bank holds every cell, and the low-VDDL bank the cells that have
# Liberty at the lowest converting VDDL (char/char.mk).
BLOCK_DIR := build/block
BLOCK_CELLS := $(CELLS)
BLOCK_VMIN_DIR := build/block_vmin
BLOCK_VMIN_CELLS := $(VMIN_CELLS)
BLOCK_FLOW := flow/block.tcl flow/bank.tcl flow/pdn.tcl flow/vddl.tcl flow/fill.tcl
KLAYOUT_TECH := $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyt
KLAYOUT_MAP := $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.map
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef

.PHONY: block block-vmin

# One bank: target, folder, design and cells
define block_rules
$1: $2/$3.gds

$2/$3.odb: $(BLOCK_FLOW) flow/$3.v flow/$3.sdc lef/site.lef $(4:%=lef/%.lef)
	@mkdir -p $2
	BLOCK_DIR=$2 BLOCK_DESIGN=$3 BLOCK_CELLS="$4" openroad -no_init -no_splash -exit flow/block.tcl > $2/block.log 2>&1 || (tail -30 $2/block.log; exit 1)
	@test -s $$@

$2/$3.def: $2/$3.odb ;

# The kit's and our GDS are merged under the DEF by the flow's def2stream.
$2/klayout.lyt: $(KLAYOUT_TECH) lef/site.lef $(4:%=lef/%.lef)
	@mkdir -p $2
	$(PYTHON_EXE) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(KLAYOUT_TECH) --output $$@ \
		--lef-files $(KIT_LEF)/sg13g2_tech.lef $(KIT_LEF)/sg13g2_stdcell.lef $(abspath lef/site.lef $(4:%=lef/%.lef)) \
		--reference-dir $2 --map-files $(KLAYOUT_MAP)

$2/$3.gds: $2/$3.def $2/klayout.lyt $(4:%=build/gds/%.gds)
	klayout -zz -rd design_name=$3 -rd in_def=$2/$3.def \
		-rd in_files="$(KIT_GDS) $(4:%=build/gds/%.gds)" -rd seal_file="" -rd out_file=$$@ \
		-rd tech_file=$2/klayout.lyt -rd layer_map=$(KLAYOUT_MAP) \
		-r $(FLOW_HOME)/util/def2stream.py > $2/stream.log 2>&1 || (cat $2/stream.log; exit 1)
	@test -s $$@
endef
$(eval $(call block_rules,block,$(BLOCK_DIR),shifter_bank,$(BLOCK_CELLS)))
$(eval $(call block_rules,block-vmin,$(BLOCK_VMIN_DIR),shifter_bank_vmin,$(BLOCK_VMIN_CELLS)))

# ROUTE VIOLATIONS
.PHONY: check-route-violations

check-route-violations: checks/route_violations.tcl $(BLOCK_DIR)/shifter_bank.odb $(BLOCK_VMIN_DIR)/shifter_bank_vmin.odb
	@mkdir -p build/checks
	tclsh checks/route_violations.tcl $(BLOCK_DIR)/route_drc.rpt $(BLOCK_DIR)/block.log > build/checks/route_violations.rpt 2>&1 || (cat build/checks/route_violations.rpt; exit 1)
	@tail -1 build/checks/route_violations.rpt
	tclsh checks/route_violations.tcl $(BLOCK_VMIN_DIR)/route_drc.rpt $(BLOCK_VMIN_DIR)/block.log > build/checks/route_violations_vmin.rpt 2>&1 || (cat build/checks/route_violations_vmin.rpt; exit 1)
	@tail -1 build/checks/route_violations_vmin.rpt
