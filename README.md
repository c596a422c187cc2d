# peerrail-cells

peerrail-cells is a small cell library for IHP SG13G2 dual-supply designs. Its main cell is a level shifter that takes a subthreshold or near-threshold VDDL signal up to the 1.2 V core supply. Around it sit double-height rail cells (7.56 um, two kit rows, on the 0.48 um site `CoreSite2h`) that let the shifter stand in ordinary 3.78 um rows beside sg13g2_stdcell, and a routed block that shows the set works in a real placement.

The template, the pin grid and the VDDL track are fixed in `doc/template.rst`. What is built so far and what is still open is in `signoff/pending`, which also lists the next release's items (the 3.3 V-output shifter on sg13_hv devices, the spare-gate cell, Monte Carlo runs and the -40 to 150 C sweep).

## Cells

| cell | function | size (sites) | state |
|---|---|---|---|
| fill2h_1 | double-height filler | 1 | drawn, characterised |
| decap2h_8 | double-height decoupling capacitor | 8 | drawn, characterised |
| ls_mdcvs_en_x1 | modified DCVS level shifter with enable, Y = A \| !EN | 27 | drawn, characterised at 1.2 V and at VDDL = 0.24 V |
| ls_dcvs_x1 | conventional DCVS level shifter, Y = A | 15 | drawn, characterised at 1.2 V |
| vddl_tap2h | VDDL strap landing and VDDL NWell tie | 12 | drawn, characterised |

Liberty comes in four sets, the two locked 1.2 V corners for every cell and two corners at the lowest VDDL that converts from both held starts (0.24 V, set once as `vddl_min` in `signoff/peerrail_vmin.toml`) for every cell but ls_dcvs_x1, as `doc/characterisation.rst` describes. The Verilog models take their function and specify delays from the typical Liberty of each set. The other fillers and decaps, tie2h and antenna2h are listed in `signoff/pending` until they are built.

## Set-up

A fresh machine needs the IHP SG13G2 kit under `$PDK_ROOT`, and Magic, xschem, ngspice, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD and `signoff` on the path. `.ci/run` installs the Debian packages the project uses (make, tcl, tcllib, patch, rsync) and fails early when a tool is missing.

Two commands do the rest:

    make          # every view (netlists, layouts, LEF, extraction, Liberty, Verilog) and both routed shifter banks
    make test     # builds, runs the own checks and tcltest, prints the pending list, then runs signoff

The shifter studies are run on their own, since they are reports rather than checks:

    make study-device-roles   # the L sweep behind doc/device_roles.rst
    make bench-wiring         # Mp7 and Mp8 as series headers and as parallel trims (also run by make test)
    make -j8 sweep            # the VDDL sweep of both shifters, written to doc/results_sweep.rst
    make study-characterisation   # the time-step and hold study of doc/characterisation.rst
    make study-cold           # the vmin deck and both convert decks at the five study corners, on the extracted shifter
    make study-sizing         # the sizing search from both held starts at the five study corners, on seven jobs
    make study-sizing-resume  # one more descent from the best point of that search's log
    make sizing-front         # its front, calibration, shorted-diode copies and chosen point, after make study-cold (doc/shifter.rst)
    make study-cold-chosen    # the chosen point through the same benches as make study-cold

`make block` builds the shifter bank alone (`doc/block.rst`), placed and routed by OpenROAD beside kit flip-flops, into `build/block/`. `make block-vmin` builds the second bank, without ls_dcvs_x1, that the low-VDDL configuration judges, into `build/block_vmin/`.

`make test` ends with the verdicts of `signoff run` on the two configurations, `signoff/peerrail_vmin.toml` (the MDCVS shifters and the physical cells at the lowest converting VDDL, with the second bank) and `signoff/peerrail.toml` (every cell at 1.2 V).

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine, and the project only configures it, in `signoff/peerrail.toml` and `signoff/peerrail_vmin.toml`. The specification's limits are the locked files `signoff/peerrail.limits.toml` and `signoff/peerrail_vmin.limits.toml`, copied with `rsync -rl --exclude pending ../shared/lock/ .` and never edited here. Only `SIGNOFF PASS` on the last line of its output is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | schematics and symbols, the source of truth for LVS |
| layout/ | Magic Tcl layout scripts and the template procedures |
| lef/ | LEF written by Magic, and the site |
| char/ | the Tcl characteriser and the Liberty and Verilog writers |
| lib/, verilog/ | generated Liberty and Verilog views, with the low-VDDL model of ls_mdcvs_en_x1 in `verilog/vddlmin/` |
| benches/ | ngspice decks run by signoff and by our own scripts |
| study/ | the device-role sweep, the sizing search, the cold-corner study and their corners |
| flow/ | the shifter bank and its OpenROAD flow, with the VDDL pass and the double-row fill |
| checks/ | the project's own checks (template, rails, KLayout LVS with the kit's deck, pin access and route violations in OpenROAD, and OpenSTA's power report on every Liberty set) |
| tests/ | tcltest suites, with our own inputs in `tests/cases/` |
| doc/ | engineering notes |
| reports/ | short reports of the own checks, such as `reports/pin_access.rpt` |
