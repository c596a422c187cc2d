Shifters
========

ls_mdcvs_en_x1 is the modified DCVS level shifter with enable of "Low-power subthreshold to above threshold level shifters in 90 nm and 65 nm process" (Section 3.1), drawn with the thin-oxide devices sg13_lv_nmos and sg13_lv_pmos only. It takes A from the VDDL domain, anywhere from a subthreshold level up to 1.2 V, and gives Y in the 1.2 V VDD domain. ls_dcvs_x1 is the conventional DCVS shifter of the same paper (Section 2), kept as the reference that the new cell is judged against.

==========  =========  ======  ==================================================
pin         direction  domain  function
==========  =========  ======  ==================================================
A           input      VDDL    data
EN          input      VDD     enable, active high (ls_mdcvs_en_x1 only)
Y           output     VDD     Y = A | !EN (ls_mdcvs_en_x1), Y = A (ls_dcvs_x1)
VDD         supply             1.2 V core supply
VDDL        supply             low supply, feeds the input inverter only
VSS         supply             ground
==========  =========  ======  ==================================================

Operation
---------

The input inverter Mp3 and Mn3 runs on VDDL and gives A_N. A drives the pull-down Mn1 and A_N drives Mn2. Each pull-down sinks its side of a latch through a diode-connected PMOS (Mp5 from nC to nA, Mp6 from nD to nB), and the cross-coupled Mp1 and Mp2 pull nC and nD up. When A rises, Mn1 drags nA and, through Mp5, nC down until Mp2 turns on. nD then rises, Mp1 turns off and the latch flips. The output stage takes its two gates from the A side: Mp4 from nC and Mn4 from nA. Since nC never falls below the diode drop and nA never rises above VDD less the diode drop, neither output device turns fully on, which limits the crowbar current of the output stage (paper, Section 3.1).

The diodes also weaken the pull-up that the pull-downs must overcome. In the steady state the off side of the latch carries only leakage through its diode, so the gate of the conducting cross-coupled PMOS sits a diode drop above ground and never reaches 0 V.

With EN low the footers Mn5, Mn6, Mn7 and Mn8 are off, so no current path through the latch or the input inverter is left, and Mp9 holds Y at VDD. The latch keeps the state that it had when EN fell, though at ss 125 C its nodes leak to within a few millivolts of each other (``doc/characterisation.rst``, Shifter arcs). If A changes during sleep, Y follows the stale latch for a while after EN rises (design review S1). That wake-up time is not measured yet and is listed in ``signoff/pending``.

Wiring of Mp7 and Mp8
---------------------

The paper's Fig. 4 is missing from our copy, and its text (Section 3.1) fits two readings of the off-biased PMOS Mp7 and Mp8: as headers in series above Mp1 and Mp2, or as trims in parallel with them. We simulate both with ``make bench-wiring`` (``benches/wiring.tcl``), which takes the schematic netlist as drawn for the parallel wiring and rewires a copy of it for the series one, so both carry the same sizes. The table is that run on the schematic at the third sizing's point. Each header in the series copy feeds the source of its own pull-up from a node of its own.

.. include:: wiring.rst

As series headers, Mp7 and Mp8 starve the pull-up, since only their off current reaches Mp1 and Mp2. With the first sizing's sizes (at commit 0115fce) Y sat at VDD from the first sample on in every series run, and at the second and third sizings' points the series runs again never convert, at 1.2 V or at 0.30 V, at either corner. This confirms design review R1. We build the parallel wiring, with source at VDD, drain on nC or nD and gate at VDD, and limit the pull-up by the length of Mp1 and Mp2 instead. The series wiring stays in the bench as a listed miss in ``signoff/pending``, which does not fail CI.

In the parallel wiring the trims hardly move the lowest converting VDDL. In the sizing search below, halving or doubling their width left it at 0.17 V in the first round. In the last round, halving it raised the lowest VDDL to 0.18 V and doubling it raised the energy-delay product by 5%.

Sizing
------

The cell is drawn at the point that a third search chose from held starts over five study corners, described with the drawn sizes in its own section below. A first search, which scored tt 25 C and ss 125 C only, fixed the device roles, and a second one scored the cold corners with a toggling input. This section keeps the record of the first.

Device roles come from ``doc/device_roles.rst``. The low-Vt role is the 0.35 um NMOS and the 0.13 um PMOS, the high-Vt role the 0.13 um NMOS and the 0.5 um PMOS, and W sets strength. The sizes were then found by ``study/sizing/search.tcl``, a coordinate descent over 14 variables. Each variable moves one group of devices that stay equal (Mn1 and Mn2 together, for example) through a list of widths or lengths. Each round evaluates every one-step neighbour of the best point and moves to the best of them, and the search stops when no neighbour is better.

A candidate is scored as follows:

- It must convert somewhere on the grid at both CI corners, convert at 0.40 V, and keep its static power at 0.30 V within 50 nW at both corners. That is half the specification's bound of 100 nW, to leave room for the layout.
- The worse corner's lowest converting VDDL ranks first (design review R7).
- At equal lowest VDDL, the worse corner's energy-delay product at 0.40 V breaks the tie, taken as the slower of the two edges times the energy per transition.

The search runs the specification's own decks, ``benches/vmin_mdcvs_x1.sp`` and ``benches/convert_mdcvs_x1.sp``, through ``benches/run.tcl``, but with 4 input periods instead of 20 and a 2 ns time step instead of 1 ns to run faster. The chosen sizes were measured again with the decks as they stand (see ``doc/results.rst``).

We ran it from two start points:

================  =====================  =====================
start             lowest VDDL (screen)   rounds
================  =====================  =====================
role mapping      0.35 V to 0.24 V       10, then stopped
wide pull-downs   0.17 V throughout      8
================  =====================  =====================

