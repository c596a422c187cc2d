Device roles
============

The modified DCVS shifter of "Low-power subthreshold to above threshold level shifters in 90 nm and 65 nm process" (Sections 3 and 3.1, Tables 1 to 3) draws every device from one of three threshold flavours: low Vt (lvt) where current at a low gate voltage matters, high Vt (hvt) where leakage matters, and standard Vt (svt) between them. SG13G2 has one thin-oxide device per polarity, sg13_lv_nmos and sg13_lv_pmos, so we draw each flavour as a channel length and let the width set each device's strength.

The lengths below were chosen from a sweep of both devices at the two CI corners. The short NMOS turns out to be the high-Vt device and the long NMOS the low-Vt one, because the kit's NMOS shows a strong reverse short-channel effect.

Sweep
-----

Each point is one ngspice run of a single kit device at W = 1 um, with source and body at 0 V and the drain at the corner's VDD (negative drain and gate voltages for the PMOS). L takes the values 0.13, 0.15, 0.18, 0.25, 0.3, 0.35, 0.4, 0.5, 0.75, 1.0, 1.5 and 2.0 um. The corners are read from ``signoff/peerrail.toml``: typ_1p20V_25C_vddl1p20 (tt, 25 C, VDD = 1.2 V) and slow_1p08V_125C_vddl1p20 (ss, 125 C, VDD = 1.08 V).

==============  =================================================================================
figure          definition
==============  =================================================================================
Vth             abs(Vgs) at which abs(Id) = 100 nA times W/L, with abs(Vds) = VDD, from a DC sweep
                of the gate in 1 mV steps, interpolated in log current between the two steps
                around the target
Ion             abs(Id) per um of W at abs(Vgs) = abs(Vds) = VDD
Ioff            drain current per um at Vgs = 0 and abs(Vds) = VDD (channel, drain junction and
                gate together)
Ioff ch         source current per um at the same bias, which is the channel alone
I(0.30)         abs(Id) per um at abs(Vgs) = 0.30 V and abs(Vds) = VDD, where the pull-downs of
                the shifter run at VDDL = 0.30 V
I(0.30)/L       the same divided by L, which is the current per um2 of gate area
I(0.15)         abs(Id) per um at abs(Vgs) = 0.15 V and abs(Vds) = VDD
I(0.30, 0.30)   abs(Id) per um at abs(Vgs) = abs(Vds) = 0.30 V, the bias of the input inverter at
                VDDL = 0.30 V
==============  =================================================================================

The tables were made by ``make -j3 study-device-roles`` at commit 0115fce with ngspice-45, one thread a run. The rule is in ``study/device_roles/device_roles.mk``, the driver is ``study/device_roles/sweep.tcl`` (it reuses the deck header and run folder of ``char/measure.tcl`` and the corner reader of ``char/config.tcl``), and the results are written to ``build/study/device_roles/sweep.csv``. A point fails, and records no number, when ngspice reports an error, when a figure or a row of the gate sweep is missing or not a finite number, or when the target current is not reached inside the sweep. ``tests/device_roles.test`` checks the extracted Vth and the currents against separate operating points.

**sg13_lv_nmos, typ_1p20V_25C_vddl1p20**

====  =====  =====  =====  =======  =======  =========  =======  =============
L     Vth    Ion    Ioff   Ioff ch  I(0.30)  I(0.30)/L  I(0.15)  I(0.30, 0.30)
um    V      uA/um  pA/um  pA/um    nA/um    nA/um2     nA/um    nA/um
====  =====  =====  =====  =======  =======  =========  =======  =============
0.13  0.379  401    23.9   22.8     92.6     713        1.42     32.9
0.15  0.353  395    32.4   31.3     159      1062       2.20     58.9
0.18  0.320  385    51.8   50.7     318      1769       4.04     124
0.25  0.275  347    105    103      775      3101       9.61     336
0.3   0.257  321    138    137      1041     3470       13.6     483
0.35  0.243  296    166    165      1226     3503       17.0     602
0.4   0.234  274    189    188      1344     3360       19.8     692
0.5   0.220  237    219    218      1449     2899       23.9     802
0.75  0.201  175    248    247      1408     1877       28.3     868
1.0   0.191  139    250    249      1270     1270       29.0     832
1.5   0.179  97.6   234    233      1027     685        27.4     721
2.0   0.173  75.3   214    213      856      428        25.2     626
====  =====  =====  =====  =======  =======  =========  =======  =============

**sg13_lv_nmos, slow_1p08V_125C_vddl1p20**

