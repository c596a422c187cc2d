Results
=======

This note collects the measured figures of the shifters, with ls_mdcvs_en_x1 beside the conventional ls_dcvs_x1 at both CI corners. The sweep tables come from the xschem netlists in ``build/netlist`` with no layout parasitics. The specification's rows are also run by signoff on the netlists that it extracts from the layouts, and those figures are given in their own section below.

The benches follow the paper's conditions: A is driven from 0 to VDDL at 500 kHz with 10 ns edges for 20 periods into 10 fF on Y, with EN at VDD. The figures are defined in ``benches/shifter.inc``, which every shifter deck includes:

================  ===============================================================================
figure            definition
================  ===============================================================================
converts          every one of the 40 output edges crosses 10% and 90% of VDD within half a period
                  of its input edge, and Y never settles at a wrong level
vddl_min_v        lowest VDDL on a 10 mV grid from 0.10 to 1.20 V at which the cell converts, found
                  by bisection within one ngspice run
delay             50% of VDDL on A to 50% of VDD on Y, mean over the last 10 periods
energy            energy from VDD and VDDL over the last 10 periods, less static power times time,
                  divided by 20 transitions, with the 10 fF load included
static power      VDD and VDDL together at a DC operating point with EN high, mean of A low and high
sleep power       the same with EN low, where EN is swept down from VDD with A held, so that the
                  latch keeps the state that it had when EN fell
EN power          power into EN from its driver with EN high, mean of A low and A high
================  ===============================================================================

The power of the sources that drive A and EN is not counted in static and sleep power, since the driving gates draw it. The EN driver carries the gate leakage of the footers Mn5 to Mn8 and of Mp9, so it is given as a figure of its own.

Lowest converting VDDL
----------------------

On the schematic (``make -j8 sweep`` at commit 8655f0f, tables below), ls_mdcvs_en_x1 converts down to 0.18 V at tt 25 C and down to 0.10 V at ss 125 C. The ss figure is the lower end of the search grid, so the cell may convert lower still there. The worse corner is tt, as design review R7 expected. It meets the specification's binding limit of 0.30 V with 120 mV to spare and misses the 0.15 V stretch target by 30 mV. ls_dcvs_x1 converts down to 0.65 V at tt and 0.59 V at ss.

The figures at VDDL = 0.30 V from the same run, against the specification's rows for ls_mdcvs_en_x1:

==============  ==============  ==============  ===========  ===========
figure          tt 25 C         ss 125 C        binding      stretch
==============  ==============  ==============  ===========  ===========
converts        yes             yes             yes          
rise delay      8.45 ns         11.5 ns                      200 ns
fall delay      126 ns          225 ns                       200 ns
energy          56.3 fJ         29.6 fJ                      30 fJ
static power    4412 pW         46862 pW        100000 pW    100 pW
sleep power     85.0 pW         587 pW          5000 pW      10 pW
EN power        206 pW          35.4 pW
==============  ==============  ==============  ===========  ===========

Every binding row holds on the schematic. Of the stretch rows, only the rise delay is met at both corners. The fall delay and energy are met at one corner each, and static and sleep power at neither. The static power comes from the off leakage of the wide low-Vt pull-downs Mn1 and Mn2, which the sizing held to half the binding bound (``doc/shifter.rst``). The specification has no row for the power into EN. It is the gate leakage of the footers and Mp9, and at tt 25 C it alone is twice the static stretch target.

After extraction
----------------

signoff runs the same decks on the netlists that it extracts from the layouts (``signoff run signoff/peerrail.toml``, spec check). The schematic figures above are of the first sizing's point. The table sets ls_mdcvs_en_x1 as redrawn at the second sizing's point beside the earlier cell (at commit 4cdaf76), both after extraction. The redrawn cell carries 26.9 fF of wiring capacitance, the earlier one 27.0 fF, and ls_dcvs_x1 5.1 fF. Every binding row holds after extraction.

======================  ==============  ==============  ==============  ==============
figure at 0.30 V        earlier tt      redrawn tt      earlier ss      redrawn ss
======================  ==============  ==============  ==============  ==============
lowest VDDL (any)       0.21 V          0.19 V          0.11 V          0.10 V
rise delay              10.4 ns         10.8 ns         14.2 ns         15.1 ns
fall delay              152 ns          175 ns          262 ns          274 ns
energy                  64.9 fJ         111 fJ          41.7 fJ         47.0 fJ
static power            1903 pW         2307 pW         21293 pW        25778 pW
sleep power             81.1 pW         94.1 pW         563 pW          653 pW
======================  ==============  ==============  ==============  ==============

