ILO2's injection ratio reads 0.30, not 0.27
============================================

1. Case
-------

The row ilo2_injection_ratio holds r of each ILO2 side between 0.24 and 0.30,
which keeps tau2 = 1/(2 f_LOCK ln(1 + r)) within 10 % of its 64 us. The
ilo_bp_ratio bench reads r from free-running half periods with LK held high
and then low, so that C_INJ sits on one side's node and then on the other's.
The drawn and extracted ilo_bp misses the row at tt and slow (signoff run
signoff/ilo_bp.toml):

+--------+----------------------+----------------------+
| Corner | Schematic, A and B   | Extracted, A and B   |
+========+======================+======================+
| tt     | 0.301, 0.301         | 0.303, 0.304         |
+--------+----------------------+----------------------+
| slow   | 0.302, 0.302         | 0.304, 0.305         |
+--------+----------------------+----------------------+
| fast   | 0.292, 0.292         | 0.290, 0.293         |
+--------+----------------------+----------------------+

The schematic figures are from signoff sim with --schematic, the others from
the same run's extracted netlist. The layout moves r by less than 0.004, so
the miss is in the sizing.

2. Cause
--------

C_INJ (9.6 um square, 140 fF with its edge) was sized for r = 0.27 against a
510 fF node, of which 434 fF is the C_L capacitor. The half periods put the
rest of the node near 30 fF on the schematic, not 76 fF: at the trip the
comparator input M1 (2u/6u) is in weak inversion and shows a small part of
its oxide capacitance. The comparator delay does not explain the difference,
as it lowers the ratio read from half periods. The same deck at 15 and 30 nA
of charging current (schematic, tt, run by hand) gives 0.309 once the part
that does not scale with 1/I is taken out.

3. Fix
------

Open, as it is a change of the schematic. Scaled from the figures above,
either of these should bring r to about 0.27 at tt and slow and 0.26 at fast
on the drawn layout, which adds 19 fF of wiring to each C_L node and 8 fF to
each C_INJ node. Neither has been simulated.

- C_INJ of 9.0 um square (123 fF), C_L and the replica unchanged.
- A 6.4 um square unit (62.5 fF) that also tiles the array: C_L of 7 units
  (437 fF), C_INJ of 2 units (125 fF) and the replica's C_L of 8 units
  (500 fF, 1.2 % above today's, so the replica's 19/17 needs a check).

Today's sizes (17, 9.6 and 18.1 um squares) do not tile. A 9.6 um unit with
C_L of three units and C_INJ of one would tile, but gives r near 0.31.
