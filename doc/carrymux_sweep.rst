.. Written by benches/carrymux_sweep.py; do not edit. Schematic rows: make sweep at 0f1cf3f, 2026-12-19. Extracted rows: make sweep at 0f1cf3f, 2026-12-19.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 6 14 12 18 8

   * - Design
     - Form and sizes (W/L um)
     - Devices
     - Sites
     - Hold power at tt, pW: cell / mux2_1 (ratio)
     - Arrivals of 57 with a wrong level or an unsettled node, tt / ss / ss_cold
     - Slowest output edge, ns (mux2_1)
     - Least keeper margin, % of vdd
   * - 0
     - full, pass p lvt 0.84/1, pass n 0.65, inverter 0.84/0.42, keeper L 4
     - 10
     - 26
     - 36.9 / 12.4 (2.99)
     - 0 / 0 / 27
     - 7.84 (0.347) / 19 (0.599) / 1.05 (0.682)
     - -0.2 / -1.2 / -11.8
   * - 1
     - full, pass p lvt 0.42/1, pass n 0.65, inverter 0.84/0.42, keeper L 4
     - 10
     - 26
     - 13 / 12.4 (1.05)
     - 12 / 8 / 27
     - 2.78 (0.345) / 34.1 (0.599) / 1.89 (0.684)
     - -4.2 / -3.2 / -16.0
   * - 2
     - conditional, pass p hvt 1.68/0.15, pass n 0.65, inverter 1.68/0.42, keeper L 0.15
     - 12
     - 8
     - 11.9 / 12.4 (0.96)
     - 0 / 0 / 15
     - 2.71 (0.348) / 2.54 (0.599) / 5.66 (0.684)
     - -18.2 / -19.1 / -32.1
   * - 3
     - conditional, pass p hvt 0.84/0.15, pass n 0.65, inverter 0.84/0.42, keeper L 0.15
     - 12
     - 8
     - 12.4 / 12.4 (1)
     - 0 / 0 / 20
     - 3.73 (0.348) / 3.76 (0.599) / 4.92 (0.684)
     - -23.4 / -22.6 / -35.9
   * - 4
     - conditional, pass p lvt 0.84/1, pass n 0.65, inverter 0.84/0.42, keeper L 0.15 (n 1)
     - 12
     - 15
     - 39.6 / 12.4 (3.2)
     - 0 / 0 / 13
     - 1.42 (0.345) / 2.16 (0.599) / 8.2 (0.684)
     - -28.3 / -25.9 / -32.6
   * - 5
     - assist_down, pass p hvt 0.84/0.15, pass n 0.65, inverter 0.84/0.42, keeper L 0.15
     - 14
     - 10
     - 13.8 / 12.4 (1.12)
     - 0 / 0 / 0
     - 0.307 (0.351) / 0.869 (0.597) / 3.86 (0.677)
     - -23.4 / -22.6 / -35.9
   * - 6
     - assist_down, pass p hvt 0.84/0.15, pass n 0.65, inverter 0.42/0.84, keeper L 0.15
     - 14
     - 10
     - 14.1 / 12.4 (1.14)
     - 0 / 0 / 0
     - 0.232 (0.351) / 0.508 (0.595) / 1.75 (0.679)
     - -27.2 / -28.4 / -39.6
   * - 7
     - assist_down, pass p hvt 0.84/0.15, pass n 0.65, inverter 0.42/0.84, keeper L 1
     - 14
     - 14
     - 13.9 / 12.4 (1.13)
     - 0 / 0 / 0
     - 0.308 (0.353) / 0.618 (0.599) / 2.18 (0.679)
     - -17.6 / -18.7 / -33.0
   * - 8
     - assist_up, pass p hvt 0.84/0.15, pass n 0.65, inverter 0.84/0.42, keeper L 0.15
     - 14
     - 10
     - 13.8 / 12.4 (1.12)
     - 0 / 0 / 20
     - 3.72 (0.348) / 3.72 (0.599) / 0.388 (0.684)
     - -23.4 / -22.6 / -35.9
   * - 9
     - assist_up, pass p hvt 0.84/0.15, pass n 0.65, inverter 1.68/0.42, keeper L 0.15
     - 14
     - 10
     - 13.5 / 12.4 (1.09)
     - 0 / 0 / 24
     - 3.11 (0.348) / 3.16 (0.599) / 0.406 (0.684)
     - -22.2 / -21.2 / -35.2
   * - 10 (chosen)
     - assist_both, pass p hvt 0.42/0.15, pass n 0.42, inverter 0.42/0.42
     - 16
     - 11
     - 16.7 / 12.4 (1.35)
     - 0 / 0 / 0
     - 0.191 (0.351) / 0.302 (0.594) / 0.316 (0.678)
     - 
   * - 11
     - assist_both, pass p hvt 0.42/0.15, pass n 0.42, inverter 0.84/0.42
     - 16
     - 11
     - 15.4 / 12.4 (1.24)
     - 0 / 0 / 0
     - 0.192 (0.353) / 0.301 (0.594) / 0.321 (0.683)
     - 
   * - 12
     - assist_both, pass p hvt 0.42/0.15, pass n 0.42, inverter 0.42/0.84
     - 16
     - 11
     - 16.7 / 12.4 (1.35)
     - 0 / 0 / 0
     - 0.208 (0.352) / 0.327 (0.595) / 0.34 (0.681)
     - 
   * - 13
     - assist_both, pass p hvt 0.42/0.15, pass n 0.65, inverter 0.42/0.42
     - 16
     - 11
     - 16.7 / 12.4 (1.35)
     - 0 / 0 / 0
     - 0.192 (0.35) / 0.305 (0.595) / 0.319 (0.678)
     - 
   * - 14
     - assist_both, pass p hvt 0.42/0.15, pass n 0.65, inverter 0.84/0.42
     - 16
     - 11
     - 15.4 / 12.4 (1.24)
     - 0 / 0 / 0
     - 0.193 (0.352) / 0.295 (0.595) / 0.321 (0.681)
     - 
   * - 15
     - assist_both, pass p hvt 0.42/0.15, pass n 0.65, inverter 0.42/0.84
     - 16
     - 11
     - 16.7 / 12.4 (1.35)
     - 0 / 0 / 0
     - 0.209 (0.352) / 0.329 (0.595) / 0.341 (0.681)
     - 
   * - 16
     - assist_both, pass p hvt 0.84/0.15, pass n 0.42, inverter 0.42/0.42
     - 16
     - 11
     - 16.6 / 12.4 (1.34)
     - 0 / 0 / 0
     - 0.19 (0.351) / 0.3 (0.594) / 0.318 (0.678)
     - 
   * - 17
     - assist_both, pass p hvt 0.84/0.15, pass n 0.42, inverter 0.84/0.42
     - 16
     - 11
     - 15.2 / 12.4 (1.23)
     - 0 / 0 / 0
     - 0.183 (0.353) / 0.304 (0.594) / 0.328 (0.683)
     - 
   * - 18
     - assist_both, pass p hvt 0.84/0.15, pass n 0.42, inverter 0.42/0.84
     - 16
     - 11
     - 16.6 / 12.4 (1.34)
     - 0 / 0 / 0
     - 0.208 (0.351) / 0.323 (0.594) / 0.34 (0.681)
     - 
   * - 19
     - assist_both, pass p hvt 0.84/0.15, pass n 0.65, inverter 0.42/0.42
     - 16
     - 11
     - 16.6 / 12.4 (1.34)
     - 0 / 0 / 0
     - 0.191 (0.351) / 0.303 (0.594) / 0.32 (0.679)
     - 
   * - 20
     - assist_both, pass p hvt 0.84/0.15, pass n 0.65, inverter 0.84/0.42
     - 16
     - 11
     - 15.2 / 12.4 (1.23)
     - 0 / 0 / 0
     - 0.179 (0.353) / 0.296 (0.594) / 0.32 (0.681)
     - 
   * - 21
     - assist_both, pass p hvt 0.84/0.15, pass n 0.65, inverter 0.42/0.84
     - 16
     - 11
     - 16.6 / 12.4 (1.34)
     - 0 / 0 / 0
     - 0.209 (0.35) / 0.325 (0.594) / 0.341 (0.681)
     - 
   * - 22
     - assist_both, pass p lvt 0.84/0.35, pass n 0.65, inverter 0.84/0.42
     - 16
     - 13
     - 5.03e+03 / 12.4 (406)
     - 0 / 0 / 0
     - 0.178 (0.353) / 0.295 (0.598) / 0.317 (0.681)
     - 
   * - 10 extracted
     - assist_both, pass p hvt 0.42/0.15, pass n 0.42, inverter 0.42/0.42
     - 16
     - 11
     - 16.6 / 12.4 (1.34)
     - 0 / 0 / 0
     - 0.3 (0.349) / 0.493 (0.599) / 0.518 (0.68)
     - 
