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

Every figure comes from a schematic simulation with junction areas and estimated wire
loads, because no block is drawn yet. The figures are from the `.ci/run` of commit 81d071d
(one whole `signoff run signoff/pithue.toml`), and the sequencer figure from its Icarus run
of the RTL.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Complete cycles at 5 nA | at least 3 | 5 | 4 | 5 | top, schematic |
| Duty error at 5 nA (points) | at most 1.0 | 0.27 | 0.27 | 0.27 | top, schematic |
| Duty error over 30 samples (points) | at most 1.0 | 0.13 to 0.36 | | | top, schematic |
| Supply current at 5 nA (uA) | at most 24 at tt | 4.90 | 3.42 | 8.23 | top, schematic |
| Period at 5 nA (us) | | 1526 | 1389 | 1663 | top, schematic |
| A at the start of T_u (mV) | | 1.24 | 1.07 | 1.41 | top, schematic |
| C below vdd at the start of T_u (mV) | | 0.62 | 0.63 | 0.64 | top, schematic |
| Duty spread from 1 nA to 20 nA (points) | at most 1.5 | 0.020 | 0.039 | 0.039 | sweep, schematic |
| Latch states that reach cycling | 4 of 4 | 4 | 4 | 4 | states, schematic |
| Calibration code error at 20 nA (%) | at most 2 at tt | 0.54 | | | cal, schematic |
| Reference start-up (us) | at most 50 | 10.9 | 11.4 | 10.4 | startup, schematic |
| A_hi comparator input noise (uV rms) | at most 300 | 110 | 104 | 123 | noise, schematic |
| C_lo comparator input noise (uV rms) | at most 300 | 59 | 55 | 67 | noise, schematic |
| Reset comparator input noise (uV rms) | at most 300 | 154 | 145 | 170 | noise, schematic |
| Charge added to A over its swing (fF) | at most 20 | 12.3 | 12.4 | 12.3 | nodes, schematic |
| Charge added to C over its swing (fF) | at most 15 | 13.0 | 13.5 | 12.7 | nodes, schematic |
| Leakage into A at 70 C (pA) | at most 2 | 1.84 | 1.28 | 7.25 (missed) | nodes, schematic |
| Leakage into C at 70 C (pA) | at most 2 | 0.76 | 1.12 | 1.14 | nodes, schematic |
| Sequencer cases failed | 0 | 0 | | | seqcases, Icarus |

The whole macro starts from the supply ramp and cycles at every corner and in every
sample. At tt the duty cycle is 43.13% against the bench-implied 42.86%. The cal run at
20 nA gives code 679 against 683 for the bench ratio of 1.333, with done and valid high.
In that run A starts T_u at 0.20 mV, -1.66 mV and 0.21 mV in sets 1, 2 and 3, and the
capacitor plates stay between -0.07 V and 3.42 V. The cal testbench runs at tt only, as
the row asks. A cal run at ff_hot, made once outside CI with `signoff sim` on the cal
deck of commit 81d071d, stopped in ngspice at 0.41 ms.

The kit's transistor model has no Newton limiting, so ngspice needs help to follow the
Schmitt and latch flips. The Schmitt loops and the latch nodes are slowed with long
channels and HV gate capacitance, the simulator runs with itl4=500 and trtol=1, the
bridges from the sequencer RTL switch in 5 ns, and the testbenches step every few ns while
the supplies ramp. doc/failures.rst gives the attempts and their outcomes. The leakage
into A at ff_hot is still over its limit, and signoff/pending lists it with every other
open item.

One whole `.ci/run` of commit 81d071d took 31 minutes of wall time on 8 cores. The
longest single run is the sweep at ss_cold, whose steps are held within 300 ns at every
photocurrent.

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
