Template note
=============

Every peerrail cell is two kit rows high. The lower half is drawn like an sg13g2_stdcell cell in an R0 row and the upper half like a kit cell in the MX row above it, so each half abuts the kit's cells and the cell abuts itself in every flip. This note is the reference for the layouts, the LEF, the checks and the block flow.

Site
----

The site is declared in ``lef/site.lef``.

.. code-block:: text

   SITE CoreSite2h
     CLASS CORE ;
     SYMMETRY X Y ;
     SIZE 0.48 BY 7.56 ;
   END CoreSite2h

A cell is a whole number of 0.48 um sites wide. The block flow places it with ``initialize_floorplan -site CoreSite -additional_sites CoreSite2h``.

Rails, ties and wells
---------------------

We measure the kit's rails, ties and well edges with ``checks/template_measure.py`` and derive the CoreSite2h values from them. The tables below are written by that script.

.. include:: template_kit.rst

VSS sits on both outer Metal1 rails and VDD on the middle rail. The substrate ties lie under the VSS rails and the NWell tie under the VDD rail, across the full width of every cell, so no cell depends on a neighbour for its well or substrate contact. The NWell runs without a break from 1.75 um to 5.81 um and reaches 0.24 um past both cell edges, as the kit's does.

``layout/template.tcl`` draws these features from the same numbers. ``checks/template.py`` compares every built cell with the tables above, and ``checks/rails.py`` checks that each rail band carries only its own net.

pSD in Magic
------------

The kit's Magic rules write pSD only around drawn p+ diffusion, grown by 30 nm around a p+ tap and by 180 nm around PMOS diffusion. Read back and written out again, sg13g2_fill_1 gets a tie band from x = -0.03 um to W + 0.03 um where the kit draws -0.07 um to W + 0.07 um, and sg13g2_decap_8 gets its PMOS band only around the diffusion (y 1.885 um to 3.485 um) where the kit draws 1.76 um to 3.60 um across the whole cell. Next to a kit cell such bands leave pSD steps and slivers at the cell edge.

We therefore add the kit's full-width bands as a ``MASKHINTS_PSD`` property of each cell. Magic ORs the hint rectangles into the pSD it writes, so the GDS carries exactly the kit's bands and no read-only template cell is needed. The property must be set with ``property dimension``, one value a word, because a string value that starts with a minus sign is dropped without a message.

Pin grid
--------

Vertical routing layers (Metal2, Metal4) use tracks at x = 0.48 k um from the cell origin, and horizontal layers (Metal1, Metal3, Metal5) use y = 0.42 k um. The block flow creates exactly these tracks with ``make_tracks``. An access point is on the grid when its Via1 centre lies on a Metal2 track and a Metal1 track, its Via1 and Metal2 landing are clean against every other shape of the cell, and a 0.20 um Metal2 wire can leave it vertically for at least one Metal3 pitch. Every signal pin needs at least two such points.

``checks/pin_access.tcl`` counts them with OpenROAD. It places one instance of every cell on these tracks, runs the detailed router's ``pin_access`` once with the cells in R0 and once in MX, and keeps the router's Via1 points whose centre lies on the grid in cell coordinates. The router does not look at the exit, so the check drops a point when a 0.20 um Metal2 wire from it, one Metal3 pitch up or down, comes closer than the Metal2 spacing to another Metal2 shape of the cell in both directions. Note that the router accepts a via whose Metal1 enclosure overhangs the pin, because the overhang is metal of the same net.

``make check-pin-access`` writes ``reports/pin_access.rpt`` with the count and the points of every signal pin in both orientations, and fails when a count is below two. ``PIN_ACCESS_LEFS`` names other LEFs, for example that of a patched layout (``make check-pin-access PIN_ACCESS_LEFS=build/lef/ls_mdcvs_en_x1.lef``).

VDDL
----

VDDL never touches a Metal1 rail. It enters each cell that uses it on one vertical Metal2 segment on the track x = 0.48 um, from y = 0.84 um to y = 2.94 um. The pin is ``USE POWER`` in the LEF and lies on Metal2 only. Inside the cell VDDL runs on Metal1 and Via1 stubs, away from the rail bands.

The segment is short on purpose. A full-height pin would cross the Metal2 pads that the power grid's via stacks put on every rail, and would end on the cell's top and bottom edges, which a row cell's abstract must not do. The chosen segment stays inside the lower half, at least 0.21 um from every rail pad.

In the block, the VDDL strap is a Metal3 wire on the track 1.68 um above the bottom of each R0 double row, or 5.88 um above it in an MX double row where the cell is flipped. It crosses every VDDL pin and no rail. A strap through the middle of the double row would lie on the VDD rail at 3.78 um, where every VDD stripe drops a via stack.

The shifter's input stage sits in its own NWell island tied to VDDL inside the shifter. Rule NW.b1 asks for 1.8 um between this island and any VDD NWell, the neighbour's included, which reaches 0.24 um into the cell. Every cell keeps VDD NWell at its edges, so no island can be shared across an edge.

In the layouts, ``template::frame {x1 x2}`` draws the island from x1 to x2 over the full NWell height. It stops the VDD NWell 1.8 um before the island on both sides, the VDD tie under the middle rail 0.24 um inside that NWell, and the pSD PMOS bands where the VDD NWell stops, so that NMOS devices can stand in the gaps. x1 and W - x2 must be at least 2.45 um, so that the VDD tie left at each cell edge keeps the minimum diffusion width and area.

VDDL tap
--------

vddl_tap2h is the landing of the VDDL strap in the block. It is 12 sites (5.76 um) wide, holds no transistor and no signal pin, and has the ports VDD, VDDL and VSS. The block flow places one in every double row, under the VDDL TopMetal1 stripe, so the stripe's via stack comes down where it can block no signal pin.

The tap carries the VDDL pin on its track, as the shifters do, and two pads centred on the strap at y = 1.68 um:

- a Metal2 pad and a Metal3 pad, both from x = 0.15 um to W - 0.15 um and from y = 1.26 um to 2.10 um,
- two Via2 arrays between them, which leave a gap around the tie's Via1,
- the Metal2 pad crossing the pin segment, so that both pads belong to VDDL.

The Metal3 pad is 5.46 um long, which leaves room for the Via3, Via4 and TopVia1 stack that the flow drops from a TopMetal1 stripe. Magic writes both pads into the LEF as VDDL port shapes, because they are connected to the labelled segment, while the GDS pin shape stays the segment alone, as the rails check asks. The pads end 0.15 um inside the cell edges, so abutted taps keep 0.30 um between their pads and no wire ends on a side. The flow puts its own Via2 on every VDDL pin that the strap crosses, so the Via2 arrays keep 0.33 um between their first cut and a Via2 centred on the pin track.

The tap also ties a VDDL NWell island of its own, drawn by ``template::frame {2.45 3.31}`` over the full NWell height. Its N+ tie has three contacts (x 2.73 to 3.03 um, y 1.99 to 2.97 um), sits 0.24 um inside the island in the lower half, clear of the VDD rail band, and reaches the Metal2 pad through a Metal1 strap and one Via1. The width follows from the island. With 2.45 um from each cell edge to the island and 0.78 um for the tie and its NW.e enclosure, the cell needs 5.68 um and so takes 12 sites.

This island ties no shifter's island. Both cells keep VDD NWell at their edges and NW.b1 asks for 1.8 um between wells of different nets, so a tap island and a shifter island can never merge across an edge. Each shifter ties its own input-stage island, and the tap's island only ties and decouples VDDL's own well (design review R11).
