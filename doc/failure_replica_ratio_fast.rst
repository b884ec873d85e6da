ILO2 to replica current ratio at fast and hot
=============================================

1. Case
-------

The bias cell's bench (bias_ratio, operating point at the loop preset,
typical trim code 9, schematic) gives ILO2's charging current over the
replica's. The design value was 1.036 by W/L, and 2.5 % either side is the
8-point static duty budget at about 3.2 points per per cent. The ratio was
1.042 at tt and 1.032 at slow, but 1.065 at fast and 1.069 at ff_low (ff,
70 C, 1.08 V), so ilo2_replica_ratio_corners was missed at fast (CI and
make crossed).

2. Cause
--------

The trim units were single PMOS of 0.15u to 0.6u width on VLOOP (0.5 % was
two 0.15u/47u in series, then 0.15u, 0.3u and 0.6u by 47u), each switched
into ILO2's charging node ICH2 by a 0.3u/0.5u PMOS. A copy of the bench
with a zero-volt source in series with each switch (scratch deck, not kept)
split the ratio at code 9, where the 1 % and 2 % units are on:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Part of ILO2's current over the replica's
     - tt
     - fast
   * - master M2
     - 1.0042
     - 1.0025
   * - the two units that are on (162 + 398 pA at tt, 327 + 533 pA at
       fast); by W/L they are 2.97 %
     - 0.0374
     - 0.0552
   * - the two units that are off, through their open switches (1.4 pA
       each at tt, 51 and 68 pA at fast)
     - 0.0002
     - 0.0076

Three things added up. The narrow units carry more current than their W/L,
and more at fast: an operating-point sweep of PMOS geometries at the
master's current (scratch deck, not kept) put a 0.15u/47u device at 1.14
times its W/L share of a 6.44u/20u master at tt and 2.39 times at fast, a
0.6u/47u one at 1.29 and 1.47 times. An off unit's node rises to VDDA, and
its open switch, at zero gate-source voltage and 85 mV across, leaks into
ICH2 at 70 C. Longer switches cut that leakage but draw gate current from
ICH2 when closed: with 0.3u/4u switches the all-on code fell from 1.119 to
1.058 at fast (scratch copies, not kept), so a series switch in ICH2 cannot
serve.

3. Fix
------

- Every trim unit is one 0.6u/47u PMOS, 4.9 % of ILO2 at tt; bit k is
  2^(3-k) units in series, so the four steps are binary at every corner.
- The units' drains sit on ICH2 for good, and the trim switches move their
  gates: a low bit ties its units' gate to VLOOP, a high bit ties it to
  VDDA. No switch is in the charging path, so neither switch leakage nor
  switch gate current reaches ILO2.

4. Results
----------

bias_ratio, code 9 (signoff sim at tt, slow and fast; make crossed at the
crossings; schematic):

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - ILO2 over replica
     - tt
     - slow
     - fast
     - ss_high
     - ff_low
     - ff_capw
     - ss_capb
   * - before
     - 1.042
     - 1.032
     - 1.065
     - 1.032
     - 1.069
     - 1.065
     - 1.032
   * - after
     - 1.0424
     - 1.0392
     - 1.0470
     - 1.0392
     - 1.0472
     - 1.0471
     - 1.0392

With every bit off the ratio is 1.0057 to 1.0058 at tt, slow, fast, ff_low
and ss_high, and the steps at tt are 0.58, 1.21, 2.46 and 4.91 % (codes 14,
13, 11 and 7 against code 15, scratch copy of the bench). The typical ratio
moved by 0.06 % at tt, so the static duty at tt stays near where it was;
ilo2_replica_ratio_typical and _corners are met at every locked corner and
at the crossings, with 1.050 at ff, 1.08 V, 0 C (ff_cold, a crossing added
with this change, runs/crossed/bias_ratio_ff_cold.txt).

Static sweeps on the new netlist (make sweep-static-CORNER, with the
stacked pump sources of the note on the centring loop's contraction as well): tt 49.69 % (49.73 %
before), slow 40.59 % settled (before, 43.2 falling to 41.7 %, not
settled) and fast locked at 58.26 % (before, not locked). The trim steps
give about 3.8 points of duty per per cent at tt (14.1 points from code 9
to code 15 for 3.67 %), so the old ratio, 0.7 % lower at slow and 1.8 %
higher at fast than now, stood for about 2.7 and 7 points of duty, in the
direction that hid part of the other errors, by chance. With the ratio
held, the static duty at the corners shows the error of the other parts:
the charge that ILO2 side A keeps as C_INJ lets go, and ILO1's
transconductor sink at fast (static_duty_corners and cinj_release on the
pending list).
