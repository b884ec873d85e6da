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

C_INJ (CIA and CIB) is now 9.0 um square, 123 fF with its edge, in both the
schematic and the layout script's capacitor table. It keeps its place in the
common-centroid row, and C_L, the replica's C_L and the dummies are
unchanged. The schematic no longer carries estimated wire loads, because the
drawn wiring is in the extracted netlist.

Of the two sizings scaled from the figures above, this one was chosen
because it changes one capacitor pair only. A 6.4 um square unit (62.5 fF)
would also tile the array, with C_L of 7 units, C_INJ of 2 and the replica's
C_L of 8, but that moves the replica's C_L by 1.2 % and so its 19/17.

The table below gives r of sides A and B in the ilo_bp_ratio bench. The
extracted figures are from signoff run signoff/ilo_bp.toml (extracted view,
C only), the schematic ones from signoff sim of the same bench with
--schematic.

+--------+----------------------+----------------------+
| Corner | Schematic, A and B   | Extracted, A and B   |
+========+======================+======================+
| tt     | 0.266, 0.267         | 0.268, 0.270         |
+--------+----------------------+----------------------+
| slow   | 0.268, 0.268         | 0.270, 0.271         |
+--------+----------------------+----------------------+
| fast   | 0.258, 0.258         | 0.258, 0.260         |
+--------+----------------------+----------------------+

Every figure is inside 0.24 to 0.30. The same run passes DRC, LVS and the
extraction, and its planted C_INJ landing fault is caught by LVS.
Once the VS fast start was drawn in the block, the same run gave
0.269 and 0.271 at tt, 0.270 and 0.272 at slow, and 0.255 and 0.258 at fast
(extracted).

4. Static duty after the resize
-------------------------------

A smaller C_INJ shortens ILO2's mean half period, so ILO2 was no longer
centred on its replica. The static bench at tt, trim code 9 (signoff sim of
benches/sweeps.toml, extracted ilo_bp, runs under build/ that are not kept),
read these duty cycles in its last lock period:

+-----------------------------+------------------+
| ILO2 master M2 (bias cell)  | Duty, last period|
+=============================+==================+
| 6.18u/20u, as before        | 62.8 %           |
+-----------------------------+------------------+
| 5.97u/20u                   | 73.2 %           |
+-----------------------------+------------------+
| 5.80u/20u                   | 81.5 %           |
+-----------------------------+------------------+

The duty falls by about 49 points a micrometre of M2, so M2 is now
6.44u/20u, 100.6 % of the replica master. The static run of that netlist is
recorded in runs/static_tt.txt.