The commands that repeat them, with ``study/sizing/search.tcl`` as it stood at commit dea23bb, are::

    tclsh study/sizing/search.tcl search tests/cases/sizing_cell.spice build/study/sizing/draft 4 10
    tclsh study/sizing/search.tcl search tests/cases/sizing_cell.spice build/study/sizing/explored 4 12 \
        pull_down_width=8 pull_down_length=0.5 cross_length=8 diode_width=0.15 input_pmos_width=8 input_nmos_length=0.13

The first start is the draft schematic with the role lengths, which is also the test netlist ``tests/cases/sizing_cell.spice``. Its search lengthened Mp1 and Mp2, lengthened the pull-downs and widened Mp3, one step a round. It reached 0.24 V at round 7 and did not improve on it in rounds 8 to 10, where only the tie-break moved. That run had a limit of 24 rounds and was stopped during round 11. The command above, with a limit of 10, repeats its rounds 0 to 10. One step at a time cannot find a point where the pull-downs, the input PMOS and the pull-up must all move together. The second start moves those together, to a point found by a shorter hand search with a similar 4-period screen: Mn1 and Mn2 at 8/0.5 um, Mp1 and Mp2 at 0.15/8 um, Mp3 at 8 um and Mn3 at L = 0.13 um. The search from there held 0.17 V and lowered the energy-delay product from 10600 to 6490 in 7 rounds, and round 8 found no better neighbour. The runs took 6 and 7 ngspice jobs at a time, one thread each. The second one took 17 minutes on this machine.

The first search chose the sizes below, with the reason for each. The reasons quote round 8 of its second start, in which every other one-step neighbour was simulated.

=========  ===========================  =========  ========  ========  ===============================================================
device     function                     paper      W (um)    L (um)    reason
=========  ===========================  =========  ========  ========  ===============================================================
Mn1, Mn2   pull-downs                   low Vt     8         0.5       widest and longest that keep static power at 0.30 V within
                                                                       50 nW at ss 125 C (10 um gives 64 nW, L = 0.8 um 53 nW). 6 um or
                                                                       L = 0.35 um raises the lowest VDDL to 0.19 V.
Mp1, Mp2   cross-coupled pull-ups       high Vt    0.15      6         the weakest pull-up that still flips in a half period. W =
                                                                       0.3 um gives 0.20 V. L = 4 um gives 0.19 V with 40% less
                                                                       energy-delay product. L = 8 um keeps 0.17 V with 50% more.
Mp5, Mp6   diodes                       low Vt     0.15      0.13      a larger drop weakens the pull-up most. W = 0.3 um or L =
                                                                       0.25 um gives 0.18 V.
Mp7, Mp8   off-biased trims (parallel)  low Vt     2         0.13      1 um gives 0.18 V, 4 um a 5% larger energy-delay product.
Mp3        input inverter, VDDL side    low Vt     6         0.13      the rising A_N edge must charge the 4 um2 gate of Mn2 with a
                                                                       subthreshold PMOS. 4 um gives 0.19 V, 8 um the same with more
                                                                       area.
Mn3        input inverter, VSS side     low Vt     0.5       0.25      balances the weak Mp3. L = 0.35 um or W = 1 um gives 0.20 V.
Mn7        footer under Mn3             high Vt    1         0.13      0.5 um gives the same figures within 0.01%.
Mn5, Mn6   footers under Mn1 and Mn2    high Vt    2         0.13      the footer's drop lowers the gate drive of Mn1 and Mn2 (paper,
                                                                       Section 4.1). 1 um gives 0.18 V.
Mp4        output pull-up               high Vt    0.3       0.5       0.5 um gives an 8% larger energy-delay product.
Mn4, Mn8   output pull-down and footer  high Vt    0.5       0.13      0.3 um gives a 1% larger energy-delay product, 1 um 0.18 V.
Mp9        output pull-up in sleep      high Vt    0.3       0.5       holds Y at VDD in sleep only, so it was not searched.
=========  ===========================  =========  ========  ========  ===============================================================

Note that Mn1, Mn2 and Mn3 ended at other lengths than the 0.35 um of the low-Vt role. Near 0.4 um the NMOS current per gate area at 0.30 V is flat (``doc/device_roles.rst``), so the search traded along that plateau for static power and balance.

The chosen point sits at an edge. Of the 22 neighbours in round 8, 12 raise the lowest VDDL by 10 to 30 mV. Layout parasitics on nA to nD will slow the latch, so the lowest VDDL of the extracted cell is expected to be higher than the schematic's. The margin to the specification's 0.30 V is what we keep for that.

Second sizing with the cold corners
-----------------------------------

On the extracted cell the first sizing misses the specification's 0.30 V at two cold corners, 0.31 V at sf 1.2 V -40 C and 0.42 V at ss 1.08 V -40 C (``make study-cold``, ``doc/results.rst``). Its fall with VDDL at 1.2 V is also slow, 102 ns at tt 25 C, and that fall sets every 1.2 V arc in Liberty. The second search scores the cold corners and takes the fall as its first tie-break, so that the trade between the two is out in the open. The cell is now drawn at the point that it picked.

Study corners
~~~~~~~~~~~~~

``study/corners.toml`` holds the five study corners, which both this search and ``make study-cold`` read. They are not signoff corners.

