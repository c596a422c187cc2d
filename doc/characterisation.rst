Characterisation
================

The Liberty views come from our own ngspice runs on the netlists that ``signoff extract`` writes (``build/extracted/CELL.spice``), with the kit's models for the corner's process and the ``[spice]`` options of the configuration that names the corner. ``char/char.tcl`` does the work in two steps. ``measure`` runs one job, which is one arc of a shifter (named by its related input) or the DC states of a shifter, as a single ngspice run in its own folder under ``build/char/CORNER/CELL/``. ``library`` gathers the jobs of a corner, measures the leakage of the physical cells and writes the Liberty file whole. ``make lib`` runs every job of the four corners under ``make -j``, one ngspice thread each, and ``char/verilog.tcl`` then writes the Verilog models from the committed Liberty.

Liberty sets
------------

==========================================  ======================  =========================  =======  ======  ======
file                                        configuration           cells                      VDD (V)  T (C)   VDDL (V)
==========================================  ======================  =========================  =======  ======  ======
lib/peerrail_typ_1p20V_25C_vddl1p20.lib     peerrail.toml           all five                   1.20     25      1.20
lib/peerrail_slow_1p08V_125C_vddl1p20.lib   peerrail.toml           all five                   1.08     125     1.20
lib/peerrail_typ_1p20V_25C_vddlmin.lib      peerrail_vmin.toml      all but ls_dcvs_x1         1.20     25      0.24
lib/peerrail_slow_1p08V_125C_vddlmin.lib    peerrail_vmin.toml      all but ls_dcvs_x1         1.08     125     0.24
==========================================  ======================  =========================  =======  ======  ======

The low VDDL is the lowest converting VDDL of ls_mdcvs_en_x1 from both held starts at the worse CI corner. The vmin deck on the extracted cell as redrawn at the third sizing's point gives 0.24 V at tt 25 C and 0.17 V at ss 125 C (``make study-cold``, which runs signoff's deck with signoff's options, see ``doc/results.rst``), so the corners take 0.24 V. With the kit's mismatch, samples at tt 25 C also miss the first edge after a hold at 0.24 V, so that figure holds for nominal devices. The cell drawn at the second sizing's point took 0.22 V, and before the held starts the corners took 0.19 V, where the first fall after A was held high misses its half period (design review V1). The value is written once, as ``vddl_min`` in the ``[vars]`` of ``signoff/peerrail_vmin.toml``. The two corners, the characteriser and the input range in Liberty read it from there, and the corner and file names carry ``vddlmin`` rather than the value, so the next move changes that one line. ls_dcvs_x1 does not convert there and has Liberty at 1.2 V only (design review R5). The physical cells are in the low-VDDL sets as well, because that configuration now judges its own routed bank. The Verilog model of ls_mdcvs_en_x1 for the low-VDDL configuration is ``verilog/vddlmin/ls_mdcvs_en_x1.v``, since its specify delays must come from that configuration's tables, and the physical cells use their 1.2 V models, which hold ports only.

Shifter arcs
------------

Every table entry is one transient run. It starts from the DC operating point of the state before the edge, with the related input at its starting level and the other input at the level that lets Y follow (EN high for the A arcs, A low for the EN arcs). The related input then makes one straight ramp from rail to rail of its own supply, 0 to VDDL for A and 0 to VDD for EN, lasting the table's slew over 0.6. Y drives an ideal capacitor of the table's load.

=====================  =================================================
figure                 definition
=====================  =================================================
cell_rise, cell_fall   input at 50% of its swing to Y at 50% of VDD
rise_transition, ...   Y from 20% to 80% of VDD
rise_power, ...        energy from VDD or from VDDL over the run, less the power that each draws at its end times the run's length, with C VDD\ :sup:`2` taken from the rising edge's VDD part
capacitance            charge from the input's source over its swing, at the first slew and load, for its rising and falling edge
leakage_power          DC power of VDD and of VDDL in each input state
=====================  =================================================

Each run lasts the ramp and a window of 12 us for ls_mdcvs_en_x1 and 20 ns for ls_dcvs_x1. The window covers the slowest edge and the settling of the latch after it. At 0.24 V the A to Y fall at 6 ns and 10 fF is 868 ns at tt 25 C, and the rise 693 ns. The window was set for the 2.6 us fall at 0.19 V, where a 4 us window ended before the latch settled and signoff's arcs check found the A to Y energy at tt 25 C 28% short. A job fails when Y starts or ends more than 1% of VDD away from its rail, crosses 50% of VDD more than once, or never crosses it.

