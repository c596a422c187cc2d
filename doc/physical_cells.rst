Physical cells
==============

fill2h_1, decap2h_8 and vddl_tap2h are the first three of the library's double-height rail cells. All three are drawn on the CoreSite2h template (see the template note) and carry no signal pin, so signoff judges them through their own DC benches in place of a logic model.

fill2h_1
--------

The filler is one site wide and holds only the template: the three Metal1 rails, the substrate ties under both VSS rails, the NWell tie under the VDD rail, the NWell and the kit's pSD bands. Its extracted netlist is a single 54 aF capacitor between VDD and VSS.

Because the netlist has no device, a leakage row on it would always read 0. Its stated bench, ``benches/dc_fill.sp``, instead measures the capacitance between the rails, and the own row ``fill1_rail_cap`` holds it within 25% of the 54 aF reckoned from the drawn rails. A short, a lost rail or a stray shape moves it out of that range.

decap2h_8
---------

The decap is eight sites wide. Each half holds one NMOS gate capacitor (gate on VDD, source and drain on VSS) in the PWell band and one PMOS gate capacitor (gate on VSS, source and drain on VDD) under the middle NWell. The upper half repeats the lower one flipped about the VDD rail.

.. list-table::
   :header-rows: 1

   * - device
     - W (um)
     - L (um)
     - count
     - gate area (um2)
   * - sg13_lv_nmos
     - 0.96
     - 1.47
     - 2
     - 2.82
   * - sg13_lv_pmos
     - 1.13
     - 2.92
     - 2
     - 6.60

Thin-oxide NMOS leaks about six times more gate current per um2 than PMOS at 1.2 V (510 pA against 80 pA for 1 um2 at tt 25 C, from ``study/decap/gate_leakage.sp`` run by ngspice beside the kit's .spiceinit with PDK=ihp-sg13g2). We therefore give most of the gate area to the PMOS and keep the NMOS short, which holds the leakage per capacitance near the kit's. The gate contacts sit on poly tabs beside the diffusion, and the VDD and VSS straps share columns with the source and drain contacts of the same net.

vddl_tap2h
----------

The tap's layout, its strap pads and its VDDL island are described in the template note. Its extracted netlist holds no device, only three capacitors: 1046 aF between VDDL and VSS, 447 aF between VDD and VSS and 172 aF between VDDL and VDD. The bench ``benches/dc_tap.sp`` drives VDDL of one instance and VDD of another by AC at 1 MHz, with the other supplies held, so one run gives the capacitance of VDDL against both rails, its two parts and the capacitance between VDD and VSS.

The own row ``tap_vddl_cap`` holds the capacitance of VDDL against VDD and VSS within 25% of 1234 aF. We reckon that value from the drawn VDDL metal with the area and fringe coefficients of the kit's Magic extraction tech, and add the VDD rail where it crosses the island.

.. list-table::
   :header-rows: 1

   * - shape
     - drawn
     - capacitance (aF)
   * - Metal2 pad and pin
     - 4.838 um2 at 18.18 aF/um2, 15.12 um of edge at 34.80 aF/um
     - 614
   * - Metal3 pad, which lies on the Metal2 pad
     - 12.60 um of edge at 31.35 aF/um
     - 395
   * - Metal1 tie strap
     - 0.341 um2 at 35.02 aF/um2, 3.32 um of edge at 39.59 aF/um
     - 143
   * - VDD rail over the island
     - 0.378 um2 at 35.02 aF/um2, 1.72 um of edge at 39.59 aF/um
     - 81
   * - total
     -
     - 1234

A lost pad, a short to a rail or a stray shape moves the figure out of the row's range of 925 to 1540 aF. The row holds the total and not the part towards VSS, because Magic spreads each edge's fringe over a halo of 8 um, and counting the fringe over the VDD NWell as VDD's overstates the coupling to VDD by half. ``tests/benches.test`` compares the bench with this reckoning and with the extracted capacitors.

.. list-table::
   :header-rows: 1

   * - figure (aF)
     - typ_1p20V_25C_vddl1p20
     - slow_1p08V_125C_vddl1p20
     - limit
   * - VDDL against VDD and VSS
     - 1217.8
     - 1217.8
     - 925 to 1540
   * - VDDL to VSS
     - 1046.2
     - 1046.2
     -
   * - VDDL to VDD
     - 171.6
     - 171.6
     -
   * - VDD to VSS
     - 446.7
     - 446.7
     -

These figures come from ``signoff sim signoff/peerrail.toml dc_tap`` on the extracted netlist, run before the tap was committed.

Results
-------

The figures below come from ``make test`` at commit 4fe4b91, in the benches ``dc_decap`` and ``dc_fill`` on the extracted netlists. sg13g2_decap_8 is simulated in the same run from signoff's extraction of the kit's layout.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C_vddl1p20
     - slow_1p08V_125C_vddl1p20
     - limit
   * - decap2h_8 capacitance (fF)
     - 117.4
     - 112.0
     -
   * - sg13g2_decap_8 capacitance (fF)
     - 35.71
     - 34.09
     -
   * - capacitance per area against sg13g2_decap_8
     - 1.439
     - 1.437
     - at least 1.0 (stretch 1.2)
   * - decap2h_8 leakage at 1.2 V (pA)
     - 1913
     - 945.8
     -
   * - sg13g2_decap_8 leakage at 1.2 V (pA)
     - 654.5
     - 321.7
     -
   * - leakage per capacitance against sg13g2_decap_8
     - 0.889
     - 0.895
     - at most 1.2
   * - fill2h_1 capacitance between the rails (aF)
     - 54.3
     - 54.3
     - 40 to 67

Capacitance is measured twice in the deck, as charge over a 20 mV step around the corner's supply and by AC at 1 MHz. The two agree within 0.01%. Leakage is the DC supply current at 1.2 V at both corners, as the rows state. The Liberty leakage of decap2h_8 (2296 pW typical, 574 pW slow, at each corner's own supply) comes from a separate operating point in ``char/`` and is compared in ``tests/char.test`` with a DC sweep.