================  =======  ========  ===========  ============================================================
corner            process  VDD (V)   temp (C)     why it is there
================  =======  ========  ===========  ============================================================
typ_1p20V_25C     tt       1.2       25           the CI corner that sets the recorded lowest VDDL
slow_1p08V_125C   ss       1.08      125          the CI corner with the most leakage
typ_1p20V_n40C    tt       1.2       -40          the cold end of the paper's sweep (Section 5)
sf_1p20V_n40C     sf       1.2       -40          the weakest pull-downs against the strongest pull-ups
slow_1p08V_n40C   ss       1.08      -40          the worst corner of the extracted cell
================  =======  ========  ===========  ============================================================

Score
~~~~~

The rule below was committed with the search at 75cffbf, before it ran.

- A candidate is feasible when it converts somewhere on the grid at all five corners, converts with VDDL at 1.2 V at tt 25 C, and keeps its static power at 0.30 V within 50 nW at tt 25 C and ss 125 C, the hot corners where the pull-downs leak most.
- The worst corner's lowest converting VDDL ranks first. Two values on the same 10 mV step are equal.
- Next comes the fall delay with VDDL at 1.2 V at tt 25 C. Two falls within 1% count as equal, so that the energy decides between points of nearly the same fall.
- Last comes the energy per transition at 0.30 V at tt 25 C.

Each candidate runs ``benches/vmin_mdcvs_x1.sp`` at the five corners and ``benches/convert_mdcvs_x1.sp`` three times, at 1.2 V at tt 25 C and at 0.30 V at both hot corners. The screen takes 4 periods instead of 20 and a 2 ns step instead of 1 ns.

The search space is that of the first search with three changes. Mp1 and Mp2 may take L = 1.5 and 3 um as well, so that the trade with the fall has finer steps. The length of Mp3 (0.13 to 0.35 um) and of the trims Mp7 and Mp8 (0.13 to 0.5 um) are new variables, so that the search can also trade the input stage's threshold and the trims' leakage. Mn7 is left out, because in the first search its width moved no figure by more than 0.01%.

The candidate sees the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each candidate netlist is the schematic at the candidate's sizes with two additions from the layout.

- The 43 capacitors of the extracted cell that have an end on nA, nB, nC, nD or A_N. ``tclsh study/sizing/search.tcl capacitance build/extracted/ls_mdcvs_en_x1.spice study/sizing/layout_capacitance.spice`` copied them from the netlist that ``signoff extract`` writes from the layout, which has not changed since fdce723. They stay between the same two nets, so that couplings such as nC to nD (0.81 fF) and EN to nA (2.06 fF) keep their Miller effect. Summed over all their ends they are 4.82 fF on nA, 2.88 fF on nB, 4.80 fF on nC, 3.35 fF on nD and 3.05 fF on A_N. They do not scale with the candidate's sizes.
- Mn1 and Mn2 take the drawn finger count, W / 0.80 um rounded. With one finger the kit's model takes junctions of more than twice the drawn area, which doubles the static power at ss 125 C (``doc/results.rst``), and that would have kept the search away from wider pull-downs for no reason.

Calibration
~~~~~~~~~~~

Before the search chose anything, its own screen ran the first sizing's point through the candidate netlist, as its first point, and ``make study-cold`` ran the earlier extracted cell with the full benches. The largest gap over the corners is the margin that the rule keeps below 0.30 V. The screen on the candidate netlist gave the extracted cell's lowest VDDL at all five corners (0.21, 0.11, 0.29, 0.31 and 0.42 V), so the margin was 0 V. The static power at 0.30 V agrees as well, 21310 pW on the candidate against 21293 pW extracted at ss 125 C, and the fall at 1.2 V at tt 25 C is 103 ns against 102 ns.

Starts
~~~~~~

