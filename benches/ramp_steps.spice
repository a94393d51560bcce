* This source drives only its own resistor. Its edges make ngspice step every few ns for
* the first 10 us, because the latches and the drive settle during the supply ramp with
* every device weak, and longer steps stopped ngspice there.
vsteps steps 0 pulse 0 1 0 5n 5n 0 10n 1000
rsteps steps 0 1k
