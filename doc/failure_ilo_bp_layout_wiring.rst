Unequal sides and loaded charging nodes in the first ilo_bp layout
==================================================================

1. Case
-------

The first layout of ilo_bp placed its 84 transistors in one PMOS row and one
NMOS row, with one channel of Metal4 lines between them, and landed the
capacitor nodes in that channel. It passed DRC and LVS, but the extracted
oscillator was no longer symmetric. In the ilo_bp_ratio bench at tt
(extracted layout), side A read r = 0.343 and side B r = 0.280, against 0.301
on both sides of the schematic. After the capacitor units were regrouped, the
free-running half period of side A was 16.26 us and that of side B 15.95 us,
where the schematic gives 14.52 us on both.

2. Cause
--------

Three kinds of wiring did it, all visible as capacitance in the extracted
netlist (signoff extract).

- The capacitor nodes ran in the channel beside logic lines for up to 200 um.
  Side A's C_INJ node carried 36 fF of wiring and side B's 16 fF, and CLB had
  8.5 fF to Q.
- The two rows advanced independently, so each side's comparator node CA
  spanned a different length: 12.0, 8.9, 4.5 and 6.7 fF of wiring on ILO2's
  sides A and B and the replica's sides A and B. CA is pulled up by the 5 nA
  comparator load, so each femtofarad there adds about 0.1 us of comparator
  delay, and this delay escapes the centring loop.
- The charging nodes ICHL and IREPL joined MS switches placed at opposite
  ends of the rows. Beside logic lines they coupled to Q (9.9 fF) and RUNA
  (9.3 fF); between VSS shields they reached 30 and 64 fF. The charge held on
  ICHL at a trip is handed to the next side's C_L as a head start, which is
  why the schematic notes a 2 fF drain on MC.

3. Fix
------

The layout script now builds two tiers round the capacitor array: the
replica above it and ILO2 below it, upside down. In each tier the two sides
are drawn mirrored about their charge cascode (MCR or MC), so the cascode and
both MS switches are adjacent. A side's blocks start at the same x in both
rows, so all four sides are drawn alike, and each side's own nets take their
lines before the rest. Capacitor nodes leave the rows downwards, into a band
of lines between the NMOS row and the array, where no logic runs. Bias and
charging nodes have lines of their own beside the PMOS row, VBP between the
VSS line and VCASP, and the charging nodes outermost.

4. Evidence
-----------

From build/extracted/ilo_bp.spice (signoff extract) of the current layout,
wiring capacitance in fF:

+-------------------------------+-------------------------------+
| Node                          | Wiring                        |
+===============================+===============================+
| CLA, CLB, CLRA, CLRB          | 18.85, 19.07, 18.99, 19.15    |
+-------------------------------+-------------------------------+
| CIA, CIB                      | 8.03, 8.31                    |
+-------------------------------+-------------------------------+
| ICHL, IREPL                   | 3.14, 3.14                    |
+-------------------------------+-------------------------------+
| CA of ILO2 A, B, replica A, B | 4.49, 4.13, 4.00, 3.74        |
+-------------------------------+-------------------------------+

In the ilo_bp_ratio bench on this layout, with C_INJ still 9.6 um square
(signoff sim, extracted), the free-running half periods at tt are 15.58 us
(side A) and 15.51 us (side B), and r reads 0.303 and 0.304; at fast, 0.290
and 0.293. The 0.4 % left between the sides has not been traced; their CA
nodes differ by 0.4 fF.
