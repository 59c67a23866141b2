CI budget
=========

CI has 60 minutes, and the machine that runs it may have only 2 cores. Each stage of ``.ci/run`` prints its wall time, and this note keeps the last measured figures beside the plan's. Only the stages that exist are measured. The others keep the plan's figure until they land.

Measured stages
---------------

We ran ``.ci/run`` on a clean clone of commit 30f2721 with an empty HOME and the shared folder beside the clone, on the 8-core machine held to two cores with ``taskset -c 0,1``, so that ``nproc`` gave 2 and every tool saw 2 cores. Another clean clone ran CI on two other cores at the same time. It ended with ``SIGNOFF OPEN`` and exit 0, with 322 tests passed and 1 xfailed (the listed miss plan:miss:dr2_input_current). With the second run beside it, every stage took longer than in the two-core run of commit 01e558b (541 s in all), and the test stage, which has 44 more tests than in that run, went from 121 s to 192 s, 12 s over the plan's 3 minutes on two cores. The six-core column is the earlier run of commit fd3a40a, made at the same time as a two-core run of that commit (667 s in all), on the other six cores.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Stage
     - 6 cores, fd3a40a (s)
     - 2 cores, 30f2721 (s)
     - Plan, 8 cores
     - Plan, 2 cores
   * - install (venv, pip install -e .[test])
     - 19
     - 19
     - 1 min
     - 2 min
   * - build (GDS, LEF and extraction of 4 cells and 1 peer)
     - 8
     - 9
     - 1 min
     - 3 min
   * - char (2 logic cells at 3 corners, 49 points each)
     - 147
     - 287
     - 3 min
     - 10 min
   * - block (subcell_demo, 954 instances with fill)
     - 52
     - 57
     - 3 min
     - 8 min
   * - audit (our library, and the hd and hs surveys)
     - 8
     - 18
     - 1 min
     - 2 min
   * - test (``make test``, five hold bench runs among the tests)
     - 114
     - 192
     - 1 min
     - 3 min
   * - signoff (``signoff run`` whole, hold_carrymux at three corners, three faults)
     - 75
     - 121
     - 15 min
     - 30 min
   * - total
     - 423
     - 703
     -
     -

The characteriser runs one ngspice process per cell and corner. On two cores the three carry-mux runs, about 140 s of ngspice each, take most of its stage, and more cores do not help past six processes. On eight free cores ``make char`` took 149 s (doc/characterisation.rst). The block's flow is short and mostly single-threaded, so its stage takes the same time on two cores as on six. The hd survey alone took 11.2 to 14.3 s on one core, 7.1 to 8.2 s with two jobs and 3.4 to 5.2 s with eight, with the severities of commit 01e558b. With the net rules of commit 30f2721 it took 11.9 to 16.1 s on one core, against 12.6 to 16.0 s for the commit before it, the two run alternately on one core (doc/audit.rst).

The five hold bench runs of the tests take most of the test stage, one a core. In ``signoff run`` the spec check runs hold_carrymux at tt, ss and ss_cold, and the three faults each rebuild or audit a copy of the project.

The carry-mux sweep (``make sweep``) and the comparison with mux2_1 (``make compare``, 87 to 107 s of ngspice a corner for mux2_1) are not part of CI. The sweep's 69 runs took about 25 minutes with five jobs on the 8-core machine.

Stages not built yet
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage
     - Plan, 8 cores
     - Plan, 2 cores
   * - audit checks wells, implants, abutment and access on three libraries
     - 1 min
     - 2 min

The ``signoff run`` figure of the plan is still a guess for the full library, which will add three GDI cells, their hold benches and two more faults. Each of those parts measures its own stage when it lands.
