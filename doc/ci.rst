Continuous integration
======================

``.ci/run`` installs the Debian packages the project uses, checks that the kit and the machine image's tools are present, sets an empty HOME and calls ``make test``. ``make test`` builds every view from source, runs the own checks and benches, runs the tcltest suites, prints ``signoff/pending`` and ends with ``signoff run`` on ``signoff/peerrail_vmin.toml`` and then ``signoff/peerrail.toml``. Either one failing fails CI. CI must finish within 60 minutes on a 2-core machine.

Measured run time
-----------------

We measured ``.ci/run`` on fresh clones of commit 2b0e010 with a read-only copy of the shared folder beside them, on this 8-core machine, once on all cores and once pinned to two cores with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - cores
     - whole ``.ci/run``
   * - 8
     - 55 s
   * - 2
     - 78 s

The stages below were timed on two cores in the same clone with ``make STAGE`` in order, from an empty ``build/``.

.. list-table::
   :header-rows: 1

   * - stage
     - make targets
     - time on 2 cores
   * - netlists, layouts, LEF, extraction
     - ``views extract``
     - 4.7 s
   * - characterisation, 2 Liberty sets, Verilog
     - ``lib verilog``
     - 0.6 s
   * - own checks and benches
     - ``check-template check-rails bench-well-leakage``
     - 0.7 s
   * - tcltest
     - ``tcltest``
     - 31.0 s
   * - signoff run, both configurations
     - ``signoff``
     - 33.8 s

The run is short because only two cells exist. The budget in the plan allows 15 minutes of characterisation and 25 of sign-off once the shifters and the block are in.