====  =====  =====  =====  =======  =======  =========  =======  =============
L     Vth    Ion    Ioff   Ioff ch  I(0.30)  I(0.30)/L  I(0.15)  I(0.30, 0.30)
um    V      uA/um  pA/um  pA/um    nA/um    nA/um2     nA/um    nA/um
====  =====  =====  =====  =======  =======  =========  =======  =============
0.13  0.366  217    176    175      179      1374       5.50     73.3
0.15  0.332  214    314    313      329      2193       10.1     138
0.18  0.293  208    608    607      639      3552       20.3     281
0.25  0.241  184    1408   1407     1313     5250       48.8     646
0.3   0.220  167    1916   1915     1595     5318       67.1     842
0.35  0.205  152    2328   2327     1746     4989       81.9     975
0.4   0.194  140    2650   2649     1814     4535       93.1     1059
0.5   0.178  119    3084   3083     1822     3643       108      1135
0.75  0.155  85.8   3490   3489     1625     2167       119      1112
1.0   0.143  67.0   3511   3510     1414     1414       116      1019
1.5   0.129  46.7   3287   3286     1109     739        104      846
2.0   0.121  35.9   3023   3022     913      456        92.6     719
====  =====  =====  =====  =======  =======  =========  =======  =============

**sg13_lv_pmos, typ_1p20V_25C_vddl1p20**

====  =====  =====  =====  =======  =======  =========  =======  =============
L     Vth    Ion    Ioff   Ioff ch  I(0.30)  I(0.30)/L  I(0.15)  I(0.30, 0.30)
um    V      uA/um  pA/um  pA/um    nA/um    nA/um2     nA/um    nA/um
====  =====  =====  =====  =======  =======  =========  =======  =============
0.13  0.383  212    42.0   41.0     97.5     750        1.95     40.6
0.15  0.388  173    24.8   23.8     71.7     478        1.27     39.5
0.18  0.388  142    15.6   14.6     57.5     319        0.892    39.5
0.25  0.380  105    9.01   8.00     47.1     189        0.601    39.6
0.3   0.375  89.8   7.27   6.26     44.0     147        0.515    39.1
0.35  0.371  78.6   6.24   5.23     41.7     119        0.460    38.1
0.4   0.367  69.9   5.55   4.54     39.7     99.3       0.419    37.0
0.5   0.362  57.4   4.67   3.66     36.4     72.8       0.362    34.6
0.75  0.355  39.6   3.56   2.55     29.7     39.6       0.276    28.8
1.0   0.351  30.2   3.00   1.99     24.9     24.9       0.225    24.2
1.5   0.347  20.5   2.40   1.39     18.5     12.3       0.164    18.1
2.0   0.345  15.4   2.09   1.08     14.7     7.33       0.129    14.4
====  =====  =====  =====  =======  =======  =========  =======  =============

**sg13_lv_pmos, slow_1p08V_125C_vddl1p20**

====  =====  =====  =====  =======  =======  =========  =======  =============
L     Vth    Ion    Ioff   Ioff ch  I(0.30)  I(0.30)/L  I(0.15)  I(0.30, 0.30)
um    V      uA/um  pA/um  pA/um    nA/um    nA/um2     nA/um    nA/um
====  =====  =====  =====  =======  =======  =========  =======  =============
0.13  0.377  121    390    290      165      1268       6.89     87.8
0.15  0.372  101    363    262      160      1067       6.49     104
0.18  0.364  83.7   335    235      156      866        6.11     119
0.25  0.351  61.8   293    192      144      578        5.40     127
0.3   0.345  52.6   271    171      136      452        4.98     123
0.35  0.341  45.9   255    154      127      363        4.62     118
0.4   0.337  40.7   242    141      119      298        4.30     112
0.5   0.332  33.2   221    120      106      211        3.79     101
0.75  0.325  22.8   189    88.7     81.1     108        2.91     78.5
1.0   0.322  17.3   171    70.3     65.3     65.3       2.36     63.6
1.5   0.318  11.7   150    49.7     46.7     31.2       1.72     45.8
2.0   0.317  8.78   139    38.4     36.3     18.1       1.36     35.6
====  =====  =====  =====  =======  =======  =========  =======  =============

What the sweep shows:

