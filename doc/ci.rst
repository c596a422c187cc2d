Continuous integration
======================

``.ci/run`` installs the Debian packages the project uses, checks that the kit and the machine image's tools are present, sets an empty HOME and calls ``make test``. ``make test`` builds every view from source, runs the own checks and benches, runs the tcltest suites, prints ``signoff/pending`` and ends with ``signoff run`` on ``signoff/peerrail_vmin.toml`` and then ``signoff/peerrail.toml``. Either one failing fails CI. CI must finish within 60 minutes on a 2-core machine.

Measured run time
-----------------

We measured ``.ci/run`` on fresh clones of commit 6e143a2 with a read-only copy of the shared folder beside them, on this 8-core machine, once on all cores and once pinned to two cores with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - cores
     - whole ``.ci/run``
   * - 8
     - 7 min 7 s
   * - 2
     - 8 min 6 s

The stages below were timed on two cores in the same clone with ``make STAGE`` in order, from an empty ``build/``.

.. list-table::
   :header-rows: 1

   * - stage
     - make targets
     - time on 2 cores
   * - netlists, layouts, LEF, extraction
     - ``views extract``
     - 5.5 s
   * - characterisation, 2 Liberty sets, Verilog
     - ``lib verilog``
     - 1.1 s
   * - own checks and benches
     - ``check-template check-rails bench-well-leakage bench-wiring``
     - 155 s
   * - tcltest
     - ``tcltest``
     - 127 s
   * - signoff run, both configurations
     - ``signoff``
     - 270 s

Most of the time now goes to the shifters' benches. The wiring bench runs its eight ngspice runs one after another, the tcltest suites simulate the schematics at 1.2 V, and signoff holds the shifters' spec rows to their schematics, with a bisection for the lowest converting VDDL at each corner (about 4 minutes of the signoff stage). Eight cores gain little, since these runs are sequential. The plan's budget allows 15 minutes of characterisation and 25 of sign-off once the layouts and the block are in.
