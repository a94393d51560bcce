# PITHUE

PITHUE is a two-colour ambient-light sensor macro for the display controller of a smartwatch
chip, on IHP SG13G2 at 3.0 to 3.6 V and 0 to 70 C. It turns the two photocurrents of a stacked
p+/n-well/substrate photodiode into one self-timed PWM output. Frequency carries intensity and
the duty cycle carries the long-to-short wavelength ratio. At start-up a sequencer measures the
diode capacitance ratio with one 1 pF MIM capacitor.

The circuit discharges the two junctions alternately (vertacolor alternating discharge). With
the well C held at vdd, the upper junction charges the anode A from vss up to A_hi. A is then
shorted to the well, and the lower junction alone discharges both from vdd down to C_lo. A
reset phase brings A back to vss and C to vdd, and the cycle repeats. pwm is high while the
lower junction discharges, so its duty cycle is T_l/(T_u + T_l).

```
             vdd                                     vdd_core
              |                                          |
   +------+  +--------+   v_hi, v_lo   +--------------+  |
   | bias |--| ladder |--------------->| comp_n  A_hi |--schmitt_n--+
   +------+  +--------+                | comp_hi C_hi |--schmitt_n--+--> rs_latch N, P
      | vbn, vbp                       | comp_p  C_lo |--schmitt_p--+        |
      +------------------------------->+--------------+                    v
                                                                  drive (t_hold, ordering)
   a o------+----------------------------------------+                     |
            |   switches: phi_n (A to vss), phi_p (C to vdd), short (A to C)
   c o------+----------------------------------------+                     |
            |                                                      level_down --> pwm
         calcap (1 pF, five switches) <-- sg13g2_LevelUp <-- cal_u, cal_l <-- pithue_seq
```

## Results

The comparators (comp_n, comp_hi, comp_p), the ladder and the switches are drawn in Magic,
and every testbench of the macro simulates their extracted netlists. The other blocks are
schematics with junction areas, and the wiring between blocks is still an estimate. The
figures below come from `signoff sim` runs on commit 384bcb7 (the noise figures on
020eb6b), each named in the last column with its testbench and netlist, and the sequencer
figure from its Icarus run.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Complete cycles at 5 nA | at least 3 | 5 | 4 | 5 | top, extracted |
| Duty error at 5 nA (points) | at most 1.0 | 0.27 | 0.27 | 0.27 | top, extracted |
| Supply current at 5 nA (uA) | at most 24 at tt | 4.91 | 3.42 | 8.27 | top, extracted |
| Period at 5 nA (us) | | 1528 | 1391 | 1665 | top, extracted |
| A at the phi_n crossing, start of T_u (mV) | | -1.16 | -1.00 | -1.32 | top, extracted |
| C below vdd at the start of T_u (mV) | | 0.57 | 0.59 | 0.59 | top, extracted |
| A at the start of T_u, 1 ns step (mV) | at most 1 | 0.73 | 0.59 | 0.86 | reset, schematic |
| C below vdd at the start of T_u, 1 ns step (mV) | at most 1 | 0.23 | 0.12 | 0.33 | reset, schematic |
| Margin of A below A_hi during T_c (V) | at least 0.5 | 1.03 | 0.96 | 1.12 | reset, schematic |
| Duty spread from 1 nA to 20 nA (points) | at most 1.5 | | | 0.028 | sweep, extracted |
| Latch states that reach cycling | 4 of 4 | 4 | 4 | 4 | states, schematic |
| Fourth state started with C at vdd reaches cycling | yes | yes | yes | yes | states, schematic |
| Reference start-up (us) | at most 50 | 10.9 | 11.4 | 10.4 | startup, schematic |
| Recovery after a 5 us collapse (us) | at most 20 | 2.5 | 3.1 | 1.9 | startup, schematic |
| A_hi comparator input noise (uV rms) | at most 300 | 114 | | | noise, extracted |
| C_lo comparator input noise (uV rms) | at most 300 | 60 | | | noise, extracted |
| Reset comparator input noise (uV rms) | at most 300 | 155 | | | noise, extracted |
| Charge added to A over its swing (fF) | at most 20 | 14.4 | | 14.4 | nodes, extracted |
| Charge added to C over its swing (fF) | at most 15 | 12.7 | | 12.4 | nodes, extracted |
| Leakage into A at 70 C (pA) | at most 2 | 1.62 | 1.18 | 5.39 (missed) | nodes, extracted |
| Leakage into A and C in T_l at 70 C (pA) | at most 2 | 0.71 | 0.73 | 0.71 | nodes, extracted |
| Calibration code error at 20 nA (%) | at most 2 at tt | 0.83 | | | cal, extracted |
| Sequencer cases failed | 0 | 0 | | | seqcases, Icarus |

In 30 mismatch samples at tt the reset testbench gave A from 0.71 to 0.76 mV and C from
0.22 to 0.23 mV at the start of T_u, and a margin of at least 1.02 V (schematic). Each
drawn block is also judged alone in its own configuration:

