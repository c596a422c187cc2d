.. Written by study/characterisation/study.tcl from the runs of make study-characterisation

Time step
---------

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - arc
     - largest change of a delay or slew
     - where (edge, table, slew, load)
     - largest change of an energy
   * - ls_mdcvs_en_x1
     - typ_1p20V_25C_vddl1p20
     - A to Y
     - 0.31%
     - fall transition, 20e-9 s, 80e-15 F
     - 0.09%
   * - ls_mdcvs_en_x1
     - typ_1p20V_25C_vddl1p20
     - EN to Y
     - 0.10%
     - fall delay, 20e-9 s, 10e-15 F
     - 0.63%
   * - ls_dcvs_x1
     - typ_1p20V_25C_vddl1p20
     - A to Y
     - 0.06%
     - rise transition, 6e-9 s, 80e-15 F
     - 0.17%
   * - ls_mdcvs_en_x1
     - slow_1p08V_125C_vddl1p20
     - A to Y
     - 0.32%
     - fall transition, 0.1e-9 s, 2e-15 F
     - 0.11%
   * - ls_mdcvs_en_x1
     - slow_1p08V_125C_vddl1p20
     - EN to Y
     - 0.13%
     - fall delay, 20e-9 s, 2e-15 F
     - 0.63%
   * - ls_dcvs_x1
     - slow_1p08V_125C_vddl1p20
     - A to Y
     - 0.05%
     - rise transition, 20e-9 s, 20e-15 F
     - 0.14%
   * - ls_mdcvs_en_x1
     - typ_1p20V_25C_vddl0p21
     - A to Y
     - 0.32%
     - fall transition, 1e-9 s, 80e-15 F
     - 0.40%
   * - ls_mdcvs_en_x1
     - typ_1p20V_25C_vddl0p21
     - EN to Y
     - 0.17%
     - fall delay, 20e-9 s, 10e-15 F
     - 0.62%
   * - ls_mdcvs_en_x1
     - slow_1p08V_125C_vddl0p21
     - A to Y
     - 0.25%
     - fall transition, 1e-9 s, 40e-15 F
     - 0.10%
   * - ls_mdcvs_en_x1
     - slow_1p08V_125C_vddl0p21
     - EN to Y
     - 0.17%
     - fall delay, 20e-9 s, 2e-15 F
     - 0.62%

Hold before the edge
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - edge of Y
     - delay from the operating point (ns)
     - after 1 us
     - after 2 us
     - after 5 us
     - after 10 us
     - after 20 us
   * - typ_1p20V_25C_vddl1p20
     - rise
     - 2.81
     - -5.4%
     - -3.3%
     - -1.2%
     - -0.5%
     - -0.2%
   * - typ_1p20V_25C_vddl1p20
     - fall
     - 110.14
     - -7.4%
     - -4.8%
     - -2.0%
     - -0.7%
     - -0.1%
   * - slow_1p08V_125C_vddl1p20
     - rise
     - 7.94
     - -2.9%
     - -0.7%
     - -0.0%
     - -0.1%
     - -0.1%
   * - slow_1p08V_125C_vddl1p20
     - fall
     - 249.00
     - -4.2%
     - -1.3%
     - -0.1%
     - -0.0%
     - -0.0%
   * - typ_1p20V_25C_vddl0p21
     - rise
     - 104.13
     - -54.9%
     - -28.7%
     - -11.4%
     - -3.3%
     - -0.3%
   * - typ_1p20V_25C_vddl0p21
     - fall
     - 927.57
     - -16.4%
     - -9.2%
     - -4.1%
     - -1.4%
     - -0.3%
   * - slow_1p08V_125C_vddl0p21
     - rise
     - 20.85
     - -2.1%
     - -0.5%
     - -0.0%
     - -0.0%
     - -0.0%
   * - slow_1p08V_125C_vddl0p21
     - fall
     - 359.07
     - -3.7%
     - -1.1%
     - -0.1%
     - -0.0%
     - -0.0%
