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

A pwm cycle is valid only if it starts (pwm rises) after vdd has settled within 3.0 to
3.6 V. While vdd ramps, C lifts A through C_U. With a ramp slower than the testbenches'
10 us, the first one or two cycles after power-up therefore start with vdd below its
range, and their duty is wrong.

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
            |   switches: phi_n (A to vss), phi_p (C to vdd), short, plate to A
   c o------+----------------------------------------+                     |
            |                                                      level_down --> pwm
         calcap (1 pF, four switches, plate short) <-- sg13g2_LevelUp <-- cal_u, cal_l <-- pithue_seq
```

## Results

The comparators (comp_n, comp_hi, comp_p), the ladder and the switches are drawn in Magic,
and every testbench of the macro simulates their extracted netlists. The other blocks are
schematics with junction areas, and the wiring between blocks is still an estimate. The
figures below come from the `.ci/run` of commit 01b4f04 on a clean clone (`signoff run`
of signoff/pithue.toml), each named in the last column with its testbench; "extracted"
means the drawn cells extracted and the rest as schematics, and "model" means the
real-number model with parameters from extracted block runs at the same corner. The
sequencer figure is from its Icarus run.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Complete cycles at 5 nA in 4.2 periods | at least 3 | 4 | 3 | 4 | top, extracted |
| Duty error at 5 nA (points) | at most 1.0 | 0.29 | 0.30 | 0.28 | top, extracted |
| Supply current at 5 nA (uA) | at most 24 at tt | 4.91 | 3.42 | 8.27 | top, extracted |
| Period at 5 nA (us) | | 1528 | 1391 | 1665 | top, extracted |
| A at the phi_n crossing, start of T_u, worst cycle (mV) | | -1.25 | -1.09 | -1.42 | top, extracted |
| C below vdd at the start of T_u, worst cycle (mV) | | 0.63 | 0.64 | 0.65 | top, extracted |
| A at the start of T_u, 1 ns step (mV) | at most 1 | 0.75 | 0.60 | 0.87 | reset, extracted |
| C below vdd at the start of T_u, 1 ns step (mV) | at most 1 | 0.23 | 0.12 | 0.33 | reset, extracted |
| Margin of A below A_hi during T_c, once A is below 0.1 V (V) | at least 0.5 | 2.05 | 1.86 | 2.25 | reset, extracted |
| Duty spread from 1 nA to 20 nA (points) | at most 1.5 | 0.017 | 0.036 | 0.013 | sweep, extracted |
| Worst duty error over the four ratios (points) | at most 1.0 | 0.27 | 0.29 | 0.25 | ratio, extracted |
| Fewest complete cycles over the four ratios | at least 3 | 3 | 3 | 3 | ratio, extracted |
| Latch states that reach cycling | 4 of 4 | 4 | 4 | 4 | states, extracted |
| Fourth state started with C at vdd reaches cycling | yes | yes | yes | yes | states_high, extracted |
| Reference start-up (us) | at most 50 | 10.9 | 11.4 | 10.4 | startup, schematic |
| Recovery after a 5 us collapse (us) | at most 20 | 2.5 | 3.1 | 1.9 | startup, schematic |
| A_hi comparator input noise (uV rms) | at most 300 | 114 | 107 | 127 | noise, extracted |
| C_lo comparator input noise (uV rms) | at most 300 | 60 | 56 | 68 | noise, extracted |
| Reset comparator input noise (uV rms) | at most 300 | 155 | 145 | 171 | noise, extracted |
| Charge added to A over its swing (fF) | at most 20 | 14.5 | 14.5 | 14.6 | nodes, extracted |
| Charge added to C over its swing (fF) | at most 15 | 13.9 | 14.4 | 13.5 | nodes, extracted |
| Charge of A over the T_l swing (fF) | | 14.3 | 14.3 | 14.4 | nodes, extracted |
| Plate term in T_l of set 1 (fF) | | 23.5 | 22.7 | 24.1 | nodes, extracted |
| Capacitor as set 1 sees it in T_u (fF) | | 1015 | 1115 | 918 | nodes, extracted |
| Leakage into A at 70 C (pA) | at most 2 | 0.18 | 0.07 | 1.24 | nodes, extracted |
| Leakage into A and C in T_l at 70 C (pA) | at most 2 | 0.12 | 0.12 | 0.50 | nodes, extracted |
| Calibration code error at 20 nA (%) | at most 2 at tt | 0.24 | | | cal, extracted |
| Frequency against light, 200 pA to 20 nA, leakage at 70 C (%) | at most 3 | 0.87 | 1.20 | 0.58 | model |
| Frequency against light up to 200 nA (%) | stretch, at most 3 | 9.7 | 12.9 | 6.6 | model |
| Calibration code error at 5 nA, nine skews (%) | at most 2 | 0.29 | 1.07 | 0.31 | model |
| Model duty against the transistors at 5 nA (points) | at most 0.5 | 0.0003 | 0.0005 | 0.0031 | model and top |
| Plates outside vss to vdd after rst_n falls in T_u of set 1 (V) | at most 0.3 | 0.036 | 0.059 | 0.033 | park, extracted |
| Sequencer cases failed | 0 | 0 | | | seqcases, Icarus |

In 30 mismatch samples at tt (same CI run) the duty error ran from 0.131 to 0.364 point,
and the reset testbench gave A from 0.74 to 0.77 mV and C from 0.22 to 0.23 mV at the
start of T_u, and a margin of at least 2.05 V. The margin is read from A's peak after A
first falls below 0.1 V. C leaves C_lo about 0.19 us before A gets there, and A never
rises above 0.1 V again during T_c. Each drawn block is also judged alone in
its own configuration, extracted (same CI run):

| Block | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| comp_n | A_hi input noise (uV rms) | at most 300 | 114 | 107 | 127 |
| comp_p | C_lo input noise (uV rms) | at most 300 | 60 | 56 | 68 |
| comp_hi | reset input noise (uV rms) | at most 300 | 155 | 145 | 171 |
| ladder | larger tap error (uV) | at most 1000 | 3.9 | 3.2 | 4.7 |
| ladder | sigma of v_hi + v_lo - vdd over 30 samples (uV) | at most 1000 | 504 | | |
| switches | off-leakage into A at 70 C (pA) | at most 2 | 0.18 | 0.07 | 1.24 |
| switches | off-leakage into A and C at 70 C (pA) | at most 2 | 0.18 | 0.11 | 0.51 |

The switch testbench also runs the short off with A and C at 0.95 and 0.7 vdd, above v_hi.
The core never enters that state, because A rises past v_hi only with the short on, and at
0.95 vdd it forward-biases the A well (0.57 uA at ff_hot and 70 C, signoff sim of
switch_leakage with the switches extracted). It is printed as a listed miss and stays out
of the leakage figure above.

Every drawn cell has zero DRC errors and an LVS match in its configuration's `signoff run`.
The leakage into A is mostly gate-induced drain leakage of the PMOS drains on A, which
grows steeply with the voltage between the off gate (at vdd) and A. Those drains (the
short's and the plate switch's) therefore sit in a well of their own, held at v_hi while
the short is off and at vdd while it is on, and each is in series with a PMOS in the vdd
well that faces C or the top plate. The plate switch to A is drawn with the other switches,
and the switches are simulated with the kit's post-layout model setting.

The sweep testbench also splits its measured cycle into the two ramps and four fixed
times. The hold runs from the pwm rise until C leaves vdd, the C_lo delay from C crossing
v_lo to the pwm fall, the reset from the pwm fall until A leaves vss, and the A_hi delay
from A crossing v_hi to the next pwm rise. A node leaves its rest level where the line
through its crossings of 50 mV and 250 mV from that level meets it. The ramp-only duty
keeps the two ramps alone, and the delay share is the duty less the duty of the cycle
without the two comparator delays. The figures below come from the sweep testbench in the
CI run of commit 01b4f04, with the drawn cells extracted and the rest as schematics. The
bench-implied duty is 42.857% at every current.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| A_hi delay at 20 nA (us) | 0.88 | 1.18 | 0.58 |
| C_lo delay at 20 nA (us) | 1.06 | 1.37 | 0.72 |
| Reset at 20 nA (us) | 1.46 | 1.96 | 0.95 |
| Hold at 20 nA (us) | 0.68 | 0.87 | 0.48 |
| Fixed time at 20 nA (us) | 4.07 | 5.38 | 2.72 |
| Duty at 20 nA (%) | 43.131 | 43.120 | 43.135 |
| Ramp-only duty at 20 nA (%) | 43.136 | 43.143 | 43.131 |
| Share of the fixed time at 20 nA (points) | -0.005 | -0.024 | 0.004 |
| Share of the comparator delays at 20 nA (points) | 0.059 | 0.077 | 0.038 |
| Share of the fixed time at 5 nA (points) | 0.012 | 0.012 | 0.010 |
| Share of the comparator delays at 5 nA (points) | 0.019 | 0.028 | 0.008 |
| Duty spread from 1 nA to 20 nA (points) | 0.017 | 0.036 | 0.013 |
| Ramp-only duty spread from 1 nA to 20 nA (points) | 0.001 | 0.001 | 0.009 |

The hold and the C_lo delay lengthen T_l while the reset and the A_hi delay lengthen the
rest of the cycle, and near the bench duty of 43% the two nearly cancel. The fixed time
therefore moves the duty by at most 0.024 point at any current, although at 20 nA it is
2.7 to 5.4 us against the 1 us that the budgets assume. Its weight on frequency and
calibration is in the model figures above, which carry it and still meet their rows. At
tt and ss_cold nearly all of the duty spread comes from the fixed time. At ff_hot 0.009
point of it is in the ramps themselves, where the A well has cut the leakage (the
commit-51682ff circuit before it gave 0.026). At low current the hold, the reset and the A_hi delay gain a part that grows as
1/I, as a ramp that starts a few millivolts past its rest level (A sits about 1 mV below
vss when phi_n opens) or a comparator that trips just past its tap would give. That part scales with the ramp
and moves no duty spread.

The kit's transistor model has no Newton limiting, so ngspice needs help to follow the
Schmitt and latch flips. The Schmitt loops and the latch nodes are slowed with long
channels and HV gate capacitance, the simulator runs with itl4=500 and trtol=1, the
bridges from the sequencer RTL switch in 20 ns (cal_u and cal_l through an RC of 20 ns),
and every whole-macro testbench takes its longest step from its fastest ramp. The step is
the time in which the faster of the two bench ramps moves 1 mV (benches/step.spice), 300 ns
at 5 nA per diode and 75 ns at 20 nA. Integrators who simulate the macro should keep that
rule. With the upper current several times the lower, a step that followed the period let
A move about 2.4 mV per step and ngspice stopped at the A_hi trip. The testbenches that
start with the supplies up also start
the calcap decode in park, and the operating point gets
1000 iterations (itl1). The transient testbenches use ngspice's KLU solver, which gives the
same timepoints and figures as the default solver in top at 2.4 times the speed; the
noise testbench keeps the default solver, since ngspice runs no .noise under KLU.
The design failures notes give the attempts and their outcomes. The testbenches include
benches/ramp_steps.spice to step every few ns while the supplies ramp, but its pulse has
no width and makes no breakpoints in ngspice 45, so it does not do that (signoff/pending).

The ratio testbench runs the whole macro from power-up with the upper current a quarter,
half, twice and four times the lower, their sum 10 nA, at every corner. In the CI run of
01b4f04 the duty error against the bench-implied duty is 0.14 to 0.29 point over the
twelve runs, and every run holds at least three complete cycles.

The sequencer takes three capacitances out of its counts, each as a fraction of the
capacitor as set 1 sees it: the plate charge that follows A and C in T_l of set 1 only,
the macro's own charge on A in T_u, and that on A and C in T_l. The nodes testbench
measures them, and `make seq-params` writes them from its tt run into
rtl/pithue_seq_params.svh (1515, 935 and 1819 in units of 2^-16). The plate term is 23.5,
22.7 and 24.1 fF at tt, ss_cold and ff_hot, but the constant is a fraction of C_x, whose
corner spread of ±10% turns it into about ±3 fF at ss_cold and ff_hot, which the model's
calibration figure carries.

The cal run at 20 nA in the CI run of 01b4f04 gives code 681 against 683 for the bench
ratio of 1.333 (-0.24%, limit 2% at tt), with done and valid high, the top plate between
-0.047 V and 3.317 V, the bottom plate between -0.043 V and 3.442 V, and A at the start
of T_u at -1.86, 0.20 and -0.97 mV in sets 1, 2 and 3. From the same run's pwm edges the
sequencer's formula gives 682.2 (-0.07%, the residual that no correction explains),
714.5 without the plate term, 674.5 without the node correction and 706.3 with neither.
The step from 682.2 to 681 is where the 5 MHz clock ticks fall. Moves wait 38 ticks after
pwm rises (0.76 us at 50 MHz).

Leaving either set, for a move, rst_n or an abort, calcap releases both plates, shorts
them to each other and holds them so, floating, until a ramp on a bias current ends. Only
then do the top plate's 200k path and the bottom plate's switch take them to vss, and the
short opens. The park testbench starts the core in T_l with the supplies up, releases
rst_n, lets the sequencer move the capacitor across U, and pulls rst_n low again a tenth
of the way into T_u of set 1, where the capacitor holds nearly vdd. In the CI run of
75dd75c the hold lasts 11.1, 14.6 and 7.0 us at tt, ss_cold and ff_hot, and in that of
01b4f04 both plates stay within 0.036, 0.059 and 0.033 V of the rails. The decode before the plate
short took the top plate to -1.31 V and A to -0.35 V at tt, in a scratch run of an earlier
version of the deck with the calcap schematic of commit 5d8f389. A planted fault that leaves
g5 without its hold input is caught by the park_plates row.

`make cal-top-clock` (50 MHz, 200 nA per diode, cosim delay 50 ns) on the tree of commit
01b4f04 completes with code 694 (1.66%), done and valid high, the top plate between
-0.045 V and 3.347 V, the bottom plate between -0.042 V and 3.435 V, and A 2.12, 1.64 and
2.12 mV above vss at the start of T_u in sets 1, 2 and 3. Its pwm edges give 693.8, a
residual of 1.63%, which is the fixed time per cycle against a ten times shorter period.

A fine-step reference of the top testbench (`make reference`: 5 ns step against the usual
step, drawn cells extracted, outside CI) ran on commit 089acfe at tt, ss_cold and ff_hot,
in 61 minutes on three threads, when the usual step was period/5000 (301, 273 and 328 ns
against the 300 ns of the present rule). It has not been rerun since. Its fine runs completed and agree with the
usual-step runs of the CI run of 75dd75c in every measured cycle: duty within 0.0005 point
(ff_hot cycle 1: 43.1364% against 43.1369%), A at the phi_n crossing within 0.0013 mV and
C within 0.0016 mV. Every reset in them ended normally, with A within 1.5 mV of vss when
T_u started. doc/crossings.rst holds the short testbenches at the crossings of the ranges (`make crossings` on the tree of commit 75dd75c): every row is met
there, leakage into A at ff_hot_low with 0.60 pA and the park testbench's plates within
0.059 V of the rails.

The `.ci/run` of commit adf5252 on a clean clone with an empty HOME passed (exit 0) in
2418 s (40 minutes) on 8 cores, with no other simulation on the machine. comparators,
ladder and switches end SIGNOFF PASS, pithue SIGNOFF OPEN with 31 of 36 items met and
every failed item on signoff/pending, all three planted faults caught, and the 149 Tcl
tests pass. Every figure of the rows equals that of the run of 01b4f04. The run is over
the 30-minute aim, and with the present testbenches it cannot meet it:

- pithue's spec check took 1961 s. The specification's rows start with the longest runs,
  so the cal run (one thread) started 33 s into CI beside the model bench and the 33 top
  runs (three corners and 30 samples), and ended at 1224 s. The shorter testbenches
  followed the top runs and the last ended at 1991 s. The runs together held their slots
  for about 15,200 s, which on 8 cores is about 1900 s, so the spec check is now bounded
  by its total work and no longer by the cal run.
- The fault check then took 422 s, almost all of it the model bench at three corners on
  the copy with the model fault.
- The run of 7f5d63b took 82 minutes, and KLU and shorter testbenches brought that of
  75dd75c to 28 minutes (Design failures, "CI over its time limit"). The model bench and
  the ratio testbench took the run of 01b4f04 to 31 minutes and that of fd32775 to 36.
  In fe5168e the model's block runs go at once at a lower priority, its 70 C nodes run
  stops after the leakage, its fine window is 2 us shorter and its delay runs are split
  by side. The three corners of the model bench then took 9.3 minutes together on 8
  cores, beside a fourth model run on a patched copy, and tt alone took 3.6 minutes
  (signoff sim outside CI), where the block runs of one corner alone had taken 13 to 17
  minutes one after another. The run of 6be5f2e took 2659 s, when the rows put the top
  runs ahead of the cal run, which then started 573 s into CI and ended at 1827 s.
- Most of a whole-macro run goes to evaluating the kit's transistor models at steps that
  the step rule sets (21,000 of the 27,800 time points of top at tt), so we tried a looser
  reltol on top, outside CI. At reltol=1e-3 ngspice stopped with "timestep too small" at
  3.89 ms at tt. At reltol=3e-4 tt and ss_cold gave the same duty error to 0.0001 point
  with 8% fewer time points at tt, and ff_hot stopped at 1.67 ms. reltol stays at 1e-4.

## Model

model/pithue_model.sv is a real-number model of the macro with one equation per state.
T_c lasts t_reset. In T_u, A ramps from its start level at (I_U + i_leak_a)/(C_U + c_a,
plus the capacitor in set 1) to v_hi, and pwm rises one A_hi delay later. In T_l, C stays
at vdd for t_hold and then falls with A at (I_L - i_leak_c)/(C_L + c_c + c_a_tl, plus the
capacitor in set 2 or the plate term in set 1) to v_lo, and pwm falls one C_lo delay later.
The comparator delays are interpolated in a table against the ramp's slope. The sequencer
RTL runs in the loop and moves the capacitor.

The model bench (`tclsh scripts/model.tcl`) simulates the blocks at each corner through
the corner's header and netlist: the nodes testbench at the corner's temperature and its
leakage parts at 70 C, the comparator delays at eight slopes from 200 pA to 200 nA per
diode on each side, the reset and the hold, and the top testbench for the transistors'
duty. scripts/model_blocks.tcl starts these six runs at once, one single-threaded
ngspice process each at nice 10, so that in a whole sign-off they only take cores that
the other testbenches leave idle, and writes every parameter into blocks.txt. The model then runs in
Icarus. Its figures
in the CI run of 01b4f04:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model duty at 5 nA (%) | 43.148 | 43.155 | 43.142 |
| Transistor duty at 5 nA, top (%) | 43.148 | 43.154 | 43.139 |
| Model duty error at 5 nA (points) | 0.291 | 0.298 | 0.285 |
| Model duty error, upper a quarter of lower (points) | 0.207 | 0.229 | 0.188 |
| Model duty error, upper half of lower (points) | 0.276 | 0.297 | 0.258 |
| Model duty error, upper twice lower (points) | 0.234 | 0.222 | 0.245 |
| Model duty error, upper four times lower (points) | 0.151 | 0.129 | 0.170 |

The transistors' errors at the same four ratios (ratio testbench, same CI run) are 0.199,
0.270, 0.243 and 0.163 point at tt, so model and transistors agree within 0.013 point at
every ratio there. The 200 nA stretch figure misses, because the fixed time of 2.7 to 5.4 us is
large against the 42 us period there.

A planted fault places MTV, the top plate's switch to its park path, on the kit's
thin-oxide NMOS. It is off in sets 1 and 2, and its leakage there moves the plate term
and the set-2 capacitance that the nodes testbench measures. The model's calibration
error then reads 19.0%, 5.9% and 74.9% at tt, ss_cold and ff_hot (signoff sim of the
model bench on a patched copy, drawn cells extracted), so calibration_model catches it.
The frequency figure does not move, since the switch is on in park. The same slip on
MTCN, the top plate's switch to C, leaks about 9 nA out of C at ff_hot and 70 C, and the
characterisation stops there because the leakage bends the ramps of the delay runs. At
the minimum length of 0.45 um instead of 1 um, MTCN and MBCN together leak 11 pA out of C
at ff_hot and 70 C (nodes testbench on a patched copy), which moves the frequency figure
by about 2.4% at 200 pA and leaves it within its 3% by estimate.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vdd_core | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | 0 V | ground and substrate |
| a | analog | vss to vdd | photodiode p+ anode |
| c | analog | vss to vdd | photodiode n-well |
| clk | input | vdd_core | sequencer clock, 5 MHz in the cal testbench, up to 50 MHz |
| rst_n | input | vdd_core | sequencer reset, active low. Release it only after vdd has settled within 3.0 to 3.6 V. A set that starts while vdd ramps gives a wrong code with valid high. |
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

After a change to the core, the switches or calcap, `make seq-params` reruns the nodes
testbench at tt and rewrites the sequencer's constants in rtl/pithue_seq_params.svh, which
is committed with its generator.

Four longer jobs run outside CI. `make reference` runs the top testbench at a 5 ns step
and at its usual step at each corner, `make crossings` runs the short testbenches at the
crossings of the supply, temperature and process ranges and writes doc/crossings.rst,
`make cal-top-clock` runs the cal testbench with the sequencer clocked at 50 MHz, and
`make pictures` renders the drawn blocks into doc/layout.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics |
| layout | Magic scripts of the drawn blocks |
| spice | the levels above the leaf cells |
| rtl | the calibration sequencer, its generated constants and its co-simulation wrapper |
| model | the real-number model and its Icarus testbench |
| benches | ngspice testbenches and the photodiode bench model |
| scripts | Tcl measurements that the testbenches' post steps run, the crossings table and the layout pictures |
| tests | tcltest tests, their inputs, and the planted faults |
| signoff | the configurations, the locked limits and the pending list |
| reference | configurations of the fine-step reference and the crossings, outside CI |
| doc | design review, design failures and pictures of the drawn blocks |
