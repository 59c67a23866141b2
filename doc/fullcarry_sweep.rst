.. Written by benches/fullcarry_sweep.py; do not edit. Runs: make sweep-fullcarry at 9ad9e49, 2026-12-21. Extracted rows: fullcarry_sweep.py --extracted build/extracted/subcell__fullcarry_1.spice at 99b8d3a, 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 6 8 18 5 5 12 10 9 9 9 14

   * - Design
     - Form
     - Pass devices, W/L um
     - Devices
     - Sites, estimated
     - Hold power at tt, pW: cell / maj3_1 (ratio)
     - Arrivals of 57 with a wrong level or an unsettled node, tt / ss / ss_cold
     - X swing, % of vdd, tt / ss / ss_cold
     - M swing, % of vdd
     - Output swing, % of vdd
     - Slowest output edge, ns (maj3_1)
   * - 0
     - both
     - p hvt 0.42/0.15, n std 0.42/0.15
     - 24
     - 16
     - 20.99 / 12.37 (1.697)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.276 (0.408) / 0.434 (0.697) / 0.517 (0.797)
   * - 1
     - both
     - p hvt 0.84/0.15, n std 0.42/0.15
     - 24
     - 16
     - 19.59 / 12.37 (1.583)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.299 (0.411) / 0.469 (0.697) / 0.526 (0.796)
   * - 2
     - both
     - p hvt 0.84/0.15, n std 0.84/0.15
     - 24
     - 16
     - 19.84 / 12.37 (1.603)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.279 (0.412) / 0.462 (0.701) / 0.522 (0.796)
   * - 3
     - both
     - p hvt 0.42/0.15, n std 0.84/0.15
     - 24
     - 16
     - 21.24 / 12.37 (1.717)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.306 (0.407) / 0.486 (0.697) / 0.518 (0.799)
   * - 4
     - both
     - p std 0.42/0.15, n std 0.42/0.15
     - 24
     - 16
     - 56.91 / 12.37 (4.6)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.257 (0.412) / 0.426 (0.701) / 0.517 (0.802)
   * - 5
     - both
     - p lvt 0.42/0.35, n std 0.42/0.15
     - 24
     - 19
     - 1.12e+04 / 12.37 (905.3)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.31 (0.408) / 0.471 (0.7) / 0.508 (0.797)
   * - 6
     - both
     - p lvt 0.42/1, n std 0.42/0.15
     - 24
     - 21
     - 28.42 / 12.37 (2.297)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.42 (0.394) / 0.679 (0.7) / 0.716 (0.798)
   * - 7
     - both
     - p hvt 0.42/0.15, n lvt 0.42/0.15
     - 24
     - 16
     - 22.43 / 12.37 (1.813)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.26 (0.408) / 0.413 (0.698) / 0.507 (0.801)
   * - 8
     - both
     - p hvt 0.42/0.15, n lvt 0.42/0.5
     - 24
     - 18
     - 21.43 / 12.37 (1.732)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.326 (0.405) / 0.503 (0.697) / 0.517 (0.796)
   * - 9
     - both_xr
     - p hvt 0.42/0.15, n std 0.42/0.15
     - 26
     - 18
     - 25.03 / 12.37 (2.023)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.315 (0.407) / 0.512 (0.697) / 0.609 (0.796)
   * - 10
     - both_xr
     - p hvt 0.84/0.15, n std 0.42/0.15
     - 26
     - 18
     - 23.62 / 12.37 (1.909)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.32 (0.406) / 0.53 (0.697) / 0.548 (0.801)
   * - 11 (chosen)
     - both_xb
     - p hvt 0.42/0.15, n std 0.42/0.15
     - 24
     - 16, 16 drawn
     - 21.06 / 12.37 (1.702)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.284 (0.413) / 0.447 (0.7) / 0.492 (0.8)
   * - 12
     - both_xb
     - p hvt 0.84/0.15, n std 0.84/0.15
     - 24
     - 16
     - 19.55 / 12.37 (1.58)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.311 (0.409) / 0.476 (0.698) / 0.505 (0.8)
   * - 13
     - both_xb
     - p hvt 0.42/0.15, n lvt 0.42/0.15
     - 24
     - 16, 17 drawn
     - 21.06 / 12.37 (1.702)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.281 (0.41) / 0.439 (0.701) / 0.487 (0.8)
   * - 14
     - x_only
     - p hvt 0.42/0.15, n std 0.42/0.15
     - 16
     - 12
     - 151.4 / 12.37 (12.24)
     - 21 / 21 / 23
     - 100.0 / 100.0 / 100.0
     - 71.5 / 78.7 / 38.9
     - 100.0 / 100.0 / 100.0
     - 14.3 (0.408) / 21.1 (0.701) / 6.84 (0.797)
   * - 15
     - x_only
     - p lvt 0.42/0.35, n lvt 0.42/0.15
     - 16
     - 14
     - 1.12e+04 / 12.37 (905)
     - 21 / 21 / 21
     - 100.0 / 100.0 / 100.0
     - 83.9 / 81.7 / 71.1
     - 100.0 / 100.0 / 100.0
     - 0.453 (0.406) / 0.929 (0.696) / 11.2 (0.8)
   * - 16
     - m_only
     - p hvt 0.42/0.15, n std 0.42/0.15
     - 20
     - 15
     - 299.7 / 12.37 (24.23)
     - 21 / 21 / 21
     - 71.5 / 78.7 / 38.9
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.418 (0.407) / 1.4 (0.699) / 8.46 (0.798)
   * - 17
     - m_only
     - p lvt 0.42/0.35, n lvt 0.42/0.15
     - 20
     - 17
     - 4.051e+05 / 12.37 (3.275e+04)
     - 23 / 21 / 21
     - 83.9 / 81.7 / 71.1
     - 100.0 / 99.9 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.32 (0.407) / 0.77 (0.697) / 1.69 (0.798)
   * - 18
     - none
     - p hvt 0.42/0.15, n std 0.42/0.15
     - 10
     - 10
     - 7.79e+04 / 12.37 (6297)
     - 34 / 34 / 37
     - 71.5 / 78.7 / 38.9
     - 58.3 / 69.9 / 22.7
     - 100.0 / 100.0 / 0.0
     - 9.82 (0.405) / 4.76 (0.697) / 6.92 (0.801)
   * - 19
     - none
     - p hvt 0.84/0.15, n std 0.84/0.15
     - 10
     - 10
     - 2.94e+04 / 12.37 (2376)
     - 34 / 34 / 33
     - 75.5 / 81.3 / 46.2
     - 63.3 / 72.0 / 28.3
     - 100.0 / 100.0 / 0.0
     - 26.3 (0.405) / 1.37 (0.696) / 26 (0.801)
   * - 20
     - none
     - p lvt 0.42/0.35, n lvt 0.42/0.15
     - 10
     - 11
     - 4.051e+05 / 12.37 (3.275e+04)
     - 28 / 29 / 34
     - 83.9 / 81.7 / 71.1
     - 81.3 / 79.1 / 61.2
     - 100.0 / 100.0 / 100.0
     - 2.77 (0.404) / 5.07 (0.696) / 2.36 (0.799)
   * - 21
     - none
     - p lvt 0.42/0.35, n lvt 0.42/0.15, every device lvt
     - 10
     - 12
     - 4.107e+05 / 12.37 (3.32e+04)
     - 29 / 29 / 34
     - 83.9 / 81.7 / 71.1
     - 81.3 / 79.1 / 61.2
     - 100.0 / 100.0 / 100.0
     - 2.23 (0.405) / 2.6 (0.702) / 0.929 (0.797)
   * - 22
     - none
     - p lvt 0.84/0.35, n lvt 0.84/0.15, every device lvt
     - 10
     - 12
     - 4.422e+05 / 12.37 (3.574e+04)
     - 29 / 29 / 34
     - 84.4 / 82.3 / 74.0
     - 81.4 / 79.3 / 64.6
     - 100.0 / 100.0 / 100.0
     - 1.99 (0.405) / 1.93 (0.698) / 21.8 (0.801)
   * - 11 extracted
     - both_xb
     - p hvt 0.42/0.15, n std 0.42/0.15
     - 24
     - 16 (drawn)
     - 20.83 / 12.37 (1.683)
     - 0 / 0 / 0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 100.0 / 100.0 / 100.0
     - 0.497 (0.406) / 0.805 (0.696) / 0.852 (0.795)
