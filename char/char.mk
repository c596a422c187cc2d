CHAR_CONFIG := signoff/peerrail.toml
CHAR_CORNERS := typ_1p20V_25C_vddl1p20 slow_1p08V_125C_vddl1p20
CHAR_SOURCES := char/char.tcl char/config.tcl char/measure.tcl char/liberty.tcl
VERILOG_LIBERTY := lib/peerrail_typ_1p20V_25C_vddl1p20.lib

# The shifters join once their arcs are characterised; their Verilog is written by hand until then.
CHAR_CELLS := fill2h_1 decap2h_8 vddl_tap2h

LIBERTY := $(CHAR_CORNERS:%=build/lib/peerrail_%.lib)
VERILOG := $(CHAR_CELLS:%=verilog/%.v)

.PHONY: lib verilog

lib: $(LIBERTY)

verilog: $(VERILOG)

# CHARACTERISATION
# Corner values come from the configuration, and only their names are listed here.
build/lib/peerrail_%.lib: $(CHAR_CELLS:%=build/extracted/%.spice) $(CHAR_CELLS:%=build/lef/%.lef) $(CHAR_SOURCES) $(CHAR_CONFIG) signoff/peerrail.limits.toml
	@mkdir -p build/lib
	tclsh char/char.tcl $(CHAR_CONFIG) $* $@ $(CHAR_CELLS)

# VERILOG
# Modules follow the committed typical Liberty.
verilog/%.v: $(VERILOG_LIBERTY) char/verilog.tcl char/liberty.tcl
	tclsh char/verilog.tcl $< $* $@
