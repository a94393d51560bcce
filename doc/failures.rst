Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix.

Ladder tap capacitor under 1 pF at the low capacitance corner
    A 26 um square cap_cmim gives 1.01 pF typical but 0.91 pF at the low corner. The ladder uses a
    28 um square, which keeps 1.06 pF there.

Bias core held at zero current with the supply up
    Without a start-up the beta multiplier stayed at femtoamperes once released with the
    supply already up, although a 10 us ramp started it by coupling. A start-up injector
    now feeds vbn while start_n is low. start_n is held low by a cap_cmim and a leakage
    device and lifted by a unit mirror once the core runs, so it draws only leakage.

Start-up slow to act on a collapse with the supply steady
    If the core collapses after start_n has risen, only leakage pulls start_n down again:
    76 ms at tt and, by extrapolation, hours at ss_cold. Widening the leakage device to
    10 um halved the tt figure. The one-shot is now replaced by a continuous start-up: a
    weak pull-up (two PMOS diodes above a 0.3 um by 10 um PMOS) lifts a node that a unit
    NMOS on vbn holds low while the core runs, and an NMOS on that node pulls vbp down
    while it does not. A single long PMOS could not be weak enough, because the kit's
    device stops at 10 um length and 0.5 um by 100 um still gave 460 nA. The branch draws
    10 nA at tt (0.7 nA at ss_cold, 37 nA at ff_hot), and the startup testbench now holds
    vbp at vdd and vbn at vss for 5 us at a steady supply. The core comes back in 2.5, 3.1
    and 1.9 us at tt, ss_cold and ff_hot, and its start from the ramp is unchanged (10.9,
    11.4 and 10.4 us), all on the schematic with `signoff sim` of the startup testbench.

Slow Schmitt input from a replica device
    The first Schmitt input stage used a 4 um² copy of the comparator mirror, which loaded
    the comparator output with 13 fF and gave up to 1.3 us of delay at 1 V/ms. A 0.3 um by
    1 um input device cut the load to 5.5 fF and the delay by about three times.

Schmitt current near its limit at ff_hot
    A 0.5 um by 4 um sink drew 285 nA at ff_hot, where the bias current doubles. Sinks and
    sources of 6 um length bring it to 175 nA at ff_hot and 85 nA at tt.

comp_p taking charge from C
    With the pair's bodies at vdd, body effect kept the common source from following C,
    and comp_p took 10.2 fF of charge from C. The pair now sits in its own n-well tied to
    the tail, which halves the charge to 4.6 fF.

comp_p offset
    A 4 um² PMOS pair with a 4 um by 4 um NMOS mirror gave 5.1 mV sigma, dominated by the
    mirror. A 6 um² pair with a 3 um by 6 um mirror gives 2.7 to 3.9 mV.

No per-device noise in .noise
    The resistor-noise check in the noise testbench failed with "RHS invalid" because
    .noise printed no per-device contributions. A points-per-summary argument of 1 and
    quoted vector names fixed it.

Too much charge on C from the comparators
    With comp_n as the C_hi comparator, the two comparators on C and the rest of the macro
    added 16.8 fF to C at tt against the 15 fF budget. The C_hi comparator is now its own
    cell, comp_hi, with a 2 um² pair, because its offset moves no swing. C then carries
    13.5 fF at ss_cold, and the reset comparator's noise rises to 147 to 172 uV.