One candidate took 119 s on one core at five corners (``tclsh study/sizing/search.tcl evaluate`` on the first sizing's point, with other runs sharing the machine). A round of about 23 one-step neighbours on 7 jobs should then take about 7 minutes. We set 3 starts of at most 6 rounds each, which bounds the search at 21 rounds when each start's own point counts as one. The first start is the first sizing's point. Starts 2 and 3 move every variable of that point by -2 to +2 steps of its list, drawn by Tcl's rand with seeds 2 and 3. A point already met is not simulated again.

The search ran at 906589d as ``tclsh study/sizing/search.tcl search build/netlist/ls_mdcvs_en_x1.spice build/study/sizing/cold 4 6 3``, which ``make study-sizing`` repeats, on 7 jobs of one ngspice thread each.

Front
~~~~~

The search simulated 358 points. 7 of them never converted at ss 1.08 V -40 C, not even with VDDL at 1.2 V, and none failed the static screen. At every one of the other 351 points, ss 1.08 V -40 C was the worst corner. Start 1 walked from the earlier cell's 0.42 V down to 0.30 V in three rounds and then traded energy at 0.30 V for three more, and it stopped at its limit of 6 rounds. Start 2 began with strong pull-ups (Mp1 and Mp2 at 0.5/3 um) and a 41 ns fall at 0.48 V, and it held 0.36 V from its second round on while the fall went down to 39 ns. Start 3 reached 0.30 V in five rounds with a slower fall (135 ns). Rounds of 19 to 23 neighbours took 4 to 7 minutes each, and the whole search 101 minutes.

``make sizing-front`` read the search log and wrote the front, the plot and the netlist of the chosen point. Their tables now hold the third sizing, and the second sizing's are in git at 393fdd6. Along the front, each 10 mV of worst-corner VDDL buys a faster fall. From 0.30 V to 0.33 V the fall goes from 105 ns to 62 ns, and only at 0.39 V does it reach 27 ns. A fall near 25 ns at 0.30 V or below was not found from any of the three starts.

Chosen point
~~~~~~~~~~~~

The rule was fixed before the run. It takes the least fall at 1.2 V among the points whose worst-corner lowest VDDL is at most 0.30 V less the margin. If there is none, it takes the least worst-corner lowest VDDL. Ties go to the energy at 0.30 V. With a margin of 0 V, 50 visited points qualify. The fastest fall among them is 105.4 ns (s1r5c13), and the falls within 1% of it count as equal, so the energy decides. s1r6c12 falls in 106.0 ns with 111 fJ, against 192 fJ for s1r5c13, and is the chosen point. ``study/sizing/chosen.spice`` is its candidate netlist.

=========  ===========================  ==================  ===================  ==================================================
device     function                     first W/L (um)      chosen W/L (um)      effect of the move in the search log
=========  ===========================  ==================  ===================  ==================================================
Mn3        input inverter, VSS side     0.5/0.25            1/0.13               L: ss -40 C from 0.42 to 0.32 V (round 1), energy
                                                                                  65 to 155 fJ. W: energy 187 to 112 fJ (round 5)
Mp3        input inverter, VDDL side    6/0.13              4/0.13               energy 112 to 111 fJ (round 6)
Mn1, Mn2   pull-downs                   8/0.5               8/0.8                ss -40 C from 0.32 to 0.31 V (round 2)
Mp7, Mp8   off-biased trims             2/0.13              4/0.13               ss -40 C from 0.31 to 0.30 V (round 3)
Mn4, Mn8   output pull-down and footer  0.5/0.13            1/0.13               fall 107 to 106 ns (round 4)
=========  ===========================  ==================  ===================  ==================================================

Every other device keeps the first sizing's size, Mp1 and Mp2 at 0.15/6 um among them.

``make study-cold-chosen`` ran the chosen netlist, the schematic with the layout capacitance of the earlier cell, through the full benches at the five study corners, as ``make study-cold`` runs the extracted cell. The full benches agree with the screen to 10 mV, 0.19 V against 0.20 V at tt 25 C and the same figure at the other four corners, and every study corner converts at 0.30 V or below in the vmin deck. The price is energy. At 0.30 V and tt 25 C a transition takes 111 fJ against the earlier cell's 65 fJ. In the search log the energy rose with the shorter Mn3 of round 1 and fell back part of the way with its wider W in round 5. Static power at ss 125 C rises from 21.3 to 25.2 nW.

At ss 1.08 V -40 C the chosen point sat on the edge with the toggling bench of that time. The vmin deck found 0.30 V, while the convert deck at 0.30 V failed its first edge there. That deck ran its operating points and two EN sweeps before its transient without a reset. At this corner the sweeps cannot converge at their first point and ngspice ends them with its transient op, whose end state it keeps as the start of the next analysis, so the transient began from a state that was no operating point. On the redrawn cell at 0.30 V its first rise took 888 ns against 678 ns from a fresh run (design review V2). The vmin deck resets before each trial and so did not see it. Every deck now resets before each analysis. Both decks were also blind to held states, since only their first rise followed a long hold. From A held high the first fall of the chosen point misses its half period at 0.30 V at this corner, and on the redrawn cell no VDDL up to 1.2 V converts from both held starts there (design review V1, ``make study-cold`` in ``doc/results.rst``).

Sizes drawn at the second sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell was drawn at this point from 579811c until the third sizing, with Mn4 and Mn8 at the widest finger that the NMOS row holds. Each reason names the run that gave it.

=========  ===========================  =========  ========  ========  ===============================================================
device     function                     paper      W (um)    L (um)    reason
=========  ===========================  =========  ========  ========  ===============================================================
Mn1, Mn2   pull-downs                   low Vt     8         0.8       L = 0.8 um lowered ss 1.08 V -40 C from 0.32 to 0.31 V (second
                                                                       search, round 2). W is the first search's, the widest that
                                                                       kept static power at 0.30 V within 50 nW at ss 125 C.
Mp1, Mp2   cross-coupled pull-ups       high Vt    0.15      6         the first search's weakest pull-up that still flips in a half
                                                                       period. Stronger pull-ups (start 2 of the second search, 0.5/3
                                                                       um) fall in 39 ns but hold the worst corner at 0.36 V.
Mp5, Mp6   diodes                       low Vt     0.15      0.13      a larger drop weakens the pull-up most (first search).
Mp7, Mp8   off-biased trims (parallel)  low Vt     4         0.13      4 um lowered ss 1.08 V -40 C from 0.31 to 0.30 V (second
                                                                       search, round 3).
Mp3        input inverter, VDDL side    low Vt     4         0.13      4 um cut the energy at 0.30 V from 112 to 111 fJ (second
                                                                       search, round 6).
Mn3        input inverter, VSS side     low Vt     1         0.13      L = 0.13 um lowered ss 1.08 V -40 C from 0.42 to 0.32 V
                                                                       (round 1), and W = 1 um cut the energy from 187 to 112 fJ
                                                                       (round 5).
Mn7        footer under Mn3             high Vt    1         0.13      0.5 um gives the same figures within 0.01% (first search), so
                                                                       the second search left it out.
Mn5, Mn6   footers under Mn1 and Mn2    high Vt    2         0.13      the footer's drop lowers the gate drive of Mn1 and Mn2 (paper,
                                                                       Section 4.1). 1 um gave 0.18 V in the first search.
Mp4        output pull-up               high Vt    0.3       0.5       0.5 um gave an 8% larger energy-delay product (first search).
Mn4, Mn8   output pull-down and footer  high Vt    0.96      0.13      the search's 1 um cut the fall from 107 to 106 ns (round 4).
                                                                       0.96 um is the widest finger that the NMOS row holds.
Mp9        output pull-up in sleep      high Vt    0.3       0.5       holds Y at VDD in sleep only, so neither search moved it.
=========  ===========================  =========  ========  ========  ===============================================================

