Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the
specification and the plan. They worked concrete cases by hand and reported faults that
they could show. A second review of the plan followed with three more cases. Each case
below holds for the plan as first written, and the plan was changed as listed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - T_c ends at the C_hi crossing while C is still 1.15 V below vdd. A floats from
       then on and follows the rest of the rise through C_U, so T_u starts with A near
       0.3 V. Duty reads about 3 points high and the set-1 code up to 21% off.
     - serious
     - phi_n opens t_hold after the crossing, and phi_p opens t_hold after the short
       closes. t_hold is about ten time constants of phi_p charging C in set 1.
     - top prints a_start_mv and c_start_mv; cal prints A at the start of T_u in every
       set; rows duty_error and calibration_transistors
   * - 2
     - A 5 ms run holds two cycles at 5 nA, so three measured cycles are never reached.
     - serious
     - Every transient runs for a count of cycles from the bench period at the corner's
       vdd (top 5.25, sweep 3.25, states 3.5 periods).
     - row function
   * - 3
     - A 1 MHz clock gives up to 2.8% code error at 20 nA, because the one-tick errors
       of the counted intervals beat in a deterministic run.
     - serious
     - The cal testbench clocks the sequencer at 5 MHz from a digital source.
     - row calibration_transistors
   * - 4
     - Moving the charged 1 pF capacitor from set 1 to set 2 sends a floating plate to
       about twice vdd or below vss.
     - moderate
     - Five switches, break-before-make decode, moves only through park, and the cycle
       in which a move lands is discarded. A move now follows a rise of pwm, in T_l, where
       the short has already emptied the set-1 capacitor (a move after a fall pulled the
       top plate to -1.0 V). This change of the plan still needs the plan's review.
     - cal prints the highest and lowest voltage of both plates
   * - 5
     - C_U of 2.4 pF with C_L of 1.2 pF gives code 1024, which wraps to 0 in ten bits.
     - moderate
     - The code saturates at 1023.
     - row sequencer_cases (seqcases, nine skews); row calibration_model when the
       model lands
   * - 6
     - With 8 mV offset per comparator the worst of 30 samples costs 0.30 to 0.38 point
       against a 0.25 point allowance.
     - moderate
     - Offset sigma under 5 mV, with comp_n pairs of at least 6 um² and comp_p pairs of
       at least 2 um² per device.
     - row duty_error_mismatch
   * - 7
     - The sequencer's current was left out of the supply figure, and its clock kept
       running after done.
     - serious at 50 MHz
     - The clock is stopped with the kit's clock gate when done rises, and the flow's
       idle power is added in the datasheet.
     - not built yet, listed in signoff/pending
   * - 8
     - If rst_n is released in the top testbench the whole run is in set 1 and duty reads
       33.7%.
     - moderate
     - Only the cal testbench releases rst_n. Every other testbench holds the
       sequencer's outputs low.
     - rows duty_error and function
   * - 9
     - The CI time budget left out the clock's time points, the faults and the block
       configurations.
     - moderate
     - The clock stays still outside cal, faults sit on short testbenches, and the
       budget is taken from measured runs.
     - the CI wall time recorded in the README
   * - 10
     - Light 5% lower in set 1 than in sets 2 and 3 gives a code 13.6% low with valid
       high, because the formula assumes constant light across sets.
     - serious
     - Each set's light is measured by the half-cycle that the capacitor leaves alone.
       N_u1 is scaled by N_l3/N_l1 and N_l2 by N_u3/N_u2 before the subtraction, with
       N_l1 corrected for the plate parasitic of the capacitor.
     - row sequencer_cases (seqcases), with 5% light steps in sets 1, 2 and 3
   * - 11
     - Light lost in set 1 saturates N_u1 and ends the calibration with the capacitor
       still across U, so duty reads 33.3% until the next reset.
     - moderate
     - A saturated count clears cal_u and cal_l at once, before done rises.
     - row sequencer_cases (seqcases), with light lost in set 1 and in set 2
   * - 12
     - The top and sweep testbenches simulate schematics only, so wiring that drawn cells
       add on C (34 fF would cost 0.56 point) never reaches duty_error.
     - moderate
     - When a block is drawn, top, sweep and noise instantiate the extracted netlists of
       every drawn cell, built in the same CI run.
     - not built yet (no layout), listed in signoff/pending
   * - 13
     - Every whole-macro transient at tt and ff_hot stops with "timestep too small" when a
       comparator trips inside a long step. The kit's MOS model has no Newton limiting, so
       the first iterate throws the Schmitt, latch and drive nets past the rails, and
       ngspice retries the step from that iterate.
     - serious
     - Slower Schmitt loops (L = 4 um) and about 120 fF of HV gate capacitance on each
       Schmitt output, latch node, set and rn, with itl4=500 and trtol=1 in the simulator
       options. The bridges from the sequencer RTL to the kit's buffers switch in 20 ns,
       and the testbenches step every few ns while the supplies ramp.
     - rows function and function_typical at each corner, duty_error_mismatch over 30
       samples, calibration_transistors, and the sweep, states and nodes testbenches at
       each corner

