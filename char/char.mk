CHAR_CONFIG := signoff/peerrail.toml
CHAR_CORNERS := typ_1p20V_25C_vddl1p20 slow_1p08V_125C_vddl1p20
VMIN_CONFIG := signoff/peerrail_vmin.toml
VMIN_CORNERS := typ_1p20V_25C_vddlmin slow_1p08V_125C_vddlmin
CHAR_SOURCES := char/char.tcl char/config.tcl char/measure.tcl char/liberty.tcl char/cells.tcl char/shifter.tcl
VERILOG_LIBERTY := lib/peerrail_typ_1p20V_25C_vddl1p20.lib
VMIN_VERILOG_LIBERTY := lib/peerrail_typ_1p20V_25C_vddlmin.lib

PHYSICAL_CELLS := fill2h_1 decap2h_8 vddl_tap2h
SHIFTERS := ls_mdcvs_en_x1 ls_dcvs_x1
VMIN_SHIFTERS := ls_mdcvs_en_x1
CHAR_CELLS := $(PHYSICAL_CELLS) $(SHIFTERS)
VMIN_CELLS := $(PHYSICAL_CELLS) $(VMIN_SHIFTERS)

# One job an arc, named by its related input, and one for the DC states
JOBS_ls_mdcvs_en_x1 := A EN states
JOBS_ls_dcvs_x1 := A states

LIBERTY := $(CHAR_CORNERS:%=build/lib/peerrail_%.lib) $(VMIN_CORNERS:%=build/lib/peerrail_%.lib)
VERILOG := $(CHAR_CELLS:%=build/verilog/%.v) $(VMIN_SHIFTERS:%=build/verilog/vddlmin/%.v)

.PHONY: lib verilog

# The jobs share every core even where make itself was started without -j.
lib:
	$(MAKE) -j$(shell nproc) $(LIBERTY)

verilog: $(VERILOG)

# SHIFTER JOBS
# Each job is one ngspice run in build/char/CORNER/CELL/JOB, so make -j
# spreads the arcs of every corner over the cores.
char_results = $(foreach cell,$2,$(JOBS_$(cell):%=build/char/$1/$(cell)/%.txt))

define char_job
build/char/$1/$2/%.txt: build/extracted/$2.spice $(CHAR_SOURCES) $3 $(3:.toml=.limits.toml)
	tclsh char/char.tcl measure $3 $1 $2 $$* $$@
endef
$(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(SHIFTERS),$(eval $(call char_job,$(corner),$(cell),$(CHAR_CONFIG)))))
$(foreach corner,$(VMIN_CORNERS),$(foreach cell,$(VMIN_SHIFTERS),$(eval $(call char_job,$(corner),$(cell),$(VMIN_CONFIG)))))

# LIBERTY
# Corner values come from the configuration, and only their names are listed here.
define char_library
build/lib/peerrail_$1.lib: $(call char_results,$1,$3) $(4:%=build/extracted/%.spice) $(4:%=build/lef/%.lef) $(CHAR_SOURCES) $2 $(2:.toml=.limits.toml)
	@mkdir -p build/lib
	tclsh char/char.tcl library $2 $1 $$@ $4
endef
$(foreach corner,$(CHAR_CORNERS),$(eval $(call char_library,$(corner),$(CHAR_CONFIG),$(SHIFTERS),$(CHAR_CELLS))))
$(foreach corner,$(VMIN_CORNERS),$(eval $(call char_library,$(corner),$(VMIN_CONFIG),$(VMIN_SHIFTERS),$(VMIN_CELLS))))

# VERILOG
# Modules follow the committed typical Liberty of each configuration, and
# the committed copies in verilog/ are checked against these by signoff.
build/verilog/%.v: $(VERILOG_LIBERTY) char/verilog.tcl char/liberty.tcl
	tclsh char/verilog.tcl $< $* $@

build/verilog/vddlmin/%.v: $(VMIN_VERILOG_LIBERTY) char/verilog.tcl char/liberty.tcl
	tclsh char/verilog.tcl $< $* $@