Third sizing from held starts
-----------------------------

The second sizing was scored on benches in which only the first rise follows a long hold. From A held high its point misses the first fall at ss 1.08 V -40 C even with VDDL at 1.2 V (design review V1), so its worst corner from held states is no VDDL at all. The third search sizes the cell again with both held starts in every score. Its chosen point is the one that the redraw takes.

Score
~~~~~

Each candidate runs ``benches/vmin_mdcvs_x1.sp`` twice at each of the five study corners, once from each held start alone. The deck's ``only_start`` parameter leaves the other start out, and only the deck's search mode accepts it. A corner's lowest converting VDDL is the higher of the two starts' figures, and a corner where either start never converts on the grid has none. ``benches/convert_mdcvs_x1.sp`` runs at 1.2 V at tt 25 C and at 0.30 V at both hot corners, as in the second search, with both starts. The screen takes 4 periods and a 2 ns step.

- A candidate is feasible when it converts from both starts with VDDL at 1.2 V at tt 25 C and keeps its static power at 0.30 V within 50 nW at tt 25 C and ss 125 C, half of the specification's row.
- Fewer corners without a lowest VDDL rank first. This lets the descent leave the second sizing's point, and only points that convert at every corner go on the front or can be chosen.
- Next comes the worst corner's lowest converting VDDL. Two values on the same 10 mV step are equal.
- Next comes the first fall after A held high, with VDDL at 1.2 V at tt 25 C. Two falls within 1% count as equal.
- Last comes the energy per transition at 0.30 V at tt 25 C.

Rule
~~~~

The rule was committed with the search, before it ran.

- Take the least first fall at 1.2 V among the points whose worst-corner lowest VDDL is at most 0.30 V less the margin.
- If there is none, take the least worst-corner lowest VDDL, and among the points within 10 mV of it the least first fall.
- Falls within 1% count as equal, and the energy at 0.30 V decides between them.

The margin is the largest gap over the corners between the screen on the second sizing's point and the extracted cell in ``make study-cold``, which both run from held starts. A corner where neither gives a figure adds no gap.

Search space and starts
~~~~~~~~~~~~~~~~~~~~~~~

The space is the second search's with Mn3 at L = 0.8 um as well, so that the input inverter can switch in the cold. Mp1 and Mp2 keep their widths of 0.15, 0.3 and 0.5 um. All devices stay sg13_lv_nmos and sg13_lv_pmos, in the paper's modified DCVS with enable.

There are four starts, each of at most four rounds. The three named ones come first and are evaluated together:

==============  ==================================================================================================
start           point
==============  ==================================================================================================
second          the second sizing's point, drawn today with Mn4 and Mn8 at 0.96 um instead of 1 um
first           the first sizing's point (Mn1, Mn2 8/0.5, Mp7, Mp8 2/0.13, Mp3 6/0.13, Mn3 0.5/0.25, Mn4, Mn8 0.5)
strong_pull_up  start 2 of the second search, with Mp1 and Mp2 at 0.5/3 um
seeded_1        every variable of the second sizing's point moved by -2 to +2 steps, drawn with seed 2
==============  ==================================================================================================

One candidate took 83 s to 99 s on one core for the three named starts, run at the same time with the rest of the machine idle (``tclsh study/sizing/search.tcl evaluate`` on the netlists that ``tclsh study/sizing/search.tcl candidate`` writes). A round of up to 25 one-step neighbours on 7 jobs should then take about 8 minutes with the slow end of each round. Four starts of four rounds bound the search at 16 rounds, about 130 minutes, within the 150 minutes that we allow, and the resumed start below may use the rest. The screen figures of that timing run:

==============  ===============================================  ======================  =======================  ==========================
start           lowest VDDL from A held low / high (V)           worst corner            first fall at 1.2 V      energy at 0.30 V
                tt 25 C, ss 125 C, tt -40 C, sf -40 C, ss -40 C                          tt 25 C (ns)             tt 25 C (fJ)
==============  ===============================================  ======================  =======================  ==========================
second          0.20/0.22, 0.10/0.14, 0.27/0.30, 0.29/0.30,      none at ss -40 C        114                      111
                0.30/none
first           0.21/0.21, 0.11/0.14, 0.29/0.30, 0.31/0.31,      none at ss -40 C        113                      65.0
                0.42/none
strong_pull_up  0.28/0.28, 0.21/0.21, 0.34/0.34, 0.37/0.37,      0.61 V at ss -40 C      48.5                     172
                0.48/0.61
==============  ===============================================  ======================  =======================  ==========================

After the four starts, ``make study-sizing-resume`` adds a fifth. It descends from the best point of the log for at most 10 rounds, counts every logged point as met and writes its rows to the same log. We added it while the search ran, after starts 1 and 2 had spent their four rounds at points that never convert at ss 1.08 V -40 C from A held high, and while start 3 was still lowering its worst corner by 10 mV a round. It was committed before it ran, and the rule above takes its points like any other.

Calibration
~~~~~~~~~~~

The search's first start is the second sizing's point through the candidate netlist. ``make study-cold`` ran the cell as drawn at that point, after extraction, with the full benches and both held starts. ``make sizing-front`` writes the comparison:

.. include:: sizing_front_calibration.rst

The screen gives the extracted cell's lowest VDDL within 10 mV at the four corners where both convert, so the margin is 0 V. At ss 1.08 V -40 C neither converts from A held high.

Front
~~~~~

The four starts took 84 minutes and the resumed start 59 minutes, 143 minutes in all on 7 jobs of one ngspice thread each. They simulated 509 points.

