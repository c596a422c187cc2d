# peerrail-cells

peerrail-cells is a small cell library for IHP SG13G2 dual-supply designs. Its main cell is a level shifter that takes a subthreshold or near-threshold VDDL signal up to the 1.2 V core supply. Around it sit double-height rail cells (7.56 um, two kit rows, on the 0.48 um site `CoreSite2h`) that let the shifter stand in ordinary 3.78 um rows beside sg13g2_stdcell, and a routed block that shows the set works in a real placement.

The template, the pin grid and the VDDL track are fixed in `doc/template.rst`. What is built so far and what is still open is in `signoff/pending`.

## Cells

| cell | function | size (sites) | state |
|---|---|---|---|
| fill2h_1 | double-height filler | 1 | drawn, characterised |
| decap2h_8 | double-height decoupling capacitor | 8 | drawn, characterised |

The shifters, vddl_tap2h, the other fillers and decaps, tie2h and antenna2h are listed in `signoff/pending` until they are built.

## Set-up

A fresh machine needs the IHP SG13G2 kit under `$PDK_ROOT`, and Magic, xschem, ngspice, KLayout with its Python module (`$PYTHON_EXE`) and `signoff` on the path. `.ci/run` installs the Debian packages the project uses (make, tcl, tcllib, patch, rsync) and fails early when a tool is missing.

Two commands do the rest:

    make          # every view: netlists, layouts, LEF, extraction, Liberty and Verilog
    make test     # builds, runs the own checks and tcltest, prints the pending list, then runs signoff

`make test` ends with the verdicts of `signoff run` on the two configurations, `signoff/peerrail_vmin.toml` (the MDCVS shifters at the lowest converting VDDL) and `signoff/peerrail.toml` (every cell at 1.2 V).

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine, and the project only configures it, in `signoff/peerrail.toml` and `signoff/peerrail_vmin.toml`. The specification's limits are the locked files `signoff/peerrail.limits.toml` and `signoff/peerrail_vmin.limits.toml`, copied with `rsync -rl --exclude pending ../shared/lock/ .` and never edited here. Only `SIGNOFF PASS` on the last line of its output is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | schematics and symbols, the source of truth for LVS |
| layout/ | Magic Tcl layout scripts and the template procedures |
| lef/ | LEF written by Magic, and the site |
| char/ | the Tcl characteriser and the Liberty and Verilog writers |
| lib/, verilog/ | generated Liberty and Verilog views |
| benches/ | ngspice decks run by signoff and by our own scripts |
| checks/ | the project's own checks (template, rails) |
| tests/ | tcltest suites, with our own inputs in `tests/cases/` |
| doc/ | engineering notes |