The index grids are the same for every arc and corner. Delay and slew tables index the input slew as ``input_net_transition`` and power tables as ``input_transition_time``, as the kit's POWER_7x7ds1 does, because OpenSTA's ``report_power`` stops with "unsupported table axes" on a power table of ``input_net_transition``.

=============================================  ======================================
index                                          values
=============================================  ======================================
input slew (ns)                                0.1, 1, 6, 20
total_output_net_capacitance                   0.002, 0.005, 0.01, 0.02, 0.04, 0.08 pF
=============================================  ======================================

``make check-sta-power`` (``checks/sta_power.tcl``) reads each Liberty set beside the kit's typical Liberty in OpenSTA, links a netlist that holds one of every cell that ``char/char.mk`` characterises for the set, and runs ``report_checks`` and ``report_power``. It fails on a missing set or cell, a template that OpenSTA refuses, a crash, or a report without its slack or Total line, and ``tests/sta_power.test`` holds those cases.

The 6 ns slew is the paper's 10 ns input edge, and the Verilog specify delays are the entries at 6 ns and 10 fF. A negative entry is written as 0, because a Verilog path delay cannot be negative. On the cell redrawn at the third sizing's point the EN to Y fall at 1.2 V and tt 25 C is -0.025 ns there, since Mn8 turns on and Y starts to fall before EN reaches half its swing. Loads run to 80 fF for the drive comparison of the x2 cell. At a 20 ns slew the A arcs at VDDL = 1.2 V have negative delays, because Y switches well before A reaches half its swing.

With EN low the latch keeps the state that it had when EN fell, and an operating point may settle in either state. The states with EN low are therefore reached by sweeping EN down from VDD in 1 mV steps with A held, as the shifter benches do. Each state's Y must sit at the level of the function. Mp9 holds Y at VDD in either latch state, so the job also checks the latch nodes nC and nD. It fails when they end the sweep more than 10% of VDD apart in the order opposite to the one with EN high, or when either moves by more than 10% of VDD in one step, which means that the sweep left the branch of its state. In sleep at ss 125 C the latch nodes leak to within a few millivolts of each other (0.8 mV with A high at VDDL = 0.24 V, in the states job of ``make lib``), so there they hold hardly any state. The leakage figures are the supplies' own. The gate leakage drawn from the A and EN drivers is not in them. At VDDL = 1.2 V with A high it is larger than the cell's own leakage.

Shifters carry ``is_level_shifter``, ``level_shifter_type : LH``, ``input_voltage_range`` from the lowest converting VDDL to 1.2 V (0.66 V for ls_dcvs_x1), ``output_voltage_range`` 1.08 V to 1.2 V, pg_pins for VDD (``std_cell_main_rail``), VDDL and VSS, ``input_signal_level`` on every input, ``level_shifter_data_pin`` on A and ``level_shifter_enable_pin`` on EN. They are ``dont_use``, so that synthesis never picks ls_dcvs_x1 as a buffer.

Every trial and every DC state runs after a ``reset``, so no analysis starts from the state that the one before it left. The load and the input levels are ``.param`` values set with ``alterparam``, because a reset undoes every ``alter`` made before it. A job also fails when its log shows that ngspice fell back to its transient op ("source stepping failed", "Transient op started"), since that end state is no DC solution. No job does so at the four Liberty corners. Rebuilt from fresh jobs with the reset in place and the corners of 04bbb9f (0.19 V), the tables matched the committed ones of 04bbb9f in every printed digit apart from energies, which moved by at most 0.002%.

Simulation options
------------------

Both configurations set ``[spice] options = "method=gear reltol=1e-6 chgtol=1e-16"``, and the characteriser takes them as they stand. The input waveform is signoff's default straight ramp, and the characteriser stops when a configuration sets ``models.waveform``.

- Gear integration, because the trapezoidal rule rang in the current of the A source (plus and minus 2 uA from one step to the next at tt 1.2 V), which made the first energies and pin capacitances meaningless.
- chgtol of 0.1 fC, because the default of 10 fC is more than any node of these cells holds, so the step control passed over their charge.
- reltol of 1e-6, from the time-step study below. The shifter benches set their own reltol, which comes later in their decks and wins.

Time step
---------

