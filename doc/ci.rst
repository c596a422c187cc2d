Continuous integration
======================

``.ci/run`` installs the Debian packages the project uses, checks that the kit and the machine image's tools are present, sets an empty HOME and calls ``make test``. ``make test`` builds every view from source, characterises the cells, runs the own checks and benches, runs the tcltest suites, prints ``signoff/pending`` and ends with ``signoff run`` on ``signoff/peerrail_vmin.toml`` and then ``signoff/peerrail.toml``. Either one failing fails CI. CI must finish within 60 minutes on a 2-core machine.

Measured run time
-----------------

We measured ``.ci/run`` on a fresh clone of commit 428585a with a copy of the shared folder beside it, pinned to two cores of this 8-core machine with ``taskset -c 0,1``. It took 27 min 49 s (1669 s), and the tcltest suites gave 313 passed, 0 failed. The other six cores were busy at the same time with the stage timing below and the characterisation study, so the figure is an upper bound for an idle 2-core machine. The run before characterisation, at commit fdce723, took 12 min 17 s when it was measured in the same way. At commit d5fb271, which redrew ls_mdcvs_en_x1 and lengthened its characterisation window from 4 us to 12 us, the same measurement took 22 min 59 s with the other cores idle, and tcltest gave 383 passed, 0 failed.

Both shifter configurations now run every conversion from two held starts, which adds a 3 us run to every convert deck and to every converting trial of the bisection (design review W3). The physical cells, their DC benches and the second routed bank joined peerrail_vmin.toml, and ``make test`` gained the OpenSTA power check. Measured in the same way at commit 4aba788, ``.ci/run`` took 27 min 12 s (1632 s), tcltest gave 457 passed, 0 failed, and the verdicts were SIGNOFF OPEN for both configurations, each open item on ``signoff/pending``. The cold study ran on the other six cores during part of that run. Of signoff's checks, the spec check of peerrail.toml ended after 638 s and that of peerrail_vmin.toml after 159 s, each counted from the start of its own run with the other checks beside it.

The stages below were timed in a second fresh clone of 428585a with ``make STAGE`` in order, from an empty ``build/``, pinned to two other cores while the first run went on.

.. list-table::
   :header-rows: 1

   * - stage
     - make targets
     - time on 2 cores
   * - netlists, layouts, LEF, extraction
     - ``views extract``
     - 28 s
   * - characterisation, 4 Liberty sets, Verilog, area table
     - ``lib verilog build/doc/results_area.rst``
     - 275 s
   * - shifter bank, placed, routed and streamed
     - ``block``
     - 26 s
   * - own checks and benches
     - ``check-template check-rails check-klayout-lvs check-pin-access check-route-violations bench-well-leakage bench-wiring``
     - 175 s
   * - tcltest
     - ``tcltest``
     - 209 s
   * - signoff run, both configurations
     - ``signoff``
     - 932 s

Characterisation runs 14 ngspice jobs under ``make -j``, one for each arc and one for the DC states of each shifter at each corner. The A to Y arc of ls_mdcvs_en_x1 at the low VDDL is the longest job, and the physical cells take under a second.

signoff still takes most of the time. In peerrail.toml its spec check runs the shifter benches on the extracted netlists, with a bisection for the lowest converting VDDL at each corner (750 s of the run, with other checks beside it), and its logic check holds every state of ls_mdcvs_en_x1 for 20 us (648 s). peerrail_vmin.toml takes about 2.5 minutes, most of it in the conversion bench at 0.21 V and in the shorted-diode fault, which builds and judges a patched copy. The plan's budget allows 15 minutes of characterisation and 25 of sign-off, and the run is at 28 minutes of the 60.
