Oscillator comparator convergence failure
=========================================

1. Case
-------

The first ilo_side comparator used a positive-feedback (hysteresis) gain
stage after the starved input stage, and the core deck ran with the
simulator's default tolerances. The core transient stopped with "timestep
too small" between 20 us and 200 us at every corner, and in the runs that
went on, the oscillator latch flipped at times when neither comparator had
tripped, so ILO1 skipped or added half-periods.

2. Cause
--------

Two things met. The sg13_lv PSP models carry gate tunnelling current, so
every high-impedance node (the 460 fF timing capacitors, the starved
comparator output) has a small, strongly non-linear conductance to the
gates around it. A regenerative stage at nanoampere bias crosses its fold
slowly, and with the default charge and voltage tolerances the Newton
iteration on the fold found more than one solution within tolerance; the
step was cut until it failed, or the latch took the wrong one.

3. Fix
------

The comparator has no fold: the starved input stage drives a 0.3u/0.5u PMOS
against a 10 nA NMOS sink, then two inverters, so every node has a single
solution at every instant. Hysteresis is not needed because the latch resets
the capacitor as soon as it flips. The sign-off configuration sets the
transient options for all benches together (gear integration,
reltol 1e-4, abstol 1e-12, vntol 1e-5, chgtol 1e-18) and the decks step no
coarser than 100 ns, one three-hundredth of a lock period.

4. Evidence
-----------

With the fold-free comparator and these options, the core deck (the static
bench's circuit) ran 700 us to 1 ms of simulated time at tt, ss and ff
without a step failure and with one latch flip per comparator trip. The
failing runs were on the earlier ilo_side schematic; they are not kept.
Model parameters were never changed for sign-off runs.