The step limit of a run is its length over 200, and within it ngspice takes the steps that the truncation error of Gear integration allows at the configuration's reltol. ``make study-characterisation`` runs every arc at every corner twice, once as the characteriser does and once with the step limit halved and reltol divided by 8, which halves the steps that second-order integration takes. Each row gives the largest change of any entry, as a share of the entry but never of less than 200 ps, so that 2 ps counts 1% on an entry near zero.

An earlier run of the same study with reltol at 1e-5 in both configurations moved entries by up to 1.38% (an EN to Y fall at ss 125 C and VDDL = 0.21 V). A run with 400 points a trial instead of 200 left every row within 0.05 of a percentage point of that, so the step was set by reltol and not by the step limit. At 1e-6 no delay or slew moves by more than 0.32% at any corner, and no energy by more than 0.63%. That is the setting we use (design review R9).

Hold before the edge
--------------------

The state before an edge matters at the low VDDL. After a hold of 1 us, the latch's inner nodes are still far from their DC levels, and the next rise of Y at tt 25 C and VDDL = 0.21 V comes 55% sooner than from the operating point. signoff's arcs check holds every state for at least the cell's ``step_ns`` before the edge it measures, so both configurations set ``step_ns = 20000`` for ls_mdcvs_en_x1, where the delays are within 0.3% of the settled ones, and every trial of the characteriser starts from the operating point.

The tables below are ``doc/characterisation_study.rst``, written by ``make study-characterisation`` at commit 428585a. The holds were run on the A to Y arc of ls_mdcvs_en_x1 at 6 ns and 10 fF. The study has not been run again on either redrawn cell or at the lowest VDDL of today. Its hold job fails at 0.19 V, because the holds of 1 and 2 us are shorter than the 2.6 us fall there.

.. include:: characterisation_study.rst

Checks of the tables
--------------------

signoff's arcs check simulates the tables again at grid points of its own choosing and at their sharpest bends, and compares pin capacitance, three leakage states and the energy of one pin within a factor of 1.35. In ``signoff run`` of both configurations at commit 428585a, every delay and slew it drew was within 1.1% of ngspice. The largest gap was the A to Y fall slew at ss 125 C, VDDL = 0.21 V and 80 fF (31.48 ns in the table, 31.83 ns in ngspice), and the A to Y fall at tt 25 C and VDDL = 0.21 V agreed to four digits (927.2 ns).

``tests/char.test`` holds our own checks of the characteriser:

- An entry of each A to Y table of ls_mdcvs_en_x1 at tt 1.2 V (1 ns, 10 fF) against a second deck written apart, with PULSE sources, dot statements and a fixed 0.1 ns step limit: 5.190 ns against 5.173 ns for the rise and 111.70 ns against 111.73 ns for the fall, within the test's 2%.
- The leakage of ls_mdcvs_en_x1 with A low and EN high against an operating point of a second deck, for VDD and VDDL apart, within 1%.
- The leakage of ls_mdcvs_en_x1 in both EN-low states at tt 25 C and the lowest VDDL against a second deck in which EN falls in 10 ns and the run goes on for 100 ms, for VDD and VDDL apart, within 5%, with each latch keeping the order of nC and nD.
- A latch stand-in whose nodes end 0.12012 V apart the wrong way or step by 0.1201 V in either node, which must fail the states job, and 0.11988 V and 0.1199 V, which must pass. The sweep in 24 steps, as a planted patch, must fail the states job of the extracted cell at the lowest VDDL.
- A behavioural ls_dcvs_x1 that switches at the middle of the input edge into 50 kohm, so that every delay is R C ln 2 and every slew R C ln 4, within 3% at every entry. At 60 kohm Y is still 1.5% short of VDD when the window ends, and the job fails.
- A Y that crosses 50% three times, a Y that starts 1.1% of VDD off its rail, a DC state whose Y sits 11% of VDD off its level, a missing netlist, a failing ngspice run, a configuration with an input waveform, a missing result, and Liberty templates and tables whose index falls, which must all fail.

Not characterised
-----------------

- The inputs have no internal_power, so the energy of A or EN moving while Y holds (A during sleep, for example) is in no table.
- The EN arcs start from the settled states. After a sleep in which A changed, Y follows the stale latch until Mn1 or Mn2 flips it (design review S1), and the wake-up bench that bounds that time is still open in ``signoff/pending``.
- There is no fast corner, and no constraint, since the shifters hold no clocked state.