Leakage into A above budget at ff_hot
    With A at 0 V at the start of T_u, 7.25 pA flowed into A at ff_hot and 70 C against the
    2 pA budget, through the off PMOS drains on A (the short and the calcap top-to-A
    switch). Operating points of a single device at ff, 70 C and A = 0 V show that most of
    it is gate-induced drain leakage into the well, which scales with W and grows steeply
    with the gate-to-drain voltage (vdd minus A with the gate off at vdd), and does not
    depend on the drain's area or perimeter. Longer channels (attempt 1) only cut the
    channel part, 3.3 pA at L = 1 um against 2.7 pA at L = 4 um. The narrowest device,
    0.15 um (attempt 2), halves it at four times the on-resistance. Drawing the switches
    (post-layout model setting, shorter gate overlap) brought the nodes testbench to
    5.39 pA, with the calcap switch to A, still a schematic, carrying most of it.

    Attempt 3 changed the topology. The PMOS drains on A (the short's and the plate
    switch's) now sit in a well of their own, which the switches cell holds at v_hi while
    the short is off and at vdd while it is on, from the supplies through two PMOS (weak
    on the v_hi side). Each of those PMOS is in series with a PMOS in the vdd well, whose
    p+ faces C or the top plate when they reach vdd, and an NMOS holds each middle node
    on vss while its switch is off. The plate switch to A moved from calcap into the
    drawn switches cell. A first version with the short's middle node as the well (a
    guard that followed C in T_l) added 3 fF to C, and 0.6 um wide devices in the short
    added 2 fF of channel charge, so the short's two PMOS are 0.3 um by 0.45 um. The
    extracted switches give 1.24 pA into A at ff_hot and 70 C, and the nodes testbench
    the same (signoff sim of nodes at tt, ss_cold and ff_hot at 70 C, drawn cells
    extracted), with C's charge at 13.5 to 14.4 fF against 15 fF. A rises past v_hi only
    in T_l, with the short on, so the switch leakage testbench keeps its cases with the
    short off and A above v_hi (0.95 and 0.7 vdd) out of its worst figure and prints them
    as leak_c_off_above_v_hi_pa. They stay in as a listed miss: at 0.95 vdd the A well is
    forward-biased and 0.57 uA flows at ff_hot and 70 C, a state the core never enters.

Middle nodes of off switches drifting in the nodes testbench
    The first middle nodes were left floating. In the nodes testbench one of them drifted
    by 0.75 V over 240 us while the same switches alone held it, and the coupled current
    read as 9 pA into A. ngspice's default gmin of 1 pS puts currents of that size on
    every junction in a transient, and a tighter abstol or chgtol changed nothing. The
    middle nodes are now held on vss by NMOS while their switch is off, and the nodes
    testbench runs with gmin at 1e-18 S, since its figures are a few pA.

Comparator settling read as leakage
    The nodes testbench first stepped A down from the top of its ramp to 0 V and read the
    current 30 us later. The A_hi comparator's load node then crept back towards vdd for
    hundreds of us, and its gate-drain coupling put 1.0 pA into A at ff_hot (0.18 pA at
    170 us, 0.03 pA at 870 us). Each node now moves one way only, in ramp segments with
    the leakage plateaus between them, which gives the same node charge to 0.1 fF.

Calibration capacitor pulled below vss when leaving set 1
    A move right after pwm fell discharged the capacitor, charged to minus vdd in set 1,
    through two switches and pulled the held top plate to -1.0 V. Moves now land in T_l,
    where the short between A and C has already emptied it.

Bottom plate pulled below vss when leaving set 2
    The top plate discharged through a switch as strong as the bottom plate's, and the
    bottom plate went to -0.56 V. A 200 kohm rhigh in series with the top-to-vss switch
    keeps it within 0.07 V.

Plates kicked outside the rails by charge injection
    Switches releasing or holding a plate kicked both plates 0.2 to 0.4 V outside the
    rails. Long-channel devices with static gates next to the decode outputs now limit
    those gate edges. Long-channel switches were tried first and drove gate nodes to
    -1.8 V.

Two DC solutions in the calcap decode
    A hold latch on the bottom plate had two DC solutions in set 2, and the operating
    point found 1.86 V on its gate. The hold was removed, so every input state has one
    solution.

Plate parasitic of 20 fF in set 1
    The channel capacitance of the on switches made the set-1 plate parasitic 20 fF, a 4%
    code error if left uncorrected. The switches were resized to 11 fF, and that value is
    the sequencer's BOTTOM_PLATE parameter (44 in units of 2^-12 C_x).

Icarus time reversal under d_cosim
    With the default 1 ns d_cosim delay, ngspice cut time steps after Icarus had produced
    outputs, and Icarus stopped with "time reversal". The d_cosim delay is 1 us, above the
    largest time step.