- 158 points never converted at ss 1.08 V -40 C, 151 of them only from A held high. Starts 1 and 2 spent all their rounds among such points. The nearest of them at the other four corners reach 0.29 V, but their first fall after A held high misses the half period at that corner at every VDDL.
- At each of the other 351 points ss 1.08 V -40 C is the worst corner, and at 226 of them the start from A held high sets its figure.
- Start 3 (strong_pull_up) went from 0.61 V to 0.36 V in its four rounds, and the seeded start from 0.64 V to 0.36 V. The resumed start began at start 3's best point, reached 0.35 V in its fourth round and then traded the fall and the energy until its limit of 10 rounds. It still found a better neighbour in its last round, so the search ended on its count and not at a local optimum.

``make sizing-front`` (``study/sizing/front.tcl``) reads the log and writes the front, the plot, the shorted copies and the netlist of the chosen point. The table holds every point that converts at every corner and that no other such point beats in both the worst-corner VDDL and the first fall at 1.2 V. Static power is the larger of the two hot corners. The transitions of Y are 20% to 80% of VDD into 10 fF at tt 25 C, measured by the front's own deck and checked in ``tests/front.test`` against R C ln 4 on a stand-in with a resistive output.

.. include:: sizing_front.rst

.. image:: sizing_front.svg

No visited point converts from both held starts at 0.30 V at ss 1.08 V -40 C. The least worst-corner VDDL found is 0.35 V, which misses the specification's 0.30 V by 50 mV at that corner, and that point also sits at 0.32 V at sf 1.2 V -40 C. Along the front, 10 mV of worst-corner VDDL buys a first fall of 27 ns instead of 39 ns, and 20 mV one of 21 ns.

Chosen point
~~~~~~~~~~~~

No point is at or below 0.30 V less the margin, so the rule's second branch applies. The least worst-corner VDDL is 0.35 V, and on the front s5r9c17 holds it with a first fall of 39.3 ns. Among the points within 10 mV of it, s5r9c5 falls first in 26.8 ns and s5r10c5 in 26.9 ns. These are within 1% of each other, so the energy at 0.30 V decides, 66.8 fJ against 69.8 fJ, and s5r10c5 is the chosen point. ``study/sizing/chosen.spice`` is its candidate netlist.

=========  ===========================  ===================  ===================
device     function                     second W/L (um)      chosen W/L (um)
=========  ===========================  ===================  ===================
Mn1, Mn2   pull-downs                   8/0.8                6/0.8
Mp1, Mp2   cross-coupled pull-ups       0.15/6               0.15/2
Mp5, Mp6   diodes                       0.15/0.13            1/0.13
Mp7, Mp8   off-biased trims             4/0.13               0.5/0.13
Mp3        input inverter, VDDL side    4/0.13               8/0.18
Mn3        input inverter, VSS side     1/0.13               0.5/0.8
Mn5, Mn6   footers under Mn1 and Mn2    2/0.13               1/0.13
=========  ===========================  ===================  ===================

Mn7, Mn4, Mn8, Mp4 and Mp9 keep the second sizing's sizes, and Mn3 takes the 0.8 um length that this search added. Along the front the length of Mp1 and Mp2 sets the first fall, 39 ns at 3 um and 27 ns at 2 um.

``make study-cold-chosen`` runs the chosen netlist through the full benches (20 periods, 1 ns step, both held starts in every run) at the five study corners:

.. include:: cold_chosen.rst

The full benches give the screen's lowest VDDL at all five corners. At tt 25 C the first fall at 1.2 V is 27.0 ns and the energy at 0.30 V 66.8 fJ, against 111 ns and 111 fJ for the cell drawn at the second sizing's point after extraction (``make study-cold`` at 4aba788). The price is the lowest VDDL at the CI corners, 0.25 V at tt 25 C and 0.18 V at ss 125 C against 0.22 V and 0.14 V for that cell, and three study corners above 0.30 V instead of one.

Shorted diodes
~~~~~~~~~~~~~~

For the chosen point and its neighbours on the front, ``make sizing-front`` runs a copy with Mp5 and Mp6 shorted, source to drain by zero-volt sources, from each held start alone at both CI corners (design review W1):

.. include:: sizing_diodes.rst

The shorted copies convert within 10 mV of the cells, so the diodes barely set the lowest converting VDDL at this point either. On the redrawn cell the recorded lowest VDDL is 0.24 V, and signoff's fault short_diode does not convert there at tt 25 C, which catches it by one 10 mV step. At ss 125 C the shorted cell still converts at 0.24 V. This is a figure and not a constraint, and the sizing did not change to catch the fault.

Drawn sizes
~~~~~~~~~~~

The schematic and the layout carry the chosen point. Mn1 and Mn2 are drawn as seven fingers, where the candidate netlist of the search counted eight (W / 0.80 um rounded), and Mn4 and Mn8 at 0.96 um, the widest finger that the NMOS row holds (see Layout below). The reasons quote round 10 of the resumed start, whose centre s5r9c14 differs from the chosen point only in the length of Mp1 and Mp2 (3 um), at 0.35 V, 39.6 ns and 63.4 fJ.

=========  ===========================  =========  ========  ========  ===============================================================
device     function                     paper      W (um)    L (um)    reason (round 10 of the resumed start)
=========  ===========================  =========  ========  ========  ===============================================================
Mn1, Mn2   pull-downs                   low Vt     6         0.8       4 and 8 um and L = 0.5 um each raise the worst corner to 0.36 V
Mp1, Mp2   cross-coupled pull-ups       high Vt    0.15      2         L = 2 um cuts the first fall from 39.6 to 26.9 ns at 0.36 V,
                                                                       which the rule takes. W = 0.3 um falls in 31.2 ns with 99.0 fJ
