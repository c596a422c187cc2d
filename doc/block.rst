Shifter banks
=============

The shifter banks are the blocks that show the library working in a real placement. Their shifters stand in double rows beside kit flip-flops, VDDL arrives on its own power net, and signoff's routed check runs the kit's DRC and LVS on each block's GDS. Both come from the same OpenROAD flow (``flow/block.tcl``) and are streamed with KLayout.

- The shifter bank holds every cell and is judged by ``signoff/peerrail.toml``. ``make block`` builds it from ``flow/shifter_bank.v`` and writes ``build/block/shifter_bank.odb``, ``.def`` and ``.gds``.
- The low-VDDL bank holds only the cells that ``signoff/peerrail_vmin.toml`` lists, so it has no ls_dcvs_x1, which does not convert at the lowest VDDL (design review R5). signoff judges a block only when every cell in it is listed. ``make block-vmin`` builds it from ``flow/shifter_bank_vmin.v`` and writes ``build/block_vmin/shifter_bank_vmin.odb``, ``.def`` and ``.gds``.

``make`` builds both. The flow takes the netlist's name from ``BLOCK_DESIGN``, its output folder from ``BLOCK_DIR`` and the cells whose LEF and GDS it reads from ``BLOCK_CELLS``. For the low-VDDL bank that list is ``VMIN_CELLS`` of ``char/char.mk``, the cells that have Liberty at the low-VDDL corners.

The flow stops after linking when ``BLOCK_CELLS`` names a cell that the netlist does not hold and the flow does not place, such as a low-VDDL list that still holds ls_dcvs_x1. The list also sets the GDS that is merged under the DEF, so such a cell would be streamed unused. ``tests/flow.test`` runs that case in OpenROAD, together with a list that lacks the shifter, a netlist that does not exist and a cell without LEF, each of which must stop the flow.

Netlist
-------

Each bank is structural Verilog, so no synthesis can drop a cell. Each channel's shifter drives the D input of an sg13g2_dfrbpq_1 clocked by ``clk``.

.. list-table::
   :header-rows: 1

   * - channel
     - shifter
     - A
     - EN
     - flip-flop
     - banks
   * - 0 to 3
     - ls_mdcvs_en_x1 (shift_0 to shift_3)
     - a[0] to a[3]
     - en[0] to en[3]
     - sample_0 to sample_3
     - both
   * - 4, 5
     - ls_dcvs_x1 (shift_4, shift_5)
     - a[4], a[5]
     -
     - sample_4, sample_5
     - shifter bank only

The plan's bank has eight channels, two of them ls_mdcvs_en_x2, with an antenna2h on every A and a tie2h holding one EN and the flip-flops' reset. Until those cells exist, A, EN and ``rst_n`` come straight from pins, and ``signoff/pending`` lists what is missing.

Ports:

.. list-table::
   :header-rows: 1

   * - shifter bank
     - low-VDDL bank
     - direction
     - domain
   * - clk, rst_n
     - clk, rst_n
     - input
     - VDD
   * - a[5:0]
     - a[3:0]
     - input
     - VDDL
   * - en[3:0]
     - en[3:0]
     - input
     - VDD
   * - q[5:0]
     - q[3:0]
     - output
     - VDD
   * - VDD, VSS
     - VDD, VSS
     - power, on the ring
     -
   * - VDDL
     - VDDL
     - power, on TopMetal1 at the top edge
     -

Floorplan and power
-------------------

Both banks have the same floorplan. The die is 97.92 um by 105.84 um and the core 57.60 um by 60.48 um, with its lower left corner at (20.16, 22.68) um. ``initialize_floorplan -site CoreSite -additional_sites CoreSite2h`` makes 16 kit rows and 8 double rows over the same core. Every double row starts on a VSS rail, and they alternate R0 and MX from the bottom. ``make_tracks`` puts Metal1, Metal3 and Metal5 on y = 0.42 k um and Metal2 and Metal4 on x = 0.48 k um from the die origin, which is the template's grid, because the core's corner lies on both pitches.

``flow/pdn.tcl`` builds the kit platform's VDD and VSS grid: a ring of 5 um TopMetal1 and TopMetal2, Metal1 rails on every row edge, and 2.2 um TopMetal1 and TopMetal2 stripes at a 75.6 um pitch, 13.6 um from the core's edge. That pitch needs a core at least about 54 um wide and high, which sets the core size. The ring reaches 16.5 um out of the core. With a margin of 17.3 um the I/O pins on Metal3 came within the spacing rule of the ring's Metal3 via pads (two markers that the router could not clear), so the margin is about 20 um.

The taps follow the grid. ``vddl::place_taps`` finds the widest gap between the VDD and VSS TopMetal1 stripes across the core and puts one vddl_tap2h, FIRM, under its centre in every double row. In both banks the gap runs from 34.86 um to 57.86 um and the taps start at x = 43.20 um. Every double row therefore holds a VDDL cell.

Placement and clock
-------------------