t_hold too short for set 1
    A 400 ns t_hold left C 13 mV short of vdd in sets 1 and 2 and gave a 2.7% code error,
    the case of the first review finding. t_hold must also cover charging C_x.

Leakage sweep silently back at 27 C
    A reset after `option temp=70` returned to 27 C in early leakage sweeps, so the
    temperature is now set by the testbench conditions and never inside a deck.

ngspice stalls at every edge of the t_hold ramp
    With cap_cmim as the 30 fF ramp capacitor of the t_hold delays, transient runs of the
    whole core stopped with "timestep too small" as the ramp was reset. The kit's cap_cmim
    has a 55 mohm series resistor, which puts a femtosecond time constant on the node. The
    ramp capacitors are now PMOS gate capacitors of 3 um by 2 um.

Transient runs stop with "timestep too small" at state changes
    Runs of the whole core stop at a Schmitt trigger or latch edge that falls inside a
    long time step. The kit's PSP103 model, compiled for ngspice, has no Newton limiting,
    so at such an edge the first iterates leave the rails (46 V on sh, -105 V in a Schmitt
    stack during the supply ramp) and grow down the logic chain until the model returns
    NaN. ngspice evaluates the model at its previous-iterate vector and retries the
    rejected step from there, so every retry starts from NaN and the step shrinks to
    1e-19 s. The node that ngspice names (vdd, or vbp with an ideal supply) is only the
    first one checked. This is why reltol, vntol, abstol, gmin, itl4, bypass, trtol, the
    integration method, the solver, rshunt and the impact-ionisation, gate-current and
    GIDL switches of the model changed nothing, and why any change of circuit, current or
    step moves the failure to another edge. A 5 ns step limit passed three runs of four at
    five to ten times the CPU time. The next entry gives the changes that let the whole
    macro run.

Schmitt and latch flips that Newton could not follow
    An iterate probe (a zero-current Verilog-A device that prints its node at every model
    evaluation) showed one pattern at every stop of the top testbench. A slow input, the
    t_hold ramp into its inverter or x into a Schmitt trigger, crosses its threshold inside
    a step of 100 to 300 ns. The first Newton iterate then throws the next nodes several
    volts past a rail (d1b to -4.3 V, the Schmitt output to 12 V). A stack node of the
    latch or of the Schmitt trigger is left forward-biased into its well, and Newton walks
    it back by about 30 mV an iteration. The step runs out of iterations, and the retry
    from that iterate ends in NaN. The baseline stopped in the supply ramp at 7.05 us at
    tt. Each change was judged by whole top runs at 5 nA, and all three were kept.

    - Slower loops built from real devices: the six Schmitt loop devices at L = 4 um,
      the schmitt_p input device at L = 10 um, and about 120 fF of HV gate capacitance
      on each Schmitt output, on both nodes of each latch, and on set and rn. Five of
      nine runs completed (ss_cold, ff_hot, one ff_hot sample and two of five tt
      samples). tt stopped at 6.92 ms as C fell past C_lo.
    - itl4=500, so that Newton can walk a node back from past a rail. tt, ff_hot and
      four of eight tt samples completed. One sample completed with a false cycle, in
      which phi_n opened twice in three cycles and the duty error read 10.4 points.
    - trtol=1, which keeps the step short where a node starts to bend, so that a flip
      is followed over several steps. All 36 runs completed (tt, ss_cold, ff_hot, 30 tt
      and three ff_hot mismatch samples), at 105 to 230 s of CPU each. The scratch decks
      list the devices in another order than signoff's, so their draws are not those of
      duty_error_mismatch (see the next entry). The same options on the first-cut
      circuit still stopped tt at 3.54 ms.

    As a reference, eight tt samples ran with itl4=500 and a 75 ns maximum step. Seven
    completed and one stopped in the supply ramp. The trtol=1 runs agree with them
    within 0.002 point of duty and 0.003 mV on A at the start of T_u, and the false
    cycle is gone in both, so it was made by the coarse step. These runs used scratch
    decks outside CI. The same changes made the nodes testbench run to its end at tt
    and ff_hot, where it stopped before.

