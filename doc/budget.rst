CI budget
=========

CI has 60 minutes, and the machine that runs it may have only 2 cores. Each stage of ``.ci/run`` prints its wall time, and this note keeps the last measured figures beside the plan's. Only the stages that exist are measured. The others keep the plan's figure until they land.

Measured stages
---------------

We ran ``.ci/run`` on clean clones with an empty HOME and a copy of the shared folder beside the clone, on the same 8-core machine: commit fd508e4 on all cores, and commit 59f0487 held to two cores with ``taskset -c 0,1``, so that ``nproc`` gave 2 and signoff's tools saw 2 cores. The two commits differ in documents only. Both runs ended with ``SIGNOFF OPEN`` and exit 0.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Stage
     - 8 cores (s)
     - 2 cores (s)
     - Plan, 8 cores
     - Plan, 2 cores
   * - install (venv, pip install -e .[test])
     - 18
     - 18
     - 1 min
     - 2 min
   * - build (GDS, LEF and extraction of 4 cells and 1 peer)
     - 7
     - 9
     - 1 min
     - 3 min
   * - test (``make test``, four hold bench runs among the tests)
     - 77
     - 122
     - 1 min
     - 3 min
   * - signoff (``signoff run`` whole, hold_carrymux at three corners, one fault)
     - 48
     - 80
     - 15 min
     - 30 min
   * - total
     - 150
     - 229
     -
     -

The build stage now runs before the tests, because the hold bench tests need the extracted mux2_1 and subcell__inv_1. The four bench runs of the tests take most of the test stage, one a core. In ``signoff run`` on 2 cores the spec check (hold_carrymux at tt, ss and ss_cold, about a minute of ngspice each) took 53 s, and the fault input_leak, which reruns the bench at tt on a patched copy, 25 s.

The carry-mux sweep (``make sweep``) is not part of CI. Its 69 runs took about 25 minutes with five jobs on the 8-core machine.

Stages not built yet
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage
     - Plan, 8 cores
     - Plan, 2 cores
   * - characterisation (3 corners, about 30 arcs, 49 points)
     - 3 min
     - 10 min
   * - routed block (one flow run, about 60 instances)
     - 3 min
     - 8 min
   * - audit of three libraries
     - 1 min
     - 2 min

The ``signoff run`` figure of the plan is still a guess for the full library. Today's run has one bench and one fault, and no Liberty or routed block. Each of those parts measures its own stage when it lands.
