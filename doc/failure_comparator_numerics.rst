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
reltol 1e-4, abstol 1e-12, vntol 1e-6, chgtol 1e-18; vntol was 1e-5
until the case in section 5) and the decks step no
coarser than 100 ns, one three-hundredth of a lock period.

4. Evidence
-----------

With the fold-free comparator and these options, the core deck (the static
bench's circuit) ran 700 us to 1 ms of simulated time at tt, ss and ff
without a step failure and with one latch flip per comparator trip. The
failing runs were on the earlier ilo_side schematic; they are not kept.
Model parameters were never changed for sign-off runs.

5. Looser tolerances, tried for speed
-------------------------------------

A core lock period costs about 30 s of CPU and a whole-macro one more, so
looser transient options were tried on the same decks (core deck and
whole-macro tone deck, schematic, runs in build/scratch, not kept). Each
looser set stopped with "timestep too small" at some corner:

- reltol 1e-3 with chgtol 1e-16 (and a 1 pF load on IREF): core deck at
  tt, at 16 us and at 404 us, node IREF.
- chgtol 1e-14 or 1e-15 with reltol 1e-4: core deck at tt (119 us) and
  slow (16 us), node IREF; tone deck at tt, 2 us or 37 us, node EN_B of
  the always-on cell, just as the headers turn on.
- chgtol 1e-16: tone deck at tt, 37 us, EN_B. With rshunt 1e14 added it
  passed the tone deck's first 60 us but stopped on the core deck at slow
  at 219 us, node IREF.
- trtol 20 or 30, itl4 50 or 100, gmin 1e-11 or 1e-15, backward Euler
  (maxord 1) and trapezoidal integration: each stopped at EN_B within 40 us.

At the stop at 2 us the headers were turning on and VDDA was rising from
-0.24 V (the rail floats below ground while the headers are off); at the
stops at IREF that node was moving by about 0.1 mV a step. The cause of
the stops was not found. One more stop came with the options of section 3
as they were then (vntol 1e-5): the power-down deck at fast, 23 us, EN_B,
with VDDA sagging by 70 mV as the headers carried 19 uA. vntol 1e-6 (the
simulator's default) or reltol 5e-5 passed that point, and vntol 1e-6 is now
the sign-off setting. The options stay otherwise as in section 3; the CI budget is
met by running the longest benches outside CI (see the README).
