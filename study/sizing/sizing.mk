SIZING_TEMPLATE := build/netlist/ls_mdcvs_en_x1.spice
SIZING_DIR := build/study/sizing/held
SIZING_PERIODS := 4
SIZING_ROUNDS := 4
SIZING_SEEDED := 1
SIZING_RESUME_ROUNDS := 10

.PHONY: study-sizing study-sizing-resume sizing-front

# The search took 84 minutes on seven ngspice jobs at d706698, and its log stays in SIZING_DIR.
study-sizing: $(SIZING_TEMPLATE)
	tclsh study/sizing/search.tcl search $< $(SIZING_DIR) $(SIZING_PERIODS) $(SIZING_ROUNDS) $(SIZING_SEEDED)

# A further descent from the best point of the log, which it extends. It took 59 minutes at b33a8f8.
study-sizing-resume: $(SIZING_TEMPLATE)
	tclsh study/sizing/search.tcl resume $< $(SIZING_DIR) $(SIZING_PERIODS) $(SIZING_RESUME_ROUNDS)

# The front calibrates on make study-cold, so that runs first.
sizing-front: $(SIZING_DIR)/search.csv $(call cold_results,extracted) study/sizing/front.tcl study/sizing/search.tcl
	tclsh study/sizing/front.tcl $(SIZING_DIR)/search.csv $(SIZING_TEMPLATE) $(SIZING_PERIODS) doc/sizing_front_calibration.rst \
		doc/sizing_front.rst doc/sizing_diodes.rst doc/sizing_front.svg study/sizing/chosen.spice $(call cold_results,extracted)
