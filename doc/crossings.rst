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
     - 0.529837
     - 0.69890748571
     - 0.31121642857
     - 0.67368631429
     - 0.66020367143
   * - reset_c_start
     - mV
     - 0.12485714286
     - 0.184
     - 0.189
     - 0.21614285714
     - 0.24157142857
   * - reset_a_margin
     - V
     - 0.9584365
     - 1.119935
     - 0.932425
     - 1.031722
     - 1.030928
   * - node_charge_a
     - fF
     - 14.397036277
     - 14.213664158
     - 14.842948449
     - 14.265095238
     - 14.488457143
   * - node_charge_c
     - fF
     - 13.159454893
     - 12.312119208
     - 13.110004773
     - 12.527247619
     - 12.892680952
   * - leakage_a
     - pA
     - 1.180659
     - 1.181204
     - 3.262469
     - 1.624375
     - 1.624864
   * - leakage_c
     - pA
     - 0.7274578
     - 0.7485474
     - 0.7677598
     - 0.7074569
     - 0.7094728