Stops during the supply ramp
    The first CI run with the changes above lost one of the 30 tt samples (sample 23)
    at 5.03 us, with vdd near 1.65 V. There the N latch, the short's NOR and the phi_n
    buffer settle with every device weak, and steps of 26 ns let the first iterate throw
    the NOR's stack node to 10.6 V. A source in the top, sweep and cal testbenches that
    drives only its own resistor now puts an edge every few ns into the first 10 us, so
    ngspice steps finely while the supplies ramp. In a scratch copy of the CI deck, sample
    23 then completes with a duty error of 0.27 point. A 1000-point supply ramp did the
    same.

Sweep stops at 1 nA
    With the ramp source in place the sweep testbench stopped in its 1 nA run at tt
    (0.76 ms) and at ss_cold (1.41 ms), as the A_hi Schmitt trigger flipped inside one
    step. The step limit was period/3000, which is 2.5 us at 1 nA against 300 ns in the
    top testbench at 5 nA. The sweep now holds its steps within 300 ns at every current.
    In scratch copies of the signoff deck the 1 nA and 2 nA runs then complete at tt and
    ss_cold, at about three times the CPU time, and the CI run of commit 81d071d
    completes every current at every corner.

Calibration run stops where cal_u rises
    With the changes above the cal testbench still stopped at 430.3 us, in the step after
    the sequencer's first cal_u edge. That step was 4.2 ns long. The iterate probe showed
    the kit's buffer, the kit's level shifter (a cross-coupled pair) and the calcap decode
    cycling through the same iterates until the step failed. Two HV inverters of L = 10 um
    with 120 fF loads in front of the decode did not help (the run stopped at 430.1 us).
    The bridges between the sequencer RTL and the kit's buffers switched in 0.2 ns, so the
    whole chain flipped inside one step. With 5 ns bridge edges ngspice follows the
    buffer over several steps, and the cal run completes at tt with code 676, 0.98% from
    the bench ratio (signoff sim of commit 2819426). The buffers still give the level
    shifters a real edge.

Soft clamp inside the model makes convergence worse
    Compressing the terminal voltages above 6 V inside a scratch copy of the model lowered
    its conductance outside the rails, so the Newton steps grew and four test runs failed
    within 3 us. Limiting must act on the iteration, not on the model function.

Layout slips caught by LVS and DRC
    comp_p's vin poly strap first ran across the vref fingers, so LVS reported vin and vref
    shorted and DRC reported Gat.d three times. The vin fingers now run up one by one to a
    strap above the end caps. The switches' first substrate tap broke Act.d and then pSD.k
    and is now 0.50 um by 0.54 um.

Comparator noise that read low on the drawn cell
    A metal2 stub that took out to the cell edge put 3.6 fF on out and made the drawn
    comp_n read 92.7 uV at tt, below the schematic's 110 uV, only because of the extra
    load. Without the stub out carries about 1 fF and the drawn cells read 114, 60 and
    155 uV at tt, within 4% of the schematic.

Stale ladder cell read back by Magic
    The first ladder script saved ladder.mag into build/gds, so the copy that the layout
    fault builds read the old cell back and painted the faulty drawing over it. The
    scripts now create their cells in memory and save nothing. The EXTBlock hint was first
    written in internal units (it spread from -36 to 183 um) and is now given in microns,
    and the kit's cell generator needs a box tool that Magic has not under -dnull, so the
    kit's draw procedures are called inside cells of our own.

Leakage figures lost between operating points
    The first switch leakage testbench kept its figures in vectors that each `op` left
    behind in an older plot, so it printed nothing. The figures are now kept in control
    variables.

A kicked by the phi_n edge at the start of T_u
    At the instant phi_n crosses half the supply, A reads -1.24 mV at tt in a 1 ns step
    reset run, and -1.8 mV 5 ns later. Within about 200 ns it recovers to the straight
    line of its T_u ramp, which extrapolates to -0.73 mV at the opening. The kick comes
    from the switch's charge and from C dipping by 1 mV and recovering through phi_p. The
    reset testbench therefore takes the start levels from the line through 0.3 us and
    1 us after the opening, which is the level that sets the T_u swing. The top
    testbench still reads A at the crossing itself.