One note from the first review, that the moving node on the diode side of the pair makes
the comparator's resting output level follow the node, was checked and not taken. With
the tap on the output-side device the resting level is set by the tap.

Review of the first cut
-----------------------

The first cut of the whole macro was read the same way: every leaf netlist with its
sizing notes, the levels above, the sequencer RTL, every testbench and one CI run's logs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Whole-macro transients stop in ngspice at tt and ff_hot (case 13 above).
     - serious
     - As in case 13. The whole macro now cycles at every corner and in 30 samples with
       the usual step. A fine-step reference of the top testbench (``make reference``,
       5 ns step) runs outside CI.
     - rows function, duty_error and duty_error_mismatch; ``make reference``
   * - 11
     - Leakage into A at ff_hot and 70 C is 7.25 pA against 2 pA, from the short's PMOS
       and the calcap top-to-A switch.
     - serious
     - The PMOS drains on A sit in a well of their own, held at v_hi while the short is
       off and at vdd while it is on, each in series with a PMOS in the vdd well. The
       plate switch to A is drawn with the other switches. 1.24 pA at ff_hot and 70 C,
       extracted (three attempts in doc/failures.rst).
     - row leakage_a (nodes), switches configuration rows leakage_a and leakage_c
   * - 12
     - In T_l A is shorted to C, but the nodes testbench judged only the current into C.
     - moderate
     - The T_l figure is the sum of the currents into A and C.
     - row leakage_c (nodes)
   * - 13
     - A collapsed bias core with the supply steady recovers only by leakage.
     - moderate
     - A continuous start-up (weak pull-up, sense NMOS on vbn, injector on vbp), about
       10 nA at tt.
     - row reference_recovery (startup, collapse held 5 us); the planted fault
       bias_injector_on_vbn
   * - 14
     - rst_n or a saturated count in T_u of set 1 parks the capacitor with up to vdd
       minus A across it, which drives the top plate about 0.6 V below vss.
     - moderate
     - Leaving either set, calcap releases both plates from A and C and shorts them to
       each other through a transmission gate. A ramp on a bias current holds them so,
       floating, for 11 us at tt (7 to 15 us over the corners) before the top plate's
       200k path and the bottom plate's switch take them to vss. rst_n, an abort and the
       normal moves all take this path, because the hold outlasts the decode's inputs.
       Two earlier safe states with both plates on C stopped the cal run in ngspice
       (Design failures, "Calibration run stops where the plates leave a safe state").
     - row park_plates (park testbench, rst_n falling in T_u of set 1, every corner),
       with the planted fault calcap_g5_without_hold; cal prints both plates' extremes
       over all four moves
   * - 15
     - At 50 MHz a move lands about 75 ns after pwm rises, with about 0.6 V left on the
       set-1 capacitor.
     - moderate
     - Moves wait 38 clock ticks after the synchronised rise (0.76 us at 50 MHz).
     - the Icarus bench checks every move against the rise (seqcases); ``make
       cal-top-clock`` (50 MHz, 200 nA per diode, outside CI): done and valid high,
       plates between -0.045 V and 3.435 V
   * - 16
     - The fourth state was forced with C at vdd and became T_l within nanoseconds.
     - moderate
     - The fourth state starts with C at half the supply, and the start with C at vdd is
       kept as a fifth case.
     - rows fourth_state (states) and fourth_state_high (states_high)
   * - 17
     - A 10 ns step run at ss_cold showed one reset in five ending early, with A at
       0.265 V when T_u started.
     - serious
     - A reset testbench at a 1 ns step judges A and C when T_u starts and the margin of
       A below A_hi during T_c, at every corner and in 30 samples. The top testbench at a
       5 ns step (make reference) ends every reset normally at tt, ss_cold and ff_hot.
       The early end of the first cut is numerical: a restart from .ic of every node just
       before it repeats the flip with the same options and loses it with a 1 ns step or
       trtol=1 (doc/failures.rst). The latch needs no change.
     - rows reset_a_start, reset_c_start and reset_a_margin at every corner, and the
       same three over 30 samples (reset)

Two more points of that review were weighed.

- The comparator delays and the rest of the fixed time are measured in the sweep
  testbench, which splits its measured cycle into the two ramps and four fixed times. At
  20 nA the fixed time is 2.7 to 5.4 us per cycle, three to five times the 1 us that the
  budgets assumed. Its share in the duty is minor, because the hold and the C_lo delay
  lengthen T_l while the reset and the A_hi delay lengthen the rest of the cycle, and
  near the bench duty of 43% the two nearly cancel. It moves the duty by at most 0.022
  point at any current and corner, and the comparator delays alone by at most 0.077
  point. No row needed a fix. The cancellation holds only near the bench duty, and the
  fixed time still weighs on the frequency and calibration budgets, which the model will
  show (signoff sim of the sweep testbench at tt, ss_cold and ff_hot, drawn cells
  extracted, before the A well was added).
