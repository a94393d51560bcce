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
     - 0.602244
     - 0.78571451429
     - 0.38418885714
     - 0.75325140286
     - 0.73984624
   * - reset_c_start
     - mV
     - 0.12585714286
     - 0.185
     - 0.19
     - 0.21714285714
     - 0.24257142857
   * - reset_a_margin
     - V
     - 0.959015
     - 1.12039
     - 0.933408
     - 1.032043
     - 1.030687
   * - node_charge_a
     - fF
     - 14.536294175
     - 14.362202903
     - 15.030136106
     - 14.405712369
     - 14.629002845
   * - node_charge_c
     - fF
     - 14.378933795
     - 13.518399683
     - 14.262079666
     - 13.711608095
     - 14.075517619
   * - leakage_a
     - pA
     - 0.06598287
     - 0.0723163
     - 0.597344
     - 0.1765634
     - 0.176554
   * - leakage_c
     - pA
     - 0.1162507
     - 0.1296177
     - 0.242774
     - 0.1191614
     - 0.1191742
