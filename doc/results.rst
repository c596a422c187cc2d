Results
=======

This note collects the measured figures of the shifters, with ls_mdcvs_en_x1 beside the conventional ls_dcvs_x1 at both CI corners. The sweep tables come from the xschem netlists in ``build/netlist`` with no layout parasitics. The specification's rows are also run by signoff on the netlists that it extracts from the layouts, and those figures are given in their own section below.

The benches follow the paper's conditions: A is driven from 0 to VDDL at 500 kHz with 10 ns edges for 20 periods into 10 fF on Y, with EN at VDD. Each conversion runs from two held starts. A start is the DC operating point with A held at one level, which equals the state after a hold of 1 ms or more, so its first edge is the slowest that the input can meet. The run from A held low lasts all 20 periods. The run from A held high lasts its first fall and the rise after it (3 us), since its later edges repeat those of the other run. Each run follows a reset and prints A, Y and I(VDD) at t = 0. The figures are defined in ``benches/shifter.inc``, which every shifter deck includes:

================  ===============================================================================
figure            definition
================  ===============================================================================
converts          Y is on the right side of 10% and 90% of VDD at t = 0, before the first edge and
                  at the end of every half period, in both runs
vddl_min_v        lowest VDDL on a 10 mV grid from 0.10 to 1.20 V at which the cell converts, found
                  by bisection within one ngspice run. Each trial runs the short start first and
                  leaves out the long one where the short one fails
first rise        the first edge of the run from A held low, 50% of VDDL on A to 50% of VDD on Y,
                  given where it comes within its half period
first fall        the same for the first edge of the run from A held high
delay             50% of VDDL on A to 50% of VDD on Y, mean over the last 10 periods of the run
                  from A held low
energy            energy from VDD and VDDL over the last 10 periods, less static power times time,
                  divided by 20 transitions, with the 10 fF load included
static power      VDD and VDDL together at a DC operating point with EN high, mean of A low and high
sleep power       the same with EN low, where EN is swept down from VDD in 1 mV steps with A
                  held, so that the latch keeps the state that it had when EN fell
EN power          power into EN from its driver with EN high, mean of A low and A high
================  ===============================================================================

Every analysis in the deck follows a reset, because ngspice ends a DC analysis that cannot converge with its transient op and keeps that op's end state for the next analysis (design review V2). Each EN sweep must start at the operating point with EN high, within 0.1% in I(VDD) and I(VDDL) and 1 mV on Y, and each operating point of the static power must equal the t = 0 point of its run to the same bounds. Each EN sweep must also keep the latch state. It fails when it ends with nC and nD more than 10% of VDD apart in the order opposite to the one with EN high, or when either node moves by more than 10% of VDD in one step (design review V3). Otherwise the deck withholds sleep power or static power and says why. At ss 1.08 V -40 C both sweeps of the extracted ls_mdcvs_en_x1 need the transient op and then flip the latch, so the deck withholds sleep power there at 1.2 V and 0.30 V (``make study-cold``). The cold study reports no sleep power.

The power of the sources that drive A and EN is not counted in static and sleep power, since the driving gates draw it. The EN driver carries the gate leakage of the footers Mn5 to Mn8 and of Mp9, so it is given as a figure of its own.

Lowest converting VDDL
----------------------

On the schematic at the third sizing's point, from both held starts (``make -j8 sweep`` at commit 57b4d1c, tables below), ls_mdcvs_en_x1 converts down to 0.24 V at tt 25 C and down to 0.17 V at ss 125 C, as the extracted cell does. The worse corner is tt, as design review R7 expected. It meets the specification's binding limit of 0.30 V with 60 mV to spare and misses the 0.15 V stretch target by 90 mV. ls_dcvs_x1 converts down to 0.65 V at tt and 0.59 V at ss.

The figures at VDDL = 0.30 V from the same run, against the specification's rows for ls_mdcvs_en_x1:

==============  ==============  ==============  ===========  ===========
figure          tt 25 C         ss 125 C        binding      stretch
==============  ==============  ==============  ===========  ===========
converts        yes             yes             yes          
rise delay      9.15 ns         10.4 ns                      200 ns
fall delay      51.0 ns         41.7 ns                      200 ns
energy          48.9 fJ         30.3 fJ                      30 fJ
static power    1712 pW         20556 pW        100000 pW    100 pW
sleep power     64.5 pW         387 pW          5000 pW      10 pW
EN power        139 pW          23.9 pW
==============  ==============  ==============  ===========  ===========