- The NMOS has a strong reverse short-channel effect, as halo implants give. Its Vth falls from 0.379 V at 0.13 um to 0.173 V at 2 um (tt), and its Ioff per um rises from 23.9 pA at 0.13 um to 250 pA at 1 um. A longer NMOS is therefore the low-Vt device here, not the high-Vt one.
- The PMOS effect is mild. Vth peaks at 0.388 V at 0.15 to 0.18 um (tt) and falls to 0.345 V at 2 um, but Ioff per um falls with L throughout, from 42.0 pA at 0.13 um to 2.09 pA at 2 um.
- At ss 125 C about 100 pA/um of the PMOS Ioff is drain junction leakage (Ioff less Ioff ch), at every L. Length cannot remove it, only width reduces it.
- I(0.30) is lower at tt 25 C than at ss 125 C at every L of both devices, so the low-Vt choice is judged at tt first.

Role mapping
------------

We judge each role by what it does in the shifter, not by Vth alone. The low-Vt pull-downs Mn1 and Mn2 and the input inverter Mn3 and Mp3 must carry the most current at a subthreshold gate voltage for their gate area. The high-Vt devices (the footers Mn5 to Mn8, the output stage Mp4 and Mn4, the pull-ups Mp1 and Mp2, and Mp9) must leak least.

===========  ========  ========  =====================================================
role         NMOS L    PMOS L    devices
===========  ========  ========  =====================================================
low Vt       0.35 um   0.13 um   Mn1, Mn2, Mn3, Mp3 (and Mp5 to Mp8, which the paper's
                                 Tables 1 and 2 draw as lvt)
standard Vt  0.18 um   0.18 um   none in our device table, kept as the middle option
high Vt      0.13 um   0.5 um    Mn4, Mn5, Mn6, Mn7, Mn8, Mp1, Mp2, Mp4, Mp9
===========  ========  ========  =====================================================

The figures of each role at W = 1 um, from the sweep above, given as tt / ss:

===========  ======  ====  ====  =============  ===========  ===========  ===========
role         device  W     L     Vth            Ion          Ioff         I(0.30)
                     um    um    V              uA/um        pA/um        nA/um
===========  ======  ====  ====  =============  ===========  ===========  ===========
low Vt       nmos    1     0.35  0.243 / 0.205  296 / 152    166 / 2328   1226 / 1746
standard Vt  nmos    1     0.18  0.320 / 0.293  385 / 208    51.8 / 608   318 / 639
high Vt      nmos    1     0.13  0.379 / 0.366  401 / 217    23.9 / 176   92.6 / 179
low Vt       pmos    1     0.13  0.383 / 0.377  212 / 121    42.0 / 390   97.5 / 165
standard Vt  pmos    1     0.18  0.388 / 0.364  142 / 83.7   15.6 / 335   57.5 / 156
high Vt      pmos    1     0.5   0.362 / 0.332  57.4 / 33.2  4.67 / 221   36.4 / 106
===========  ======  ====  ====  =============  ===========  ===========  ===========

Note that the low-Vt PMOS does not have the lowest Vth of the three. The roles follow the currents that each device must carry or block, and Vth by constant current only ranks devices of equal length.

Low-Vt NMOS, L = 0.35 um
   I(0.30)/L at tt peaks at 0.35 um (3503 nA/um2, against 3470 at 0.3 um, 3360 at 0.4 um and 713 at 0.13 um). Divided by L, I(0.15) at tt is 48.5 nA/um2 at 0.35 um against the best 49.6 at 0.4 um, and I(0.30, 0.30) is 1720 nA/um2 against the best 1730 at 0.4 um. At ss, 0.35 um gives the most I(0.15)/L and is 6% below the best I(0.30)/L (4989 against 5318 nA/um2 at 0.3 um). Below 0.35 um the rising Vth costs more than the shorter channel gains, and above it the 1/L of the area does. The price is leakage. Ioff is 166 pA/um at tt and 2.33 nA/um at ss, 7 and 13 times that of the 0.13 um device, which is the paper's lvt trade.

High-Vt NMOS, L = 0.13 um
   The minimum length has the lowest Ioff per um at both corners (23.9 and 176 pA/um), the highest Vth and the highest Ion (401 and 217 uA/um). The footers and Mn4 therefore lose no on-current for their low leakage. Lengthening an NMOS to cut leakage, as one would in most processes, does the opposite here.

Low-Vt PMOS, L = 0.13 um
   The minimum length carries the most I(0.30) per um and per um2 at both corners (97.5 nA/um and 750 nA/um2 at tt, against 71.7 and 478 at 0.15 um). At the input inverter's own bias, I(0.30, 0.30)/L is highest at tt (312 nA/um2 against 263 at 0.15 um) and 3% below the best at ss (676 against 696 nA/um2 at 0.15 um). It also has the most Ioff per um (42.0 pA/um at tt), which is what the off-biased trims Mp7 and Mp8 are for. The PMOS with the lowest Vth at tt, at 2 um, carries 6.6 times less I(0.30) per um.

