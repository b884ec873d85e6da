VDDA sag through a weak header at turn-on
=========================================

1. Case
-------

The whole-macro tone deck at the fast corner (ff, 1.32 V, 70 C, schematic,
signoff sim of the tone bench) stopped with "timestep too small" at 6.9 us,
node EN_B of the always-on cell, about 5 us after EN rose and with RUN still
low. The power-down deck at fast stopped the same way at 23 us with the
earlier transient options.

2. Cause
--------

Both runs show VDDA falling from 1.31 V towards 1.24 V in 0.2 us while the
first stage of every oscillator comparator swung 0.4 V at once: as the
core's bias settles after the headers turn on, the comparators of ILO1,
ILO2 and the replica pass through their switching points together and draw
some 20 uA. The 2u/0.5u header (about 4 kOhm) left VDDA sagging by more
than 80 mV, deep in its linear region, and the simulator could not follow
the header's gate node through it.

3. Fix
------

Both headers are 8u/0.5u (about 1 kOhm). The same fast run then held VDDA
at 1.257 V or above after 3 us and went on past 20 us. The off leakage of
each header grew from 0.31 nA to 1.09 nA at fast, and the macro's
power-down current from 7.8 nA to 9.3 nA against the 30 nA limit (pd
bench at fast, signoff sim, schematic, before and after the change).

4. Evidence
-----------

The deck of the stopped fast run, rerun with the header width alone changed
(ngspice, the same models and options, build/scratch, not kept): 2u/0.5u
stopped at 6.90 us; 8u/0.5u ran to 20 us. A wider EN_B pull-down (1u in
place of 0.3u) or 50 fF on EN_B did not help.
