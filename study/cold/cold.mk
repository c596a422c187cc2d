COLD_DIR := build/study/cold
COLD_CELL := ls_mdcvs_en_x1
COLD_CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' study/corners.toml)
COLD_JOBS := vmin fall low
COLD_SOURCES := study/corners.toml signoff/peerrail.limits.toml benches/run.tcl benches/shifter.inc benches/vmin_mdcvs_x1.sp benches/convert_mdcvs_x1.sp char/config.tcl char/measure.tcl signoff/peerrail.toml

cold_results = $(foreach corner,$(COLD_CORNERS),$(foreach job,$(COLD_JOBS),$(COLD_DIR)/$1/$(corner)/$(job).txt))

.PHONY: study-cold study-cold-chosen

# The vmin searches take longest, so they come first and start first under make -j.
study-cold:
	$(MAKE) -j$(shell nproc) doc/cold_extracted.rst

study-cold-chosen:
	$(MAKE) -j$(shell nproc) doc/cold_chosen.rst

# The notes include the reports as they were written.
doc/cold_%.rst: $(COLD_DIR)/%/report.rst
	cp $< $@

$(COLD_DIR)/extracted/report.rst: $(call cold_results,extracted) signoff/pending study/cold/cold.tcl
	tclsh study/cold/cold.tcl report "$(COLD_CELL) after extraction" $@ -pending signoff/pending $(COLD_CELL) $(call cold_results,extracted)

$(COLD_DIR)/chosen/report.rst: $(call cold_results,chosen) study/cold/cold.tcl
	tclsh study/cold/cold.tcl report "$(COLD_CELL) at the chosen sizes, schematic with layout capacitance" $@ $(call cold_results,chosen)

# One ngspice run a job, in its own folder SUBJECT/CORNER/JOB. The jobs do
# not depend on cold.tcl, so that a change to the report runs no job again.
$(COLD_DIR)/extracted/%.txt: build/extracted/$(COLD_CELL).spice $(COLD_SOURCES)
	tclsh study/cold/cold.tcl point $(notdir $*) $(patsubst %/,%,$(dir $*)) $< $(COLD_DIR)/extracted/$* $@

$(COLD_DIR)/chosen/%.txt: study/sizing/chosen.spice $(COLD_SOURCES)
	tclsh study/cold/cold.tcl point $(notdir $*) $(patsubst %/,%,$(dir $*)) $< $(COLD_DIR)/chosen/$* $@