| Block | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| comp_n | A_hi input noise (uV rms) | at most 300 | 114 | 107 | 127 |
| comp_p | C_lo input noise (uV rms) | at most 300 | 60 | 56 | 68 |
| comp_hi | reset input noise (uV rms) | at most 300 | 155 | 145 | 171 |
| ladder | larger tap error (uV) | at most 1000 | 3.9 | 3.2 | 4.7 |
| ladder | sigma of v_hi + v_lo - vdd over 30 samples (uV) | at most 1000 | 504 | | |
| switches | off-leakage into A at 70 C (pA) | at most 2 | 0.40 | 0.13 | 1.81 |
| switches | off-leakage into A and C at 70 C (pA) | at most 2 | 0.29 | 0.14 | 0.84 |

Every drawn cell has zero DRC errors and an LVS match in its configuration's `signoff run`.
The switches are simulated with the kit's post-layout model setting, whose shorter gate
overlap halves the gate-edge current of the short's PMOS into A. The leakage into A at
ff_hot is still over its limit, mostly from the calcap switch to A, and signoff/pending
lists it with every other open item.

The kit's transistor model has no Newton limiting, so ngspice needs help to follow the
Schmitt and latch flips. The Schmitt loops and the latch nodes are slowed with long
channels and HV gate capacitance, the simulator runs with itl4=500 and trtol=1, the
bridges from the sequencer RTL switch in 5 ns, and the testbenches step every few ns while
the supplies ramp. doc/failures.rst gives the attempts and their outcomes.

The cal run at 20 nA gives code 677 against 683 for the bench ratio of 1.333 (0.83%, limit
2% at tt), with done and valid high and the plates between -0.07 V and 3.30 V. A starts
T_u at -1.54, 0.20 and -1.05 mV in sets 1, 2 and 3. That run is `signoff sim` of the cal
testbench with the drawn cells extracted, on commit 020eb6b with the cal testbench's step
held within 0.25 us as committed after it. Moves wait 38 ticks after pwm rises (0.76 us at
50 MHz); no cal run at 50 MHz has been made.

A fine-step reference of the top testbench (`make reference`, 5 ns step, schematic cells,
outside CI) completed at ff_hot in about an hour and agrees with the usual step in every
measured cycle: duty 43.1296% against 43.130%, A at the phi_n crossing -1.404 mV against
-1.405 mV and C 0.638 mV against 0.636 mV below vdd. No reset ended early in it. The
reference at tt and ss_cold had not finished when these figures were written.

The `.ci/run` of commit 7f5d63b on a clean clone with an empty HOME ran for more than an
hour on 8 cores, far over the 30-minute aim. With the drawn cells extracted, the sweep at
ss_cold took 33 minutes for its 1 nA run alone and was still running at its 60-minute
limit, which is now 120 minutes. The states testbench at ss_cold, now five runs in one
deck, was still running at its 30-minute limit, which is now 90 minutes. Every other row
of that run was met or is listed in signoff/pending. The extracted ladder, with about a thousand small wiring
capacitors, is the first suspect for the slower runs.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vdd_core | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | 0 V | ground and substrate |
| a | analog | vss to vdd | photodiode p+ anode |
| c | analog | vss to vdd | photodiode n-well |
| clk | input | vdd_core | sequencer clock, 5 MHz in the cal testbench, up to 50 MHz |
| rst_n | input | vdd_core | sequencer reset, active low |
| pwm | output | vdd_core | high during T_l |
| code[9:0] | output | vdd_core | C_U/C_L times 512 |
| done | output | vdd_core | code is final |
| valid | output | vdd_core | low if a counter saturated |

## Use

The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog, Magic, Netgen, KLayout,
tclsh with tcllib, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off command. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the list in signoff/pending.

On a fresh machine, this runs the top testbench at the typical corner:

    make top

and this passes the tests (the Tcl tests of the measurement scripts, then `signoff run` on
each configuration in signoff/):

    make test

`.ci/run` installs the Debian packages that are missing, builds the netlists, the layouts
and the sequencer, prints signoff/pending and runs `make test`.

Three longer jobs run outside CI. `make reference` runs the top testbench at a 5 ns step
and at its usual step at each corner, `make crossings` runs the short testbenches at the
crossings of the supply, temperature and process ranges and writes doc/crossings.rst, and
`make pictures` renders the drawn blocks into doc/layout.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics |
| layout | Magic scripts of the drawn blocks |
| spice | the levels above the leaf cells |
| rtl | the calibration sequencer and its co-simulation wrapper |
| benches | ngspice testbenches and the photodiode bench model |
| scripts | Tcl measurements that the testbenches' post steps run, the crossings table and the layout pictures |
| tests | tcltest tests, their inputs, and the planted faults |
| signoff | the configurations, the locked limits and the pending list |
| reference | configurations of the fine-step reference and the crossings, outside CI |
| doc | design review, design failures and pictures of the drawn blocks |