Calibration run stops where the plates leave a safe state
    Parking at reset or abort was first made to go through both plates on C (cal_u and
    cal_l high together, with two more gates in the calcap decode for break before make).
    The cal testbench at tt then stopped with "timestep too small" at 109.1 us, where the
    plates first leave that state after the release, both when both lines fell together
    (attempt 1) and when cal_u fell first and cal_l a settling time later (attempt 2). The
    decode change and the safe state were taken out again.

    In attempt 3 the decode makes the safe state itself, whatever its inputs do. Leaving
    either set, both plates are released, shorted to each other by a transmission gate
    and held so until a ramp on a bias current ends, and only then does either plate go
    to vss. With rst_n falling in T_u of set 1, the old decode took the top plate to
    -1.31 V and A to -0.35 V at tt. The new one keeps both plates within 0.036, 0.059 and
    0.033 V of the rails at tt, ss_cold and ff_hot, and A does not move (signoff sim of
    the park testbench, drawn cells extracted). In the cal run at tt the plates stay
    between -0.047 V and 3.442 V over all four moves. The entries below give the steps.

Bottom plate pushed above vdd by the move onto C
    The first form of the safe state moved the top plate from A onto C while the bottom
    plate stayed on C. Near vss the top plate's NMOS conducts strongly, while near vdd the
    bottom plate's switch conducts only through its PMOS, so the capacitor's discharge
    current lifted the bottom plate to 4.37 V at tt. Shorting the released plates to each
    other keeps that current inside the capacitor. These were runs of a scratch deck with
    the core forced into set 1 and cal_u dropped in T_u.

Plate short pulling the floating plates below vss
    With the short's transmission gate at 0.3 um by 4 um, its PMOS gate edge pulled both
    floating plates down by 0.3 V, and the top plate to -0.17 V, before the NMOS half
    turned on. At 1 um length the kick is under 0.03 V (same scratch deck).

Bottom plate pulled below vss by R1 during the short
    With R1 pulling the shorted plates to vss during the hold, the move out of set 2,
    where the top plate starts near vdd and the bottom plate at vss, took the bottom plate
    to -0.63 V at tt in the cal run. The pair's common mode has only about 25 fF, so R1's
    13 uA drags both plates down at about 0.5 V/ns, faster than the short removes the
    capacitor's charge. Holding R1 off until the short was on did not help (-0.66 V in a
    scratch deck that leaves set 2 in T_u), because the short's gate then rose slowly
    with R1's. R1 now waits for the end of the hold, and the same scratch deck keeps the
    bottom plate above -0.034 V. During the hold the shorted plates float, and in the cal
    run at tt both stay between -0.047 V and 3.442 V over all four moves.

Plates kicked below vss as the short opened
    With only R1 holding the plates, the gate edge of the short's NMOS took both plates to
    -0.20 V at tt as the short opened. The short now opens over about 0.3 us, through
    10 um series devices and 75 fF of gate capacitance on ps and psb, and only after g5
    has closed the bottom plate's switch.

Set 1 never entered with the short on o alone
    In one version the short followed o, the NOR of the four plate switches, alone.
    Entering set 1, o rises for a moment while g5 has fallen and g4 has not yet risen, and
    the short it turned on held g4 off through the interlock, so the decode stayed in park
    with cal_u high. The short now also needs ub and lb high.

Operating points with the supplies up
    The park, states, states_high, sweep, reset and nodes testbenches start with the
    supplies up and the latches set by .ic. With the new decode their operating points
    failed at tt, in different testbenches and starting states for each version of the
    decode, although ss_cold and ff_hot converged. Starting the decode's driven nets in
    park (where rst_n low holds them) was not enough on its own, and neither was a DC
    iteration limit of 1000 instead of 100 (itl1). With both, every starting state of the
    states testbench converges at tt, and so do the other testbenches at every corner.

