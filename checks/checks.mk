# PROJECT CHECKS
KIT_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

.PHONY: check-template check-rails

doc/template_kit.rst: checks/template_measure.py $(KIT_GDS)
	$(PYTHON_EXE) checks/template_measure.py $(KIT_GDS) $@

check-template: checks/template.py doc/template_kit.rst $(CELLS:%=build/gds/%.gds)
	@mkdir -p build/checks
	$(PYTHON_EXE) checks/template.py --note doc/template_kit.rst $(CELLS:%=build/gds/%.gds) > build/checks/template.rpt 2>&1 || (cat build/checks/template.rpt; exit 1)
	@tail -1 build/checks/template.rpt

check-rails: checks/rails.py $(CELLS:%=build/gds/%.gds)
	@mkdir -p build/checks
	$(PYTHON_EXE) checks/rails.py $(CELLS:%=build/gds/%.gds) > build/checks/rails.rpt 2>&1 || (cat build/checks/rails.rpt; exit 1)
	@tail -1 build/checks/rails.rpt

# KLAYOUT LVS
# Every cell is its own job, so that make -j runs the deck on several cells at
# once. A cell's job never stops make, so every cell gets its report, and the
# summary fails when any report is missing or not a pass.
# The deck purges a circuit without devices before it compares, so it can
# never match fill2h_1 or vddl_tap2h; those cells are left to signoff's netgen
# LVS and listed in signoff/pending.
KLAYOUT_LVS_CELLS := $(filter-out fill2h_1 vddl_tap2h,$(CELLS))
KLAYOUT_LVS_JOBS := $(KLAYOUT_LVS_CELLS:%=klayout-lvs-%)

.PHONY: check-klayout-lvs $(KLAYOUT_LVS_JOBS)

$(KLAYOUT_LVS_JOBS): klayout-lvs-%: checks/klayout_lvs.tcl build/gds/%.gds build/netlist/%.spice
	@mkdir -p build/checks/klayout_lvs
	tclsh checks/klayout_lvs.tcl $* > build/checks/klayout_lvs/$*.rpt 2>&1 || true

check-klayout-lvs: $(KLAYOUT_LVS_JOBS)
	tclsh checks/klayout_lvs.tcl -summary $(KLAYOUT_LVS_CELLS:%=build/checks/klayout_lvs/%.rpt) > build/checks/klayout_lvs.rpt 2>&1 || (cat build/checks/klayout_lvs.rpt; exit 1)
	@tail -1 build/checks/klayout_lvs.rpt

# PIN ACCESS
# The LEFs come from the layout rule, and the check reads them again on every
# run. PIN_ACCESS_LEFS can name other LEFs, for example a patched copy.
PIN_ACCESS_LEFS ?= $(CELLS:%=build/lef/%.lef)

.PHONY: check-pin-access

check-pin-access: checks/pin_access.tcl lef/site.lef $(CELLS:%=build/gds/%.gds)
	@mkdir -p build/checks reports
	@rm -f reports/pin_access.rpt
	PIN_ACCESS_LEFS="$(PIN_ACCESS_LEFS)" PIN_ACCESS_REPORT=reports/pin_access.rpt openroad -no_init -no_splash -exit checks/pin_access.tcl > build/checks/pin_access.log 2>&1 || (cat reports/pin_access.rpt || tail -20 build/checks/pin_access.log; exit 1)
	@tail -1 reports/pin_access.rpt

# OPENSTA POWER
# Each set must hold the cells that char/char.mk characterises for it.
STA_POWER_SETS := $(CHAR_CORNERS:%=lib/peerrail_%.lib)
STA_POWER_VMIN_SETS := $(VMIN_CORNERS:%=lib/peerrail_%.lib)

.PHONY: check-sta-power

check-sta-power: checks/sta_power.tcl char/liberty.tcl $(STA_POWER_SETS) $(STA_POWER_VMIN_SETS)
	@mkdir -p build/checks
	@rm -f build/checks/sta_power.rpt build/checks/sta_power_vmin.rpt
	tclsh checks/sta_power.tcl -work build/checks/sta_power -report build/checks/sta_power.rpt -cells "$(CHAR_CELLS)" $(STA_POWER_SETS) > build/checks/sta_power.log 2>&1 || (cat build/checks/sta_power.log; exit 1)
	tclsh checks/sta_power.tcl -work build/checks/sta_power -report build/checks/sta_power_vmin.rpt -cells "$(VMIN_CELLS)" $(STA_POWER_VMIN_SETS) > build/checks/sta_power_vmin.log 2>&1 || (cat build/checks/sta_power_vmin.log; exit 1)
	@tail -1 build/checks/sta_power.rpt
	@tail -1 build/checks/sta_power_vmin.rpt
