CI budget
=========

CI has 60 minutes, and the machine that runs it may have only 2 cores. Each stage of ``.ci/run`` prints its wall time, and this note keeps the last measured figures beside the plan's. Only the stages that exist are measured. The others keep the plan's figure until they land.

Measured stages
---------------

The latest run is ``.ci/run`` on a clean clone of commit 4fccb8d, with subcell__fullcarry_1 in the library, in /work beside the shared folder with an empty HOME and ``taskset -c 2,3``, while a clone of the commit before it ran on two other cores. It ended with ``SIGNOFF OPEN`` (lock passed, spec open alone) and exit 0, with 977 passed and 3 xfailed (the listed misses plan:miss:dr2_input_current, plan:miss:access_off_pin_crossing and plan:miss:hd_profiles_clash), in 1,237 s. The char stage grew from 248 to 584 s, because the full carry's three corners take 248 to 258 s of ngspice each, against 170 s for the carry-mux's. The test stage grew from 307 to 409 s with the full carry's hold bench at tt, its char and sweep tests (the chosen design at tt, about 80 s) and the two-node bench tests, and signoff from 113 to 153 s with hold_fullcarry at three corners.

The run before it was ``.ci/run`` on a clean clone of commit 7f3069f in /work beside the shared folder, with an empty HOME and ``taskset -c 0,1``, which ended with ``SIGNOFF OPEN`` (lock passed, spec open alone) and exit 0, with 840 passed and 3 xfailed (the listed misses plan:miss:dr2_input_current, plan:miss:access_off_pin_crossing and plan:miss:hd_profiles_clash), in 774 s. Its test stage grew by the plugin's collection tests and the kit comparison's table of pins, and the other stages did the same work as in the run of cf5213e.

We ran ``.ci/run`` on a clean clone of commit cf5213e under /tmp with an empty HOME, on the 8-core machine held to two cores with ``taskset -c 0,1``, so that ``nproc`` gave 2 and every tool saw 2 cores, while other work used the other cores. It ended with ``SIGNOFF OPEN`` and exit 0, with 788 passed and 2 xfailed (the listed misses plan:miss:dr2_input_current and plan:miss:access_off_pin_crossing), in 780 s. No shared folder lay beside that clone, so ``signoff run`` reported its lock check as not applicable. Against the run of commit a065ef7 (500 s), the router's pin access on the 28 kit cells and the tests of the audit's inputs added 294 tests. The router's run on the kit cells took 66 s of the test stage, measured alone with ``pytest --durations`` on the same two cores, and OpenROAD's pin access on fa_2, dfrbp_1, clkinv_16 and mux4_1 takes most of it. The char, block and signoff stages did the same work as in the run of a065ef7 and took 247, 54 and 124 s against 199, 33 and 72 s, which is the spread of this machine under other load. The six-core column is the earlier run of commit fd3a40a, made at the same time as a two-core run of that commit (667 s in all), on the other six cores.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 11 11 11 10

   * - Stage
     - 6 cores, fd3a40a (s)
     - 2 cores, a065ef7 (s)
     - 2 cores, cf5213e (s)
     - 2 cores, 7f3069f (s)
     - 2 cores, 4fccb8d (s)
     - Plan, 8 cores
     - Plan, 2 cores
   * - install (venv, pip install -e .[test])
     - 19
     - 13
     - 17
     - 19
     - 15
     - 1 min
     - 2 min
   * - build (GDS, LEF and extraction of 4 cells and 1 peer)
     - 8
     - 6
     - 8
     - 8
     - 8
     - 1 min
     - 3 min
   * - char (the logic cells at 3 corners, 49 points each, two of them before 4fccb8d and three from it)
     - 147
     - 199
     - 247
     - 248
     - 584
     - 3 min
     - 10 min
   * - block (subcell_demo, 954 instances with fill)
     - 52
     - 33
     - 54
     - 51
     - 49
     - 3 min
     - 8 min
   * - audit (our library, and the hd and hs surveys)
     - 8
     - 15
     - 22
     - 28
     - 19
     - 1 min
     - 2 min
   * - test (``make test``, five hold bench runs and the router on 28 kit cells among the tests)
     - 114
     - 162
     - 308
     - 307
     - 409
     - 1 min
     - 3 min
   * - signoff (``signoff run`` whole, hold_carrymux at three corners, five faults)
     - 75
     - 72
     - 124
     - 113
     - 153
     - 15 min
     - 30 min
   * - total
     - 423
     - 500
     - 780
     - 774
     - 1237
     -
     -

The characteriser runs one ngspice process per cell and corner. On two cores the three carry-mux runs, about 140 s of ngspice each, take most of its stage, and more cores do not help past six processes. On eight free cores ``make char`` took 149 s (doc/characterisation.rst). The block's flow is short and mostly single-threaded, so its stage takes the same time on two cores as on six. The hd survey alone took 11.2 to 14.3 s on one core, 7.1 to 8.2 s with two jobs and 3.4 to 5.2 s with eight, with the severities of commit 01e558b. With the net rules of commit 30f2721 it took 11.9 to 16.1 s on one core, against 12.6 to 16.0 s for the commit before it, the two run alternately on one core (doc/audit.rst). With the seven checks it took 14.9 to 17.6 s on one core with commit 3599f4f and 12.3 to 13.5 s with commit 0305e80, in alternating runs. With commit cf5213e, whose access check holds the via's li1 pad to li.1 and li.3, it took 15.9 to 24.5 s on one loaded core, against 14.8 to 20.9 s for commit 41a5978 in alternating runs, and 20.3 to 26.1 s with commit 3975548 in five runs on one loaded core, against the plan's goal of 10 s, which is not met. doc/audit.rst (section Surveys) gives where the time goes.

The five hold bench runs of the tests, one a core, and the router's pin access on the kit cells, two runs at a time, take most of the test stage. In ``signoff run`` the spec check runs hold_carrymux at tt, ss and ss_cold, and the five faults each rebuild or audit a copy of the project.

The carry-mux sweep (``make sweep``) and the comparison with mux2_1 (``make compare``, 87 to 107 s of ngspice a corner for mux2_1) are not part of CI. The sweep's 69 runs took about 25 minutes with five jobs on the 8-core machine.

Stages still to grow
--------------------

Every stage of the plan's CI runs now. The ``signoff run`` figure of the plan is still a guess for the full library, which will add two more GDI cells and their hold benches. Each of those parts measures its own stage when it lands.