Mp5, Mp6   diodes                       low Vt     1         0.13      0.6 um raises the worst corner to 0.36 V and the fall to 43.5 ns
Mp7, Mp8   off-biased trims (parallel)  low Vt     0.5       0.13      1 um raises the worst corner to 0.36 V
Mp3        input inverter, VDDL side    low Vt     8         0.18      6 um gives 0.36 V and L = 0.13 um 0.38 V
Mn3        input inverter, VSS side     low Vt     0.5       0.8       1 um gives 0.36 V. L = 0.5 um and W = 0.3 um tie on the fall and
                                                                       use more energy (63.6 and 64.6 fJ)
Mn7        footer under Mn3             high Vt    1         0.13      not searched
Mn5, Mn6   footers under Mn1 and Mn2    high Vt    1         0.13      0.5 um gives 0.36 V. 2 um ties at 63.3 fJ, and the round moved
                                                                       along Mp3's length instead (63.2 fJ)
Mp4        output pull-up               high Vt    0.3       0.5       0.5 um slows the first fall to 41.5 ns
Mn4, Mn8   output pull-down and footer  high Vt    0.96      0.13      0.5 um gives 0.36 V. 0.96 um is the widest finger that the NMOS
                                                                       row holds
Mp9        output pull-up in sleep      high Vt    0.3       0.5       holds Y at VDD in sleep only, so no search moved it
=========  ===========================  =========  ========  ========  ===============================================================

After extraction
~~~~~~~~~~~~~~~~

``make study-cold`` on the redrawn cell gives 0.24 V at tt 25 C, 0.17 V at ss 125 C, 0.31 V at tt -40 C, 0.33 V at sf -40 C and 0.35 V at ss -40 C from both held starts, within 10 mV of the candidate netlist at every corner. The first fall after A was held high takes 22.8 ns at 1.2 V and tt 25 C. ``doc/results.rst`` has the whole table beside the estimate and the earlier cells. The recorded lowest VDDL is now 0.24 V, and the three cold corners above 0.30 V have their rows in ``signoff/pending``.

Weaknesses of the third sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The worst corner is 0.36 V at ss 1.08 V -40 C, 0.33 V at sf 1.2 V -40 C and 0.31 V at tt 1.2 V -40 C, so at the three cold corners the chosen point misses the specification's 0.30 V from held states. These are study corners and not signoff corners.
- Where it does not convert at 0.30 V, at ss 1.08 V -40 C, the static power at 0.30 V is 295 nW, fifteen times its 20.0 nW at ss 125 C. The screen reads static power at the hot corners only.
- The search ended on its round count while the resumed start was still improving, and the ranking gives no credit to a point that moves the held-high start at ss 1.08 V -40 C towards conversion, which is why starts 1 and 2 did not leave the second sizing's region.
- The candidate carries the layout capacitance of the drawn cell, which has wider Mn1, Mn2, Mp7 and Mp8 than the chosen point. The redraw must confirm the figures after extraction.

The reference ls_dcvs_x1
------------------------

The conventional shifter is drawn at minimum sensible sizes for a 1.2 V to 1.2 V shift and is not tuned for low VDDL. The pull-downs are stronger than the cross-coupled pull-ups, and the output inverter matches sg13g2_inv_1.

=========  ===========================  ==========  ========
device     function                     W (um)      L (um)
=========  ===========================  ==========  ========
Mp3, Mn3   input inverter on VDDL       0.5, 0.3    0.13
Mn1, Mn2   pull-downs                   0.74        0.13
Mp1, Mp2   cross-coupled pull-ups       0.3         0.13
Mp4, Mn4   output inverter              1.12, 0.74  0.13
=========  ===========================  ==========  ========

Layout
------

Both shifters are drawn by Magic Tcl scripts (``layout/ls_mdcvs_en_x1.tcl`` and ``layout/ls_dcvs_x1.tcl``) in the CoreSite2h template of ``doc/template.rst``. The devices are painted flat with the procedures of ``layout/devices.tcl``, and ``template::frame`` draws the rails, ties, wells and implant bands with a gap for the VDDL island.

==============  =====  ==========  ===========  =============
cell            sites  width (um)  area (um2)   island x (um)
==============  =====  ==========  ===========  =============
ls_mdcvs_en_x1  27     12.96       97.98        2.45 to 5.05
ls_dcvs_x1      15     7.20        54.43        2.45 to 3.57
==============  =====  ==========  ===========  =============

The input PMOS Mp3 is the only device on VDDL. It sits in an NWell island tied to VDDL by its own N+ tie, with 1.8 um of PWell (NW.b1) to the VDD NWell on both sides. The island spans the full NWell height, so the VDD tie under the middle rail stops short of it. The 1.8 um gaps are PWell, and NMOS devices stand in them. VDDL enters on the Metal2 pin at x = 0.48 um and reaches Mp3's source and the island tie through one Via1 and a Metal1 stub in the lower half.

In ls_mdcvs_en_x1 the nA side of the latch lies in the lower half and the nB side in the upper half, mirrored about the middle rail:

