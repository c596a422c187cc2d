ROLES_CONFIG := signoff/peerrail.toml
ROLES_CORNERS := typ_1p20V_25C_vddl1p20 slow_1p08V_125C_vddl1p20
ROLES_DEVICES := nmos pmos
ROLES_WIDTH := 1.0
ROLES_LENGTHS := 0.13 0.15 0.18 0.25 0.3 0.35 0.4 0.5 0.75 1.0 1.5 2.0
ROLES_CHECK_WIDTHS := 0.15 0.3 1.0 4.0
ROLES_CHECK_LENGTHS := 0.13 0.18 0.35 0.5
ROLES_SOURCES := study/device_roles/sweep.tcl study/device_roles/devices.spice char/config.tcl char/measure.tcl $(ROLES_CONFIG)
ROLES_DIR := build/study/device_roles

roles_points = $(foreach corner,$(ROLES_CORNERS),$(foreach device,$(ROLES_DEVICES),$(foreach length,$2,$(foreach width,$1,$(ROLES_DIR)/$(corner)/$(device)_w$(width)_l$(length)/point.txt))))

ROLES_SWEEP := $(call roles_points,$(ROLES_WIDTH),$(ROLES_LENGTHS))
ROLES_CHECK := $(call roles_points,$(ROLES_CHECK_WIDTHS),$(ROLES_CHECK_LENGTHS))

.PHONY: study-device-roles

study-device-roles: $(ROLES_DIR)/sweep.csv $(ROLES_DIR)/widths.csv
	@cat $^

# DEVICE SWEEP
# One ngspice run a point, each in its own folder CORNER/DEVICE_wWIDTH_lLENGTH.
$(ROLES_DIR)/sweep.csv: $(ROLES_SWEEP) study/device_roles/sweep.tcl
	tclsh study/device_roles/sweep.tcl table $@ $(ROLES_SWEEP)

$(ROLES_DIR)/widths.csv: $(ROLES_CHECK) study/device_roles/sweep.tcl
	tclsh study/device_roles/sweep.tcl table $@ $(ROLES_CHECK)

roles_fields = $(subst _w, ,$(subst _l, ,$(notdir $1)))

$(ROLES_DIR)/%/point.txt: $(ROLES_SOURCES)
	tclsh study/device_roles/sweep.tcl point $(ROLES_CONFIG) $(patsubst %/,%,$(dir $*)) $(call roles_fields,$*) $@
