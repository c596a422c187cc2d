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