- Mn1 and Mn2 are five fingers of 0.86 um and two of 0.85 um each, so that the merged width is 6 um exactly. They run under and over the island along the outer NMOS rows, tied by a poly bar on the rail side. The source contacts sit low on the strip and the drain contacts in the middle, and each strip ends on a drain next to the output stage. The width steps down past the fifth gate, since Act.c asks 0.23 um of the wider diffusion beyond its gate.
- The footers Mn5, Mn6 and Mn7 stand in the left gap on one vertical EN gate, which also carries EN from the lower to the upper half. Mn3 stands in the right gap, turned so that its 0.8 um gate fits.
- Mp3 is three fingers that reach across the middle rail, two of 2.665 um and one of 2.67 um. Its sources are contacted in the lower half and its drains in the upper half. The island tie sits under Mp3's left source, so the island is no wider than the three fingers and their NWell enclosure (2.60 um).
- Mp1 and Mp2 are 2 um gates on 0.15 um strips right of the island, each sharing its drain with its 1 um diode. nC and nD cross the middle rail on two poly lines in the right gap.
- Mp7 and Mp8 are single fingers of 0.5 um above and below the long gates, their gates contacted to VDD past the source end.
- The output stage stands at the right end, Mn8 and Mn4 past the end of the pull-down row and Mp9 and Mp4 above them. EN reaches Mn8 on poly from a contact over the end of the pull-down, and Mn8's gate runs on up as Mp9's gate. nC reaches Mp4's gate on a Metal2 jumper at y = 2.22 to 2.42 um between x = 9.60 and 12.10 um, which the LEF gives as an obstruction. Y leaves on the x = 12.48 um track.

Against the cell drawn at the second sizing's point (33 sites, 119.75 um2) the redraw is six sites narrower, because Mn1, Mn2, Mp7, Mp8 and Mp1 shrank, although Mp3 grew by a finger. The cell is 2.4 times the paper's MDCVS65 (40.96 um2, ``doc/results_area.rst``), and these rules set its width:

- The NMOS rows hold at most 0.96 um of width. A gate must stay 0.33 um from the VSS tap (pSD.j with pSD.c1 in the kit's Magic rules) and N+ diffusion 0.31 um from the NWell (NW.d). Mn1 and Mn2 at 6/0.8 um therefore take seven fingers, and Mn4 and Mn8 are drawn at 0.96 um. The lower NMOS row holds the left gap, the seven fingers of Mn1 and then Mn8 and Mn4, and an eighth finger would push the output stage past 27 sites.
- The island, its two 1.8 um gaps and the 2.45 um to the cell edge take 6.85 um of each PMOS row before the first VDD PMOS. A fourth finger of Mp3 would widen the island by 0.56 um and the cell to 28 sites.

ls_dcvs_x1 keeps the island at 1.12 um by turning Mp3 so that its gate runs along x. Mn1 and Mn2 sit above the island, Mp1 and Mp2 share one strip in the right part of the VDD NWell, and the output inverter is at the right end. A, A_N and nA cross the middle rail on poly beside the island.

Every finger width is chosen so that the merged width equals the schematic's exactly, because the kit's KLayout LVS deck compares merged widths with no tolerance (``make check-klayout-lvs``). Signal pins are Metal1 bars on a Metal2 track. ``make check-pin-access`` counts their on-grid access points and writes ``reports/pin_access.rpt``:

==============  ===  ======================================================
cell            pin  on-grid Via1 points (um, R0 and MX alike)
==============  ===  ======================================================
ls_mdcvs_en_x1  A    (3.36, 2.10), (3.36, 2.52)
ls_mdcvs_en_x1  EN   (2.40, 1.68), (2.40, 2.10)
ls_mdcvs_en_x1  Y    (12.48, 0.84), (12.48, 1.26), (12.48, 1.68)
ls_dcvs_x1      A    (1.92, 1.26), (1.92, 1.68), (1.92, 2.10)
ls_dcvs_x1      Y    (6.72, 0.84) to (6.72, 2.94), six points
==============  ===  ======================================================

Known weaknesses
----------------

- The fall of Y is slow. It waits for the weak Mp1 to raise nC and, through Mp5, nA. On the extracted cell at VDDL = 1.2 V it takes 21.3 ns at tt 25 C, 43.3 ns at ss 125 C and 132 ns at ss 1.08 V -40 C, and the first fall after A was held high 22.8, 44.5 and 182 ns (``make study-cold``), against well under 1 ns for ls_dcvs_x1. The cell drawn at the second sizing's point took 105 ns at tt 25 C.
- From both held starts the cell converts down to 0.24 V at tt 25 C and 0.17 V at ss 125 C, but at the three cold study corners only above 0.30 V, 0.35 V at the worst (ss 1.08 V -40 C, ``signoff/pending``). The third sizing found no point that converts there at 0.30 V from held states.
- At 0.30 V and tt 25 C a transition takes 59.6 fJ, against 111 fJ for the cell drawn at the second sizing's point.
- Static power is dominated by the off leakage of the wide low-Vt pull-downs, tens of nW at ss 125 C, which is far above the specification's 100 pW stretch target and within its 100 nW bound. At ss 1.08 V -40 C, where the cell does not convert at 0.30 V, it draws 170 nW there.
- The cell is 97.98 um2, 2.4 times the paper's 65 nm cell. The rules that set its width are listed under Layout.
- Mn4 and Mn8 are drawn at 0.96 um, not at the search's 1 um, because the NMOS row holds no wider finger. Mn1 and Mn2 are drawn as seven fingers where the candidate netlist counted eight, which changes the junctions that the model sees. The extracted figures above carry the drawn fingers.
- A and EN of ls_mdcvs_en_x1 have exactly two on-grid access points each, the least that the pin access check allows.
- Long poly lines carry EN in the left gap and on from Mn8 to Mp9, and nC and nD across the right gap in ls_mdcvs_en_x1, and A, A_N and nA (about 4 um each) in ls_dcvs_x1. signoff's extraction keeps capacitance only, so their resistance is in no figure.
- Each contact column of Mn1 and Mn2 holds one contact. Mp3's drains and each of its sources in ls_mdcvs_en_x1 have one contact, at one end of its 2.67 um fingers.
- The searches are local. The first one's better start came from a hand search, and the second and third had three and five starts, counts set by the time of one candidate. The third ended on its round count while it still improved.