The redrawn cell converts 20 mV lower at tt 25 C, 0.19 V, which meets the specification's 0.30 V and misses the 0.15 V stretch target by 40 mV. The second sizing bought the cold corners with energy and fall at 0.30 V, and the longer pull-downs and wider trims leak 20% more. ls_dcvs_x1 converts down to 0.66 V at tt and 0.59 V at ss after extraction.

The earlier cell's extracted static power was less than half of the schematic figure. The schematic gives Mn1 and Mn2 as one finger of 8 um each, for which the kit's model estimates the drain and source junctions itself, while the extracted netlist carries the drawn junctions of ten 0.80 um fingers. We checked this with a second run of the static bench on the schematic netlist with ng = 10 on Mn1 and Mn2 (``tclsh benches/run.tcl benches/convert_mdcvs_x1.sp CORNER NETLIST FOLDER vddl=0.3``): it gives 1884 pW at tt and 21310 pW at ss, within 1% of the extracted figures. We have not repeated that check on the redrawn cell's nine fingers.

Cold corners
------------

The two CI corners are the ones the first sizing scored. Subthreshold conversion is hardest in the cold, where the pull-downs driven from VDDL lose current and the pull-ups above threshold do not ("Low-power subthreshold to above threshold level shifters in 90 nm and 65 nm process", Section 5). ``make study-cold`` runs the vmin deck and the convert deck at VDDL = 1.2 V and 0.30 V on the extracted ls_mdcvs_en_x1 at the five study corners of ``study/corners.toml``, one ngspice job each, with the ``[spice]`` options of ``signoff/peerrail.toml`` ahead of the deck as signoff gives them. These are study corners, not signoff corners. The table is the report of that run on the cell as redrawn at the second sizing's point (``doc/shifter.rst``), on the layout of 579811c:

.. include:: cold_extracted.rst

Three runs side by side. The earlier cell is the one drawn at the first sizing's point (``make study-cold`` at 75cffbf). The chosen point is the second sizing's on the schematic, with the earlier cell's layout capacitance (``make study-cold-chosen`` at 393fdd6). The redrawn cell is the table above (``make study-cold`` on the layout of 579811c).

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

At tt 25 C and ss 125 C the study repeats signoff's own spec run on the redrawn layout to every digit that signoff prints (0.19 and 0.10 V, 110.75 fJ at tt, 2307.1 and 25777.53 pW, 273.8633 ns for the fall at 0.30 V at ss), which checks the study's decks and options against signoff's.

The redrawn cell lands on the estimate of the chosen point. Its lowest converting VDDL is the same at every study corner, and its fall at 1.2 V is within 2% of the estimate's. The estimate carried the earlier cell's layout capacitance unscaled, so this agreement also says that the redraw did not add wiring on nA to nD where it counts.

Every study corner now converts at the specification's 0.30 V or below in the vmin deck, and ``signoff/pending`` holds no row for a study corner above it. At ss 1.08 V -40 C there is no room left. The vmin deck finds 0.30 V there, while the convert deck at 0.30 V fails its first edge and converts every later one, as the chosen point did on the schematic. That stands as a finding in ``signoff/pending``, and the table gives no energy there. The fall with VDDL at 1.2 V takes 766 ns at that corner, where the weak Mp1 and Mp2 run from 1.08 V in the cold.

Area
----

The areas below are read from the LEF files by ``doc/area.tcl`` (``make build/doc/results_area.rst``; signoff checks that the committed table equals a rebuilt one). The kit's buffers show the size of an ordinary 1.2 V cell, and sky130's level shifter with an isolated well and tap is the nearest open-kit counterpart. The paper's MDCVS65 is 6.4 um by 6.4 um ("Low-power subthreshold to above threshold level shifters in 90 nm and 65 nm process", Section 4.2).

.. include:: results_area.rst

ls_mdcvs_en_x1 is three times the paper's 65 nm cell and 16 times sg13g2_buf_1. As redrawn at the second sizing's point it is 119.75 um2, against 123.38 um2 for the earlier cell. Most of its width goes to the 16 um of pull-down width at L = 0.8 um that the lowest VDDL asks for, to Mp1's 6 um gate, and to the 1.8 um PWell gaps on either side of the VDDL island. The island costs 5.54 um of width in ls_mdcvs_en_x1 and 4.72 um in ls_dcvs_x1. ``doc/shifter.rst`` (Layout) lists the rules that set the width.

Sweep
-----

The tables below are generated by ``make -j8 sweep`` (``benches/sweep.tcl``), which names the commit it ran at. The specification's binding limit is a lowest converting VDDL of at most 0.30 V for ls_mdcvs_en_x1 at both corners, with 0.15 V as a stretch target. ls_dcvs_x1 has no binding limit of its own and is reported as the reference.

.. include:: results_sweep.rst
