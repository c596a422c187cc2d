Design review
=============

The plan went through one review before any design work, working only from the brief and the plan. Each finding below has the case that fails, how serious it is, what we changed, and the test or run that will show the fix holds. The last column says whether that test exists in the repository yet. Findings R1 to R11 come from that review. S1 and S2 come from a second reading of the plan and the specification, taken along with the first cells. T1 to T3 came from runs on the extracted shifter and from reading the kit's LVS deck, after the five central cells were drawn and routed. U1 to U5 came from a third review of the brief, the plan and its changes for the cold sizing, the redraw, x2, the row LVS and the antenna check, which worked the cases through without simulating. V1 to V3 came from runs on the extracted shifter after its redraws, and W1 to W3 from a fourth review of the change that followed (held starts in every conversion bench, a third sizing, x2 with an output buffer, a routed block for the low-VDDL configuration and the Liberty power template), with short ngspice runs of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - exists
   * - R1
     - Mp7 and Mp8 wired as off-biased headers in series over Mp1 and Mp2. At tt 25 C with VDD = VDDL = 1.2 V, 500 kHz and 10 fF, Y sticks high after the first rising edge, because about 40 pA/um of off current cannot recharge the header node within a 1 us half period at any width.
     - critical
     - Mp7 and Mp8 become off-biased trims in parallel with Mp1 and Mp2. Both wirings are simulated first and the departure from the paper is recorded in doc/shifter.rst.
     - ``make bench-wiring`` in CI, with the series wiring kept as a listed miss in signoff/pending, and the row "converts at 1.2 V" on the schematic
     - yes
   * - R2
     - A VDDL Metal3 strap through the middle of a double row lies on the VDD rail at y = 3.78 um, where every VDD stripe drops a via stack, so VDDL shorts to VDD or pdngen drops the stacks.
     - high
     - The strap runs 1.68 um above the bottom of an R0 double row and 5.88 um above it in an MX row, clear of all three rails. The positions are fixed in doc/template.rst.
     - signoff's routed DRC and LVS on the block, and tests/flow.test on the strap y in both row orientations (vddl-1.1, vddl-1.2, vddl-3.1) and on a flipped shifter whose pin misses its strap (vddl-3.2, vddl-3.3)
     - yes
   * - R3
     - A full-height VDDL Metal2 pin crosses the Metal2 pads of rail via stacks and ends on the cell's top and bottom edges, which the LEF check refuses.
     - high
     - The pin is a Metal2 segment on the track x = 0.48 um from y = 0.84 to 2.94 um, inside the lower half and at least 0.21 um from every rail pad.
     - signoff's lef check on both shifters, the rails check on the pin's track (tests/rails.test 5.1 and 5.3), and signoff's routed check on the block
     - yes
   * - R4
     - The pdn script runs before placement, so it cannot know which rows hold VDDL cells, and no wire reaches a shifter's VDDL pin.
     - high
     - pdn.tcl builds VDD and VSS before placement. A separate VDDL pass runs after detailed placement and before routing.
     - signoff's routed LVS of the block, with flow/pdn.tcl and flow/vddl.tcl
     - yes
   * - R5
     - ls_dcvs_x1 sits in the low-VDDL Liberty sets. A minimum-size DCVS shifter stops switching near 0.3 V, so logic and arcs fail at two corners.
     - high
     - Two signoff configurations. peerrail.toml holds every cell at the two 1.2 V corners and judges the shifter bank. peerrail_vmin.toml holds the MDCVS shifters and the physical cells at the two low-VDDL corners and judges a bank of its own (``make block-vmin``), which has the MDCVS channels and no ls_dcvs_x1.
     - both configurations run whole in CI. peerrail_vmin.toml judges ls_mdcvs_en_x1 at the recorded lowest VDDL of 0.24 V and the low-VDDL bank in its routed check, ``make check-route-violations`` runs on both banks, and tests/flow.test (bank-2.1) stops the flow on a low-VDDL cell list that still holds ls_dcvs_x1
     - yes
   * - R6
     - A rails check worded as "VDDL never on Metal1" and "VSS only on the outer rails" rejects every correct cell, since contacts land on Metal1 and kit-style cells carry VSS Metal1 off the rail.
     - high
     - The rule is rail-band ownership. Metal1 inside each full-width rail band belongs only to its own net, no VDDL shape touches a band, and the VDDL pin stays on its track.
     - tests/rails.test (a correct cell passes, a VSS stub off the rail passes, VDDL on the middle rail fails, ls_dcvs_x1 with its VDDL Metal1 stubs passes, a VDDL stub raised into the VDD band fails, the VDDL pin run into the VSS band fails, vddl_tap2h with its strap pads passes, the tap's Metal3 pad run onto the VSS band fails), and the planted fault vddl_on_middle_rail on vddl_tap2h
     - yes
   * - R7
     - Sizing for the lowest VDDL at ss 125 C aims at the easier corner, since subthreshold current rises and PMOS leakage is ten times higher there.
     - medium
     - Sizing minimises the worse of the two CI corners' lowest converting VDDL, and both are reported.
     - study/sizing/search.tcl scores each candidate by its worse corner, and the vddl_min rows hold the schematic at both corners until the layout exists
     - partly (schematic)
   * - R8
     - Fill and tap leakage rows can never fail, because Magic's IHP extraction writes no well diode and those cells extract with no device.
     - medium
     - No binding leakage row on a cell without devices. The NWell junction leakage is computed from drawn area and perimeter, with a hand calculation beside it.
     - benches/well_leakage and its test in tests/benches.test
     - yes
   * - R9
     - At the low-VDDL corners a contention-limited edge moves by tens of percent with the time step alone, so signoff's re-simulation can miss the 5% bar.
     - medium
     - The characteriser uses exactly the configuration's [spice] options and input waveform, and its time step is chosen where halving it moves no delay by more than 1%.
     - ``make study-characterisation`` halves the step of every arc at every corner (doc/characterisation.rst), tests/char.test checks table entries against a second deck, and signoff's arcs check runs in both configurations
     - yes
   * - R10
     - xschem with the kit's rc writes the top cell as a commented-out subcircuit into simulations/, so netgen, the KLayout deck and signoff extract find no cell.
     - medium
     - The netlist rule sets top_is_subckt and writes to build/netlist. It also creates $HOME/.xschem, because xschem exits without a netlist under an empty HOME.
     - signoff's lvs on fill2h_1 and decap2h_8
     - yes
   * - R11
     - vddl_tap2h's VDDL NWell island can never join a shifter's island, because both cells keep VDD NWell at their edges and NW.b1 asks 1.8 um between wells of different nets.
     - low
     - Each shifter ties its own input-stage island. The tap is the VDDL strap landing with its own tied island, and the template note says it ties no shifter's island.
     - doc/template.rst, signoff's drc and abutment of both shifters and vddl_tap2h, each with its own tied island, beside kit cells and each other in every flip
     - yes
   * - S1
     - After sleep, Y can be wrong for a whole shift delay. With EN low, A changes but Mn5 and Mn6 are off, so the latch keeps its old state. When EN rises Y follows the stale latch until Mn1 or Mn2 flips it, while an EN arc measured with A held still shows only the output stage.
     - high
     - Not built yet. The shifter's description will carry a wake-up time, the worst settling of Y after EN rises with A changed each way during sleep, per corner, and a rule that Y is not sampled before it ends.
     - a wake-up bench on ls_mdcvs_en_x1 at both CI corners
     - no
   * - S2
     - make test runs only peerrail.toml, so the low-VDDL Liberty sets and the rows that convert at the recorded lowest VDDL are never judged, and the shorted-diode fault sits in a configuration without that row.
     - high
     - make test runs both configurations and fails when either fails. The shorted-diode fault is a fault of peerrail_vmin.toml, beside the row that converts at the recorded lowest VDDL, and doc/ci.rst times both runs.
     - CI running signoff run on both configurations. The shorted-diode fault is run there, and W1 says by how little it is caught at the recorded lowest VDDL from held starts
     - yes
   * - T1
     - ls_mdcvs_en_x1 was sized at tt 25 C and ss 125 C only. On the extracted cell, with the vmin deck, the lowest converting VDDL is 0.29 V at tt -40 C and 0.42 V at ss 1.08 V -40 C, where the convert deck fails at 0.30 V and 0.40 V and converts at 0.45 V with an 840 ns fall.
     - high
     - A second sizing search scores the worst of five study corners, the cold ones among them, and the cell is redrawn at the point that it chooses.
     - ``make study-cold`` on the extracted cell, and a row in signoff/pending for each study corner above 0.30 V, which the study's report checks
     - yes
   * - T2
     - With VDDL at 1.2 V, Y falls in 79 ns at tt and 207 ns at ss, because every 1.2 V arc waits for the weak Mp1 and Mp2 (0.15/6 um). At L = 1 um the fall is 14.6 ns for 50 mV more of lowest VDDL.
     - medium
     - The fall at 1.2 V is the search's first tie-break, and the trade between it and the lowest VDDL is published as a front.
     - the front in doc/shifter.rst, and the 1.2 V Liberty arcs of the redrawn cell, whose A to Y fall at tt 25 C is 111 ns at 6 ns and 10 fF (106 ns for the chosen point in the study's bench)
     - yes
   * - T3
     - The kit's KLayout LVS deck purges a circuit without devices, so fill2h_1 and vddl_tap2h can never be compared alone, and the two exceptions could never be closed for a release.
     - medium
     - The deck also runs on an abutted row of every double-height cell.
     - the row in ``make check-klayout-lvs``, with a planted VDD-to-VSS short in a filler
     - no
   * - U1
     - sf 1.2 V -40 C already needs 0.31 V, and a stronger pull-up for a faster fall hurts that corner first, yet a first draft of the score left it out.
     - high
     - sf 1.2 V -40 C is the fifth study corner, in the score, the report and the pending list.
     - ``make study-cold`` and the sizing search at five corners, with tests that a missing or garbled corner fails
     - yes
   * - U2
     - After a long sleep the leaking pull-ups and trims can lift both sides of the latch towards VDD. With A held high, nA high turns Mn4 on as Mn8 turns on, so Y can dip for about one conversion delay. A bench that changes A during a short sleep, or starts from the stale latch with .ic, never sees it.
     - high
     - wake_mdcvs_x1 also starts from the long-sleep state with A high and with A low, prints y_dip_v, and an own row holds Y at 90% of VDD or more. A dip stays a pending finding and the design is not weakened to hide it.
     - wake_mdcvs_x1 and its second deck at every corner
     - no
   * - U3
     - Moving the latch drawing into procedures that x1 and x2 share breaks the planted patches, and a patch in a shared procedure would short the diodes of x2 as well.
     - medium
     - The patches change only x1's own script and schematic.
     - swap_a_en and short_diode in CI, and a test that x2's extracted netlist is unchanged in the patched copy
     - no
   * - U4
     - The fall and the lowest VDDL trade one way, so a rule that takes the fastest point under 0.30 V lands at 0.29 to 0.30 V on an estimate that extraction has raised by 30 mV before.
     - medium
     - The estimate is calibrated on today's sizes against the extracted cell at every study corner, and the point is chosen at 0.30 V less the largest gap.
     - the calibration table in doc/shifter.rst, and ``make study-cold`` on the redrawn cell, which gives the chosen point's lowest VDDL at all five study corners (doc/results.rst)
     - yes
   * - U5
     - The row cannot catch a broken tap, because VDDL meets no neighbour, and a tap whose island lost its tie contact becomes a floating net that the deck purges.
     - medium
     - The row carries the Metal3 VDDL strap with Via2 over the tap and a shifter, and its netlist joins their VDDL. A tap shorted to VSS must fail. The lost tie contact is written as a case and listed as a miss if nothing catches it.
     - the row's planted cases in tests
     - no
   * - V1
     - The conversion bench started from the operating point with A low, so only its first rise followed a long hold. After A is held high for 100 us or more, nC has drained through Mp5 to about 0.37 V, and the first fall takes 2.61 us at tt 25 C and 0.19 V, the lowest VDDL recorded then, and 1.36 us at ss 1.08 V -40 C even with VDDL at 1.2 V. At that corner Mn3 of the second sizing never pulls A_N down, which the toggling bench could not see.
     - critical
     - Every conversion deck runs its transient from A held low and from A held high, each from its own operating point after a reset, and a point converts only when both do (benches/shifter.inc). The recorded lowest VDDL moved to 0.22 V, and the low-VDDL Liberty corners with it. A third sizing is scored on the held starts.
     - vmin_mdcvs_x1 and convert_mdcvs_x1 in both configurations, ``make study-cold`` at five corners (doc/cold_extracted.rst), and tests/held_starts.test with a stand-in that misses from either start and the second sizing's point, which must not convert at 0.21 V. The third sizing (doc/shifter.rst) scored each held start alone at the five study corners on the candidate netlist. No point that it visited converts at 0.30 V at ss 1.08 V -40 C, and its chosen point converts from both starts at every study corner, at 0.36 V at the worst, with a first fall of 27 ns at 1.2 V at tt 25 C. The cell redrawn at that point converts from both held starts after extraction at 0.24, 0.17, 0.31, 0.33 and 0.35 V over the five study corners (``make study-cold``, doc/results.rst), and the three cold corners above 0.30 V are rows in signoff/pending
     - yes
   * - V2
     - The convert deck ran operating points and two EN sweeps before its transient. At ss 1.08 V -40 C the sweeps cannot converge at their first point and ngspice ends them with its transient op, whose end state it keeps for the next analysis until a reset. The transient then started elsewhere (first rise 888 ns against 678 ns, I(VDD) at rest 32.9 pA against 5.6 pA), which was the unexplained first-edge miss at 0.30 V.
     - high
     - A reset comes before every analysis that follows another, in every deck. Each EN sweep must start at the operating point with EN high (I(VDD) and I(VDDL) within 0.1%, Y within 1 mV), and each operating point must equal the t = 0 point of its run, or the deck withholds sleep_pw or static_pw with a message. The characteriser fails a job whose log shows the transient op.
     - tests/held_starts.test (a deck with failing sweeps gives the same runs as one without them, a planted patch without the reset withholds static_pw, the limits of both witnesses on a stand-in), and tests/char.test on the characteriser's rule
     - yes
   * - V3
     - In 24 steps the EN sweep ends in the other latch state at tt 25 C and 0.24 V, so the two sleep leakages swap.
     - low
     - 1 mV steps, and nC and nD checked.
     - char-second-3, char-latch-13, held-latch-coarse
     - yes
   * - W1
     - With held starts the lowest VDDL is 0.22 V at tt 25 C, and a copy with Mp5 and Mp6 shorted converts there from both starts (and from 0.19 to 0.25 V at ss 125 C), so short_diode is no longer caught by the row that it names.
     - critical
     - The fault is run at the new lowest VDDL and listed as a miss with its figures while it still converts. The third sizing gives the shorted copy's lowest VDDL beside the cell's, as a figure and never as a constraint.
     - short_diode in peerrail_vmin.toml. On the cell drawn at the second sizing's point it converted at 0.22 V at both CI corners and was a listed miss. ``make sizing-front`` ran shorted copies of the third sizing's chosen point and its neighbours on the front, which convert within 10 mV of the cells (doc/sizing_diodes.rst). On the cell redrawn at that point signoff's faults check catches short_diode at the recorded 0.24 V at tt 25 C, by one 10 mV step, and at ss 125 C the shorted cell still converts
     - yes
   * - W2
     - In ngspice 45 an alter of A's dc value does not reach the transient, which starts from the pulse's first level, and a reset undoes an alter of the pulse, so a held-high start made that way starts from A low and the 0.21 V point passes again.
     - high
     - A's held level is the parameter held, set with alterparam before the reset. Each run prints A, Y and I(VDD) at t = 0, and a run whose A is more than 1% of VDDL off its held level voids the deck.
     - tests/held_starts.test (held-second-sizing-0p21 on the second sizing's point at 0.21 V at tt 25 C, and held-start-void on a planted patch that drops the resets)
     - yes
   * - W3
     - Two full transients a trial would double the spec group, to about 93 CPU-minutes once x2 is built, and take CI past 60 minutes on 2 cores.
     - high
     - The run from A held high lasts its first fall and the rise after it (3 us), runs first, and in the bisection the long run is left out where the short one fails.
     - tests/held_starts.test (held-search-short-first), and the CI time of both configurations in doc/ci.rst
     - yes