Every binding row holds on the schematic. Of the stretch rows, the rise and fall delays are met at both corners, and energy, static and sleep power at neither. The static power comes from the off leakage of the wide low-Vt pull-downs Mn1 and Mn2, which the sizing held to half the binding bound (``doc/shifter.rst``). The specification has no row for the power into EN. It is the gate leakage of the footers and Mp9, and at tt 25 C it alone is above the static stretch target.

After extraction
----------------

signoff runs the same decks on the netlists that it extracts from the layouts (``signoff run signoff/peerrail.toml``, spec check). The table sets ls_mdcvs_en_x1 as redrawn at the third sizing's point beside the cell drawn at the second sizing's point, both after extraction and from both held starts. The second column is signoff's spec run in the clean-clone CI run of 4aba788, and the third is ``make study-cold`` on the redrawn cell, which repeats signoff's decks and options. The redrawn cell carries 20.95 fF of wiring capacitance, the earlier one 26.9 fF, and ls_dcvs_x1 5.1 fF. Every binding row holds after extraction.

======================  ==============  ==============  ==============  ==============
figure                  second tt       third tt        second ss       third ss
======================  ==============  ==============  ==============  ==============
lowest VDDL             0.22 V          0.24 V          0.14 V          0.17 V
rise delay at 0.30 V    10.8 ns         10.5 ns         15.1 ns         11.7 ns
fall delay at 0.30 V    175 ns          62.5 ns         274 ns          57.3 ns
energy at 0.30 V        111 fJ          59.6 fJ         47.0 fJ         38.8 fJ
static power at 0.30 V  2307 pW         1710 pW         25778 pW        20556 pW
sleep power at 0.30 V   94.1 pW         62.1 pW         653 pW          386 pW
======================  ==============  ==============  ==============  ==============

The third sizing traded 20 to 30 mV of the lowest VDDL at the CI corners for a fall at 0.30 V that is about three times faster at tt and five times at ss, and for less energy (59.6 fJ against 111 fJ at tt). Its lowest VDDL meets the specification's 0.30 V and misses the 0.15 V stretch target by 90 mV. ls_dcvs_x1 converts down to 0.66 V at tt and 0.59 V at ss after extraction, from both held starts as before.

On the cell drawn at the first sizing's point the extracted static power was less than half of the schematic figure (4412 pW at tt 25 C in ``make -j8 sweep`` at commit 8655f0f). That schematic gave Mn1 and Mn2 as one finger of 8 um each, for which the kit's model estimates the drain and source junctions itself, while the extracted netlist carried the drawn junctions of ten 0.80 um fingers. A second run of the static bench on that schematic with ng = 10 on Mn1 and Mn2 (``tclsh benches/run.tcl benches/convert_mdcvs_x1.sp CORNER NETLIST FOLDER vddl=0.3``) gave 1884 pW at tt and 21310 pW at ss, within 1% of the extracted figures. The schematic at the third sizing's point draws Mn1 and Mn2 in seven fingers as the layout does, and its static power at 0.30 V in the table above is within 0.2% of the extracted figures.

Cold corners
------------

The two CI corners are the ones the first sizing scored. Subthreshold conversion is hardest in the cold, where the pull-downs driven from VDDL lose current and the pull-ups above threshold do not ("Low-power subthreshold to above threshold level shifters in 90 nm and 65 nm process", Section 5). ``make study-cold`` runs the vmin deck and the convert deck at VDDL = 1.2 V and 0.30 V on the extracted ls_mdcvs_en_x1 at the five study corners of ``study/corners.toml``, one ngspice job each, with the ``[spice]`` options of ``signoff/peerrail.toml`` ahead of the deck as signoff gives them. These are study corners, not signoff corners. The table is the report of that run with both held starts on the cell as redrawn at the third sizing's point (``doc/shifter.rst``). The first rise is that of the run from A held low and the first fall that of the run from A held high, and "missed" means that the edge did not come within its half period:

.. include:: cold_extracted.rst

The redrawn cell meets 0.30 V at both CI corners and misses it at the three cold ones, by 10 mV at tt -40 C, 30 mV at sf -40 C and 50 mV at ss 1.08 V -40 C. Each of them has its row in ``signoff/pending``. At those corners the convert deck at 0.30 V misses its first edges, and at ss 1.08 V -40 C the static power there is 170 nW.

The lowest converting VDDL from both held starts at each study corner, for the cell drawn at the second sizing's point (``make study-cold`` at 4aba788), the third sizing's estimate (its screen on the candidate netlist, ``make study-sizing`` at d706698 and b33a8f8), the candidate through the full benches (``make study-cold-chosen`` at 67d17f3) and the redrawn cell (the table above):