- The calcap decode (about 60 HV devices) could move into the sequencer, which has the
  clock to order the switch enables, leaving calcap as switches behind level shifters.
  The decode stays in calcap, and has grown to about 100 HV devices with the plate
  short. The safe park cannot come from the sequencer, because rst_n clears it at once
  and its clock may be stopped while rst_n is low, so the park's hold is timed by a bias
  current in calcap. Only the plate switch to A left calcap, for the A well.

The drawn core was reviewed in the same way, from its schematics, testbenches,
measurements, RTL and configurations, with clean-clone CI runs and whole-macro runs at two
unequal ratios alongside. Its cases and fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The cal row held only by cancellation. T_l of set 1 exceeded T_l of set 3 by an
       effective 22.6 fF, while BOTTOM_PLATE still stood for the 10.8 fF of the first
       cut, and the error cancelled the uncorrected node charge (-1.1%). Landing the
       node correction with that constant would have put the code near 2.3%.
     - serious
     - The nodes testbench measures the plate term (23.5, 22.7 and 24.1 fF at tt,
       ss_cold and ff_hot, against C_x of 1015, 1115 and 918 fF as set 1 sees it) and
       the node charges, and ``make seq-params`` writes the sequencer's three constants
       from its tt run into rtl/pithue_seq_params.svh. The sequencer takes the node
       charge out of both ratios. The cal run at 20 nA gives code 681 (-0.24%). From its
       pwm edges the corrected formula gives 682.2 (-0.07%, the residual), 714.5 without
       the plate term and 674.5 without the node correction. The Icarus bench models a
       plate term and node charges that differ from the generated constants and passes
       its own to the sequencer, and the same bench with the generated constants misses
       by 3.4%. The plate term moves by 1.5 fF over the corners, but the constant is a
       fraction of C_x, whose ±10% spread turns it into about ±3 fF (±0.6% of code) at
       ss_cold and ff_hot. calibration_model carries that.
     - row calibration_transistors with every correction in; cal prints the code from
       the edges with and without each correction; seqcases; calibration_model
   * - 19
     - The reset margin was taken from the pwm fall, while A still sat at C_lo, so it
       measured the ladder.
     - moderate
     - The margin is taken from A's peak after A first falls below 0.1 V. C leaves C_lo
       0.19 us before A reaches 0.1 V, and A never rises above 0.1 V again in T_c, so the
       margin is 2.05, 1.86 and 2.25 V at tt, ss_cold and ff_hot (signoff sim of reset).
     - rows reset_a_margin and reset_a_margin_mismatch
   * - 20
     - A's own charge in T_l lengthens T_l like C's, but no testbench printed it.
     - moderate
     - The nodes testbench prints it (14.3, 14.3 and 14.4 fF at tt, ss_cold and ff_hot),
       and the sequencer's lower constant and the model include it.
     - nodes (c_a_tl_ff); calibration_transistors; the model's characterisation
   * - 21
     - The top testbench stopped at 3.75 periods, with little time to spare after its
       third measured cycle.
     - minor
     - top stops at 4.2 periods. On the present circuit the first reset ends during the
       supply ramp and C lifts A through C_U, so the first pwm rise comes 0.11, 0.21 and
       0.01 period into the run at tt, ss_cold and ff_hot, earlier than the review
       assumed. The run then holds four complete cycles at tt and ff_hot and three at
       ss_cold, whose third ends about 0.9 period before the stop.
     - rows function and function_typical
   * - 22
     - The sweep's fixed-time table, the comparator_delay bound and the top-clock cal
       came from the circuit before the A well.
     - minor
     - The sweep and ``make cal-top-clock`` were rerun on the present circuit, and the
       README gives their figures with their runs.
     - the README; the pending row comparator_delay
   * - 23
     - Whole-macro runs with the upper current several times the lower stopped with
       "timestep too small" as A crossed v_hi at tt and ff_hot, because the step followed
       the period and not the faster ramp.
     - serious
     - Every whole-macro testbench takes its longest step from the time in which the
       faster bench ramp moves 1 mV (benches/step.spice, 300 ns at 5 nA per diode, 75 ns
       at 20 nA). A ratio testbench runs the upper current at a quarter, half, twice and
       four times the lower (sum 10 nA) at every corner. Every run completes, and the
       worst duty error is 0.29 point (signoff sim of ratio).
     - rows ratio_function and ratio_duty_error at every corner and ratio
   * - 24
     - A vdd ramp longer than 10 us can start the first pwm cycles, and a calibration set
       released meanwhile, below 3.0 V, where both read wrong.
     - moderate
     - The README says when pwm is valid and when to release rst_n.
     - none