High-Vt PMOS, L = 0.5 um
   Ioff per um falls with L over the whole sweep, so the choice is where to stop. Ion/Ioff at tt peaks at 0.35 to 0.4 um (12.6 million), and 0.5 um is the longest L within 5% of that peak (12.3 million). Past the peak, a device sized for a given on-current leaks more as L grows. At 0.5 um, Ioff is 4.67 pA/um at tt and 221 pA/um at ss, 9 and 1.8 times less than at 0.13 um. At ss the drain junction floor limits the gain. Mp1 and Mp2, which the shifter keeps weak, and Mp9, which only holds Y high in sleep, may go longer in the sizing search, since 2 um halves the tt Ioff again (2.09 pA/um) at a quarter of the Ion.

Standard Vt, L = 0.18 um for both
   No device of our 17 takes this role, but the sizing search may want a middle option (the paper's MDCVSLP draws Mn3 and Mp3 as svt). We take the L whose Ioff per um at tt is nearest, in log, the geometric mean of the low-Vt and high-Vt values: 63 pA/um for the NMOS and 14.0 pA/um for the PMOS, which 0.18 um meets with 51.8 and 15.6 pA/um.

Width
-----

W sets strength. The role fixes L, and each device's W is then sized for the current it must carry or, for a leaker, kept small. The per-um figures above scale with W only roughly, so the sizing search simulates every device at its own W and never scales from these tables. The table below gives the range of each figure over W = 0.15, 0.3, 1 and 4 um at the four role lengths, made by the same command (``build/study/device_roles/widths.csv``).

======  ======  ============  ============  ============  ============  ============  ============
device  L (um)  Ion tt        Ioff tt       I(0.30) tt    Ion ss        Ioff ss       I(0.30) ss
                uA/um         pA/um         nA/um         uA/um         pA/um         nA/um
======  ======  ============  ============  ============  ============  ============  ============
nmos    0.13    390 to 549    17.1 to 37.5  61.0 to 162   206 to 302    115 to 288    103 to 314
nmos    0.18    369 to 454    37.0 to 85.8  242 to 539    195 to 241    351 to 1007   388 to 1056
nmos    0.35    282 to 320    138 to 271    1114 to 1777  144 to 166    1239 to 3767  1245 to 2433
nmos    0.5     226 to 254    194 to 350    1389 to 1983  114 to 128    1702 to 4923  1417 to 2416
pmos    0.13    206 to 318    13.6 to 44.5  60.5 to 99.8  116 to 158    187 to 390    74.1 to 173
pmos    0.18    135 to 201    12.5 to 20.5  49.9 to 57.5  79.9 to 102   257 to 335    93.9 to 156
pmos    0.35    72.5 to 101   5.31 to 9.09  36.3 to 41.7  42.7 to 50.7  194 to 255    75.1 to 127
pmos    0.5     52.5 to 72.1  4.09 to 5.60  30.5 to 36.7  30.7 to 35.9  159 to 221    60.3 to 106
======  ======  ============  ============  ============  ============  ============  ============

The ranking that chose each role holds at every width and both corners. Of the lengths checked, the 0.35 um NMOS has the most I(0.30)/L and the 0.13 um NMOS the least Ioff, and the 0.13 um PMOS has the most I(0.30)/L and the 0.5 um PMOS the least Ioff. The size of the gain does change with W. At the minimum width of 0.15 um the 0.13 um PMOS leaks only 13.6 pA/um at tt and 187 pA/um at ss, so the high-Vt PMOS saves 2.4 times at tt (5.60 pA/um) and 1.2 times at ss (159 pA/um), not 9 and 1.8 times as at W = 1 um.

Shifter devices
---------------

The per-device sizes of ls_mdcvs_en_x1 are listed in ``doc/shifter.rst``.

Limits
------

- The sweep is of single-finger devices with the kit's default source and drain areas. It holds no layout parasitics, no mismatch and no fast corner.
- Every figure except I(0.30, 0.30) is taken at abs(Vds) = VDD, where DIBL helps the short devices. The pull-downs see less Vds while they fight the pull-ups.
- Vth by constant current at full Vds includes DIBL. It shows the short-channel trends, and the roles are chosen from the currents.
