Physical cells
==============

fill2h_1 and decap2h_8 are the first two of the library's double-height rail cells. Both are drawn on the CoreSite2h template (see the template note) and carry no signal pin, so signoff judges them through their own DC benches in place of a logic model.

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
