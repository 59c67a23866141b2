CI budget
=========

CI has 60 minutes, and the machine that runs it may have only 2 cores. Each stage of ``.ci/run`` prints its wall time, and this note keeps the last measured figures beside the plan's. Only the stages that exist are measured. The others keep the plan's figure until they land.

Measured stages
---------------

We ran ``.ci/run`` on a clean clone of commit 25c015c, with an empty HOME and a copy of the shared folder beside the clone, twice on the same 8-core machine. The second run was held to two cores with ``taskset -c 0,1``, so ``nproc`` gave 2 and signoff's tools saw 2 cores. Both runs ended with ``SIGNOFF OPEN`` and exit 0.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Stage
     - 8 cores (s)
     - 2 cores (s)
     - Plan, 8 cores
     - Plan, 2 cores
   * - install (venv, pip install -e .[test])
     - 13
     - 13
     - 1 min
     - 2 min
   * - test (``make test``, 113 tests)
     - 4
     - 3
     - 1 min
     - 3 min
   * - build (GDS, LEF and extraction of 4 cells and 1 peer)
     - 5
     - 6
     - 1 min
     - 3 min
   * - signoff (``signoff run`` whole, no fault yet)
     - 9
     - 12
     - 15 min
     - 30 min
   * - total
     - 31
     - 34
     -
     -

The install stage is mostly the download of the klayout wheel, because the clone starts without a pip cache. No apt package was missing on this machine, so the apt step did not run.

Stages not built yet
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage
     - Plan, 8 cores
     - Plan, 2 cores
   * - characterisation (2 corners, about 30 arcs, 49 points)
     - 3 min
     - 10 min
   * - routed block (one flow run, about 60 instances)
     - 3 min
     - 8 min
   * - audit of three libraries
     - 1 min
     - 2 min

The ``signoff run`` figure of the plan is still a guess for the full library. Today's run has no Liberty, bench, routed block or fault, so its 12 s on 2 cores says little about the final figure. Each of those parts measures its own stage when it lands.