Runs stopping at the end of the plate short
    The short first ended when a ramp of about 1 V/us (a quarter bias unit into 56 fF)
    crossed an inverter's threshold. The park testbench stopped with "timestep too small"
    at that point at ss_cold, and at tt with 50 ns steps. An iterate probe showed the
    release net dr falling by 2.5 V inside one 6 ns step, g5 rising with it, and Newton
    then throwing both plates to -8.5 V. With a 0.1 us step the ramp moved the inverter
    across most of its swing in one step. The ramp now runs at about 0.13 V/us (a 0.3 um
    by 10 um mirror of vbp into about 160 fF), and the rise of g5 is slowed by a 10 um
    series PMOS. On the way, a three-input NAND after the ramp's inverter ran away first
    in one ss_cold run, and release nets with 120 fF each were tried. The decode now takes
    the inverter's output d straight into g3 and g5.

Runs stopping in the sequencer's output buffer at the first cal_u edge
    With the new decode the park testbench at tt stopped at 254.9 us, and the cal
    testbench at 0.441 ms, both at the first cal_u edge. The iterate probe showed the
    runaway starting inside the kit's sg13g2_buf_1 that the cal_u bridge drives. After
    the bridge's 20 ns linear ramp began, ngspice took a 10 to 33 ns step across the
    buffer's flip. Linear ramps of 5, 50, 100 and 200 ns stopped at the same edge, and so
    did a 0.05 us step limit at tt. The cal_u and cal_l bridges now switch in 1 ns into an
    RC of 20 ns in front of the buffer. The curvature of that edge keeps the steps short
    through the flip, and the park testbench completes at tt, ss_cold and ff_hot. The code,
    done and valid bridges keep their linear 20 ns edges.

Calibration run stops after the moves wait for the short
    With moves 38 ticks after the synchronised rise of pwm and the drawn cells extracted,
    the cal testbench at tt stopped with "timestep too small" at 4.88 ms, near the move
    that leaves set 1. With the schematic cells it stopped there too (4.88 ms). With the
    old move timing and the extracted cells it stopped at the first cal_u edge (0.434 ms),
    and so did waits of 40 and 44 ticks (0.442 and 0.443 ms). With 38 ticks and the cal
    testbench's steps held within 0.25 us instead of 0.5 us, the run completes with code
    677, 0.83% from the bench ratio, and the plates stay between -0.07 V and 3.30 V
    (``signoff sim`` of the cal testbench on commit 020eb6b with that step).

Calibration run stops at the move that leaves set 1 with the A well
    With the plate switch to A in its own well, the cal testbench at tt stopped with
    "timestep too small" at 4.906 ms, at the cal_u edge that leaves set 1, before the level
    shifter's output moved (attempt 1, usual 0.1 us step). With 0.05 us steps it stopped
    at the first cal_u edge at 0.441 ms (attempt 2). With the bridges' edges at 20 ns
    instead of 5 ns and the usual step it completes with code 691 (1.22%), done and valid
    high and the top plate between -0.052 V and 3.317 V (attempt 3, signoff sim of the cal
    testbench at tt, drawn cells extracted).

Reset cut short by a false latch flip at a 10 ns step
    A top run of the first cut at ss_cold with a 10 ns maximum step completes, but its
    reset at 4.846 ms lasts 0.27 us instead of 1.09 us. phi_n opens with C 0.20 V below
    vdd, A starts T_u at 0.265 V, and the duty error reads 1.42 points against 0.28 at the
    usual step. Within one step of 0.96 ns the N latch falls from 3.0 V to 0.21 V while set
    and rn are low and chi is at 0.1 V. The flip is numerical. We restarted the circuit
    with .ic from all its node voltages at 4.840 ms. With the same options the restart
    flips the latch again and lands on the same values (n 0.2132 V, rn -14.02 mV) although
    chi differs, so the solver and not an input sets that state. With a 1 ns maximum step
    (gear or trap, reltol 1e-4 or 1e-5), and with a 10 ns step under trtol=1 or under
    reltol=1e-5 and chgtol=1e-16, the latch holds and the reset lasts 1.098 us. T_u then
    starts with A at -1.07 mV and C 0.65 mV below vdd, as in the other resets. At the chi
    edge the t_hold ramp is kicked by -10 mV, rn and set stay within 0.05 mV, vdd dips by
    0.1 mV and n stays above 2.9999 V. The 14 mV dip of rn comes with the flip and does not
    precede it. The latch needs no change. The testbenches run with trtol=1, and an early
    reset must be checked by a fine-step restart from .ic before it is trusted. These are
    schematic runs of the first-cut circuit at commit 0110cc6, with scratch copies of the
    top testbench deck outside CI.

