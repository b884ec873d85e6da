Simulator stops at the header gate after turn-on
================================================

1. Case
-------

The whole-macro tone deck at the fast corner (ff, 1.32 V, 70 C, schematic,
signoff sim of the tone bench) stops with "timestep too small" at 6.9 us,
node EN_B of the always-on cell (the gate node of both headers), about 5 us
after EN rose and with RUN still low. The tone deck at slow stops the same
way at 37 to 38 us, just after the synchronised enable starts the core. The
rows that the tone bench measures at slow and fast stay pending with these
stops as their reason.

2. What was seen
----------------

In the fast run VDDA fell from 1.31 V towards 1.24 V in 0.2 us before the
stop, while the first stage of every oscillator comparator swung 0.4 V at
once: as the core's bias settles after turn-on, the comparators of ILO1,
ILO2 and the replica pass through their switching points together and draw
some 20 uA through the 2u/0.5u header (about 4 kOhm).

3. Attempt
----------

Both headers at 8u/0.5u (about 1 kOhm) held VDDA at 1.257 V or above in the
same fast run, which went on past 100 us, and the power-down current at
fast rose from 7.8 nA to 9.3 nA (pd bench, signoff sim). But with the wider
headers the tone deck at tt stopped at 37.3 us and at slow at its first
time point, both at EN_B, and the always-on bench at slow stopped at 66 us
at EN. The 2u/0.5u headers run the tone deck at tt past 37 us and are kept.
A wider EN_B pull-down (1u in place of 0.3u) or 50 fF on EN_B did not move
the fast stop. Runs: signoff sim and the same decks rerun with one change
each in build/scratch (not kept).

4. Cause, as far as known
-------------------------

The stops move with small changes of the circuit or of the options (see
the comparator convergence note, section 5), which points at the
simulator's iteration on the kit's PSP models at the header gate rather
than at a fault of the circuit. Not solved; the next step is a header
gate driven by its own buffer, so that EN_B carries no header gate.
