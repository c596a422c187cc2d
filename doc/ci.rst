Continuous integration
======================

``.ci/run`` installs the Debian packages the project uses, checks that the kit and the machine image's tools are present, sets an empty HOME and calls ``make test``. ``make test`` builds every view from source, runs the own checks and benches, runs the tcltest suites, prints ``signoff/pending`` and ends with ``signoff run`` on ``signoff/peerrail_vmin.toml`` and then ``signoff/peerrail.toml``. Either one failing fails CI. CI must finish within 60 minutes on a 2-core machine.

Measured run time
-----------------

We measured ``.ci/run`` on a fresh clone of commit 726e12a with a read-only copy of the shared folder beside it, pinned to two cores of this 8-core machine with ``taskset -c 0,1``. It took 17 min 9 s (1029 s), and the tcltest suites gave 271 passed, 0 failed. The run before the shifter bank, at commit c5959fb, took 13 min 11 s.

The stages below were timed in a second fresh clone of 726e12a with ``make STAGE`` in order, from an empty ``build/``, pinned to two other cores while the first run went on.

.. list-table::
   :header-rows: 1

   * - stage
     - make targets
     - time on 2 cores
   * - netlists, layouts, LEF, extraction
     - ``views extract``
     - 13 s
   * - characterisation, 2 Liberty sets, Verilog, area table
     - ``lib verilog build/doc/results_area.rst``
     - 1.6 s
   * - shifter bank, placed, routed and streamed
     - ``block``
     - 25 s
   * - own checks and benches
     - ``check-template check-rails check-klayout-lvs check-pin-access check-route-violations bench-well-leakage bench-wiring``
     - 194 s
   * - tcltest
     - ``tcltest``
     - 199 s
   * - signoff run, both configurations
     - ``signoff``
     - 597 s

The shifter bank is small. Its die is 97.92 um by 105.84 um with 164 instances, of which 138 are double-row decaps and fillers, and its GDS is 128 kB. ``make block`` takes 25 s, and signoff's routed check (the kit's DRC and a flat LVS of the block) took 123 s of the CI run, beside the other checks.

signoff still takes most of the time. Its spec check runs the shifter benches on the extracted netlists, with a bisection for the lowest converting VDDL at each corner (588 s in the CI run's peerrail configuration, with other checks beside it), and its logic check holds every vector of ls_mdcvs_en_x1 for 1 us because of the slow fall of Y (504 s). The wiring bench and the tcltest suites still simulate the schematics one run after another. The plan's budget allows 15 minutes of characterisation and 25 of sign-off, and the run is at 17 minutes of the 60.