===============  ===============  ==================  ==================  ===============
corner           second, drawn    third, estimate     third, candidate    third, drawn
===============  ===============  ==================  ==================  ===============
typ_1p20V_25C    0.22 V           0.25 V              0.25 V              0.24 V
slow_1p08V_125C  0.14 V           0.18 V              0.18 V              0.17 V
typ_1p20V_n40C   0.30 V           0.31 V              0.31 V              0.31 V
sf_1p20V_n40C    0.29 V           0.33 V              0.33 V              0.33 V
slow_1p08V_n40C  none             0.36 V              0.36 V              0.35 V
===============  ===============  ==================  ==================  ===============

The drawn cell comes out 10 mV below the estimate at three corners, within the 10 mV grid. Its layout capacitance is that of the redraw, while the candidate carried the larger capacitance of the cell drawn at the second sizing's point.

The earlier runs, with the toggling bench of that time, side by side. The earlier cell is the one drawn at the first sizing's point (``make study-cold`` at 75cffbf). The chosen point is the second sizing's on the schematic, with the earlier cell's layout capacitance (``make study-cold-chosen`` at 393fdd6). The redrawn cell is the one drawn at the second sizing's point (``make study-cold`` on the layout of 579811c). Only their first rise followed a long hold, so none of these figures holds for a held-high start.

===============  ===========  ===========  ===========  ===========  ===========  ===========
corner           lowest VDDL (V)                         fall at 1.2 V (ns)
---------------  -------------------------------------  -------------------------------------
..               earlier      chosen       redrawn      earlier      chosen       redrawn
===============  ===========  ===========  ===========  ===========  ===========  ===========
typ_1p20V_25C    0.21         0.19         0.19         102          106          105
slow_1p08V_125C  0.11         0.10         0.10         239          247          244
typ_1p20V_n40C   0.29         0.27         0.27         108          113          112
sf_1p20V_n40C    0.31         0.29         0.29         79.7         82.9         82.3
slow_1p08V_n40C  0.42         0.30         0.30         744          754          766
===============  ===========  ===========  ===========  ===========  ===========  ===========

At tt 25 C and ss 125 C the study repeats signoff's own spec run on the cell redrawn at the third sizing's point to every digit that signoff prints (0.24 and 0.17 V, 59.6413 fJ and 62.50467 ns for the fall at 0.30 V at tt, 20555.74 pW of static and 385.6841 pW of sleep power at ss), which checks the study's decks and options against signoff's. It did the same on the cell drawn at the second sizing's point.

At ss 1.08 V -40 C the toggling bench found 0.30 V with the vmin deck, while the convert deck failed its first edge at 0.30 V. That deck ran its EN sweeps before the transient without a reset, and the transient then started from the end of ngspice's transient op instead of an operating point (design review V2, ``doc/shifter.rst``). Every deck now resets before each analysis.

Area
----

The areas below are read from the LEF files by ``doc/area.tcl`` (``make build/doc/results_area.rst``; signoff checks that the committed table equals a rebuilt one). The kit's buffers show the size of an ordinary 1.2 V cell, and sky130's level shifter with an isolated well and tap is the nearest open-kit counterpart. The paper's MDCVS65 is 6.4 um by 6.4 um ("Low-power subthreshold to above threshold level shifters in 90 nm and 65 nm process", Section 4.2).

.. include:: results_area.rst

ls_mdcvs_en_x1 is 2.4 times the paper's 65 nm cell and 13 times sg13g2_buf_1. As redrawn at the third sizing's point it is 97.98 um2, against 119.75 um2 at the second sizing's point and 123.38 um2 at the first. Most of its width goes to the 12 um of pull-down width at L = 0.8 um that the lowest VDDL asks for and to the 1.8 um PWell gaps on either side of the VDDL island. The island costs 6.20 um of width in ls_mdcvs_en_x1 and 4.72 um in ls_dcvs_x1. ``doc/shifter.rst`` (Layout) lists the rules that set the width.

Sweep
-----

The tables below are generated by ``make -j8 sweep`` (``benches/sweep.tcl``), which names the commit it ran at. They are of the third sizing's point on the schematic, with every conversion from both held starts. The specification's binding limit is a lowest converting VDDL of at most 0.30 V for ls_mdcvs_en_x1 at both corners, with 0.15 V as a stretch target. ls_dcvs_x1 has no binding limit of its own and is reported as the reference.

.. include:: results_sweep.rst
