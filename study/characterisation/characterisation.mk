STUDY_CHAR_DIR := build/study/characterisation
STUDY_CHAR_SOURCES := study/characterisation/study.tcl $(CHAR_SOURCES)
STUDY_HOLD_CELL := ls_mdcvs_en_x1

study_steps = $(foreach cell,$2,$(foreach pin,$(filter-out states,$(JOBS_$(cell))),$(STUDY_CHAR_DIR)/step/$1/$(cell)/$(pin).txt))

STUDY_STEPS := $(foreach corner,$(CHAR_CORNERS),$(call study_steps,$(corner),$(SHIFTERS))) \
	$(foreach corner,$(VMIN_CORNERS),$(call study_steps,$(corner),$(VMIN_SHIFTERS)))
STUDY_HOLDS := $(foreach corner,$(CHAR_CORNERS) $(VMIN_CORNERS),$(STUDY_CHAR_DIR)/hold/$(corner)/$(STUDY_HOLD_CELL).txt)

.PHONY: study-characterisation

# Each arc runs twice, at the characteriser's time step and at half of it,
# and the hold study runs once a corner. Every run is a job of its own.
study-characterisation:
	$(MAKE) -j$(shell nproc) doc/characterisation_study.rst

doc/characterisation_study.rst: $(STUDY_STEPS) $(STUDY_HOLDS)
	tclsh study/characterisation/study.tcl report $@ $^

define study_corner
$(STUDY_CHAR_DIR)/step/$1/%.txt: $(STUDY_CHAR_SOURCES) $2 $(EXTRACTED)
	tclsh study/characterisation/study.tcl step $2 $1 $$(subst /, ,$$*) $(STUDY_CHAR_DIR)/step/$1/$$* $$@

$(STUDY_CHAR_DIR)/hold/$1/%.txt: $(STUDY_CHAR_SOURCES) $2 build/extracted/%.spice
	tclsh study/characterisation/study.tcl hold $2 $1 $$* $(STUDY_CHAR_DIR)/hold/$1/$$* $$@
endef
$(foreach corner,$(CHAR_CORNERS),$(eval $(call study_corner,$(corner),$(CHAR_CONFIG))))
$(foreach corner,$(VMIN_CORNERS),$(eval $(call study_corner,$(corner),$(VMIN_CONFIG))))