NWell junction leakage
----------------------

Magic's extraction of the kit writes no well diode, so the NWell to substrate junction of a cell without devices is not in its netlist (design review R8). ``benches/well_leakage.py`` estimates it from the drawn NWell area and perimeter, with the area and perimeter saturation currents of the kit's ``ddnwpsub`` diode (``dsub_mod`` and ``dsubedge0_mod`` in the ngspice diode models) at 1.2 V reverse bias. That diode was fitted on an NWell over the buried n-layer, so for a plain NWell the figure is an estimate.

.. list-table::
   :header-rows: 1

   * - fill2h_1
     - 25 C
     - 125 C
   * - NWell area (um2)
     - 3.898
     - 3.898
   * - NWell perimeter (um)
     - 10.04
     - 10.04
   * - junction leakage (fA)
     - 0.166
     - 38300

The perimeter term dominates at both temperatures. ``tests/benches.test`` compares the script with a hand calculation from the same parameters.

vddl_tap2h holds three NWell regions: the VDD NWell at its two edges, each piece reaching 0.24 um past its edge, and the VDDL island between them. The script biases every region at 1.2 V, which is also VDDL at both CI corners, and prints their sum (``make bench-well-leakage``, run before the tap was committed). The split below is read from the per-region lines of the same run's ngspice log.

.. list-table::
   :header-rows: 1

   * - vddl_tap2h
     - area (um2)
     - perimeter (um)
     - leakage at 25 C (fA)
     - leakage at 125 C (fA)
   * - VDD NWell, both pieces
     - 7.227
     - 19.80
     - 0.327
     - 75300
   * - VDDL island
     - 3.492
     - 9.84
     - 0.162
     - 37400
   * - sum
     - 10.72
     - 29.64
     - 0.489
     - 112700