Global placement runs once without the pins, the pins are placed against it on Metal2 and Metal3, and global placement runs again. The legaliser placed every shifter in a double row, in that row's orientation, beside the flip-flops in the kit rows. We saw no DPL-0400 or other legaliser error, so no cell is placed by ``place_inst``. In each bank ``clock_tree_synthesis`` adds three sg13g2_buf_4, and the legaliser runs again.

VDDL
----

``flow/vddl.tcl`` runs after the last legalisation (design review R4), when the rows and pins of the VDDL cells are final. It writes the VDDL net itself as special wiring:

- a Metal3 strap, 0.20 um wide, 1.68 um above the bottom of an R0 double row and 5.88 um above it in an MX one, from the first to the last VDDL pin of the row;
- a Via2 where the strap crosses each VDDL pin, on the pin's track;
- on each tap, a stack of Via3, a 0.40 um Metal4 pad, Via4 and TopVia1 on the Metal4 track nearest the centre of the tap's Metal3 pad;
- a 2.2 um TopMetal1 stripe over each column of taps, from the lowest stack to the die's top edge, which crosses the ring's TopMetal2 side with no via;
- a VDDL block pin where the stripe meets the top edge.

The pass stops with an error when a VDDL pin misses its strap (a shifter flipped against its row, say) or a VDDL cell stands in no double row, naming the instance, and when a row holds VDDL cells but no tap, naming the row. ``tests/flow.test`` runs each of these cases in OpenROAD on a block of two double rows.

Fillers and routing
-------------------

``filler_placement`` does not serve the double rows. Given decap2h_8 and fill2h_1 along with the kit's fillers, it placed 603 kit fillers and no double-height cell, and given decap2h_8 alone it stopped at the first gap one kit row high (DPL-0002). ``fill::double_rows`` (``flow/fill.tcl``) therefore fills every span where both halves of a double row are free, with decap2h_8 and then fill2h_1 for the remainder, before routing. Decaps added after routing could break M1.b against routed Metal1. The router then runs on Metal2 to Metal5, and ``filler_placement`` fills the gaps that are left in the kit rows with sg13g2_fill_1 to sg13g2_fill_8, which carry rails only.

The GDS is written by the flow's ``def2stream.py`` (under ``$FLOW_HOME/util``), which merges the kit's GDS and ours under the DEF. ``make check-route-violations`` reads the router's report and the flow log of each bank (``checks/route_violations.tcl``), writing ``build/checks/route_violations.rpt`` and ``route_violations_vmin.rpt``. It fails on any marker, on a report or log that is missing or has a line it cannot read, and when the report disagrees with the router's last count.

Results
-------

These figures come from one run of the flow on ls_mdcvs_en_x1 as redrawn at the third sizing's point. ``make block block-vmin`` built both banks and ``make check-route-violations`` read their reports. The instances and wire length were read from each DEF and flow log, and the area from ``report_design_area`` in OpenROAD on each ODB. ``signoff run signoff/peerrail.toml --only routed`` and ``signoff run signoff/peerrail_vmin.toml --only routed`` gave the routed rows. The flow of 04bbb9f, before ``flow/block.tcl`` took its netlist from ``BLOCK_DESIGN``, gave the shifter bank a byte-identical DEF.

.. list-table::
   :header-rows: 1

   * - cell
     - shifter bank
     - low-VDDL bank
   * - ls_mdcvs_en_x1
     - 4
     - 4
   * - ls_dcvs_x1
     - 2
     - 0
   * - vddl_tap2h
     - 8
     - 8
   * - decap2h_8
     - 65
     - 76
   * - fill2h_1
     - 80
     - 70
   * - sg13g2_dfrbpq_1
     - 6
     - 4
   * - sg13g2_buf_4 (clock tree)
     - 3
     - 3
   * - sg13g2_fill_8, _4, _2, _1
     - 6, 2, 4, 2
     - 2, 1, 1, 2
   * - instances
     - 182
     - 171

.. list-table::
   :header-rows: 1

   * - result
     - shifter bank
     - low-VDDL bank
   * - detailed-route violations
     - 0
     - 0
   * - signal wire length
     - 762 um, 70 vias
     - 627 um, 57 vias
   * - cell area without fillers and decaps
     - 1187 um2, 34% of the core
     - 980 um2, 28% of the core
   * - signoff routed, DRC
     - no violation in the kit's KLayout deck
     - no violation in the kit's KLayout deck
   * - signoff routed, LVS
     - 418 devices match
     - 360 devices match
   * - signoff routed, cells
     - all five row cells used as now drawn
     - all four listed row cells used as now drawn
   * - die, core
     - 97.92 um by 105.84 um, 57.60 um by 60.48 um
     - the same

The figures of the first run of both banks, at 06a6f6b, were taken with ls_mdcvs_en_x1 drawn in 33 sites, and those of the shifter bank at 726e12a with the cell before that. The banks' timing, antennas, density and static drop are not checked. The A inputs have no antenna diode yet.
