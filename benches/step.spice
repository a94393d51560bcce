* Longest time step of a whole-macro testbench: the faster of the two bench ramps moves
* 1 mV in it. With more ramp per step a comparator trip inside one step made ngspice stop
* with "timestep too small". The deck sets cu, cl, iu and il.
.param step_limit={1m * min(cu / iu, cl / il)}
