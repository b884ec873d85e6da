ILO2 to replica current ratio at fast and hot
=============================================

1. Case
-------

The bias cell's bench (bias_ratio, operating point at the loop preset,
typical trim code 9, schematic) gives ILO2's charging current over the
replica's. The design value is 1.036 by W/L, and 2.5 % either side is the
8-point static duty budget at about 3.2 points per per cent. The ratio is
1.042 at tt and 1.032 at slow, but 1.065 at fast and 1.069 at ff_low (ff,
70 C, 1.08 V), so ilo2_replica_ratio_corners is missed at fast.

2. Cause
--------

With every trim branch switched off (code 15) the ratio is 1.006 at tt and
1.021 at fast, where M2 over M3 by W/L is 1.006. Both corners that miss are
at 70 C, so the off PMOS trim switches, which sit between the trim branches
at VDDA and ILO2's charging node, are suspected of leaking into that node.
The two branches that code 9 turns on also add more at fast (4.4 %) than at
tt (3.6 %). Neither was shown device by device.

3. Fix
------

None yet. The row stays on the pending list with these figures. A fix
would steer an off trim branch to VSS rather than leave its node at VDDA,
or make the switches longer; either needs the static duty rerun at every
corner.
