Crossings
=========

This file is written by scripts/crossings.tcl from the values of ``make crossings``.
The drawn cells are simulated as their extracted netlists and the other cells as
schematics. A cell with no value means the run gave none.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - ss_cold
     - ss_hot_high
     - ff_hot_low
     - tt_passives_wcs
     - tt_passives_bcs
   * - noise_a_hi
     - uV
     - 106.78104687
     - 121.37122393
     - 129.37350109
     - 110.80134682
     - 118.86362184
   * - noise_c_lo
     - uV
     - 56.111848922
     - 65.939843446
     - 69.065543695
     - 59.181457698
     - 62.255100071
   * - noise_reset
     - uV
     - 144.70739087
     - 167.15675963
     - 170.91037017
     - 151.90009441
     - 158.72676094
   * - reference_startup
     - us
     - 11.36251
     - 11.05639
     - 10.33636
     - 11.25977
     - 10.51826
   * - reference_recovery
     - us
     - 3.0844
     - 2.7532
     - 1.958
     - 2.9274
     - 2.0349
   * - reset_a_start
     - mV
     - 0.60222428571
     - 0.78572358571
     - 0.38288257143
     - 0.75322528143
     - 0.73980163571
   * - reset_c_start
     - mV
     - 0.12585714286
     - 0.185
     - 0.19
     - 0.21714285714
     - 0.24257142857
   * - reset_a_margin
     - V
     - 0.9590455
     - 1.120569
     - 0.933414
     - 1.032021
     - 1.031395
   * - node_charge_a
     - fF
     - 14.536351932
     - 14.362198547
     - 15.030136106
     - 14.405802845
     - 14.628979036
   * - node_charge_c
     - fF
     - 14.378919618
     - 13.518403604
     - 14.262125871
     - 13.711602857
     - 14.075493333
   * - leakage_a
     - pA
     - 0.06599807
     - 0.07232865
     - 0.5973384
     - 0.1765633
     - 0.1765662
   * - leakage_c
     - pA
     - 0.116228
     - 0.1295998
     - 0.2427699
     - 0.1191614
     - 0.1191696
   * - park_plates
     - V
     - 0.059238
     - 0.039214
     - 0.028663
     - 0.040376
     - 0.03201