CI over its time limit
    The ``.ci/run`` of 7f5d63b on a clean clone took 82 minutes on 8 cores, and the sweep
    and states testbenches at ss_cold ran out of their time there; with their limits
    raised, the next CI run was stopped at its two-hour limit. Most of the time went to
    ngspice's default sparse solver on the larger matrix of the extracted cells (top at
    tt: 854 s) and to steps that no figure needs: every sweep run powered up and
    discarded a cycle, top discarded a cycle, the supply ramp's step source forced
    about 20,000 steps of 0.5 ns, and the reset testbench ran 5 us past its last
    reading. The transient testbenches now run under KLU (top at tt: 53604 accepted
    timepoints either way and the same printed figures, in 355 s instead of 854 s, each
    beside two or three other runs), the sweep starts each run at the beginning of T_u
    with the supplies up, as the states testbench starts its own, the sweep measures its first complete cycle and top its first three
    (every complete cycle had the same duty to 0.001 point), the step source has 5 ns
    segments, the fourth state with C at vdd is a testbench of its own, and the reset
    testbench ends at 9 us. top at tt then takes 140 s, and all 30 tt mismatch samples
    complete with duty errors from 0.106 to 0.340 point, as before.

Calibration run stops under KLU
    Under KLU the cal testbench stopped with "timestep too small" at 5.27 ms (with the
    old step source) and at 0.44 ms (the first cal_u edge) with steps held within 0.25 us, and at 4.88 ms (the
    move out of set 1) within 0.15 us. Within 0.1 us, the spacing of the 5 MHz clock's
    events, it completes with code 676 in 1306 s, against 1880 s for the same run with
    the default sparse solver and 0.25 us (code 676 as well), both beside five other
    runs. The clock's events bound the step, so KLU gains less here than in top.

Calibration run at 50 MHz
    ``make cal-top-clock`` runs the cal testbench with the sequencer clocked at 50 MHz and
    200 nA per diode, so that each counted interval holds as many ticks as the 5 MHz run
    at 20 nA. With a cosim delay of 20 ns it stopped with "timestep too small" at
    0.135 ms under the default sparse solver with steps held within 0.25 us (attempt 1)
    and at 0.649 ms under KLU within 0.1 us (attempt 2). With a cosim delay of 50 ns under
    KLU (attempt 3) it completes: code 693 against 683 for the bench ratio (1.51%, with
    ten times the share of fixed time that the 20 nA run has), done and valid high, the
    top plate between -0.068 V and 3.297 V, the bottom plate between -0.064 V and
    3.415 V, and A at the start of T_u 1.74, 0.26 and 2.13 mV above vss in sets 1, 2
    and 3.

Calibration code right by cancellation
    With the A well and the drawn switches, the plate term that follows A and C in T_l of
    set 1 grew to about 23 fF, while BOTTOM_PLATE still stood for the 11 fF of the first
    cut. The cal run met its row at +1.07% only because the stale constant cancelled the
    node charge that the sequencer did not yet take out (-1.1%). The three constants
    (plate term, node charge on A in T_u, on A and C in T_l) are now measured by the
    nodes testbench and written into rtl/pithue_seq_params.svh by ``make seq-params``,
    and the sequencer subtracts the node charge from both ratios. The cal run at 20 nA on
    commit 01b4f04 (its CI run) gives code 681 (-0.24%), and the Icarus bench
    now fails when the sequencer's constants differ from the plate and node charge that
    its behavioural macro has.
