Crossings
=========

``make crossings`` runs the short testbenches of the blocks at the crossings of the
supply, temperature and process ranges and writes this file from their values with
scripts/crossings.tcl. Its first run, on commit 020eb6b with the drawn cells extracted,
was stopped before the end to free the machine for CI. The startup and noise testbenches
had completed at every crossing, and their figures are typed in below from the run logs.
The nodes and reset testbenches were not run to the end, so the crossings stay open in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up (us)
     - Recovery (us)
     - A_hi noise (uV)
     - C_lo noise (uV)
     - Reset noise (uV)
   * - ss, 3.0 V, 0 C (ss_cold)
     - 11.4
     - 3.1
     - 107
     - 56
     - 145
   * - ss, 3.6 V, 70 C
     - 11.1
     - 2.8
     - 121
     - 66
     - 167
   * - ff, 3.0 V, 70 C
     - 10.3
     - 2.0
     - 129
     - 69
     - 171
   * - tt, passives wcs
     - 11.3
     - 2.9
     - 111
     - 59
     - 152
   * - tt, passives bcs
     - 10.5
     - 2.0
     - 119
     - 62
     - 159

Every figure meets its row (start-up at most 50 us, recovery at most 20 us, noise at most
300 uV). The switches alone were also run with ``signoff sim`` at ff and 70 C with a 3.0 V
supply, where the off-leakage into A is 1.26 pA and into A and C in T_l 0.72 pA
(extracted).
