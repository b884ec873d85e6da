ILO2 side A loses charge as its C_INJ lets go
=============================================

1. Case
-------

The model bench reads r, V_INV and the node charge of each oscillator side
from free-running half periods, and the edge recursion then predicts where
each oscillator locks. For ILO2 (extracted ilo_bp, tt) that prediction put
the static duty near 36 %, while the core static deck reads 49.7 %. The same
ilo_bp locked alone to an ideal 32.768 kHz LK (20 ns edges through 10 kOhm,
14.83 nA) sat at 48 % and 51 % of a half period behind LK on its two sides,
against about 37 % from the recursion.

2. Cause
--------

Side A's C_INJ switch (MI1, gate LKP) and its emptying switch (MI2, gate LKN)
conduct together for about 3.3 ns after each LK fall, because LKP is the
inverse of LKN and so falls one gate delay after LKN rises. Side A is half way
up its ramp at that moment, and C_L discharges through the two switches into
VSS: CLA drops 14 mV at 395 mV, 18 mV at 322 mV and 21 mV at 274 mV in the
locked block run. Side B's switches change in the safe order at the LK rise
(MI1 on LKN turns off first), and CLB does not move there. The lost charge
makes side A start its next trip later, which reads as a stronger injection,
so ILO2 locks about 13 points of duty higher than its free-running figures
say.

In the ilo_bp schematic under the same LK the two gates overlap for 0.28 ns,
against 3.3 ns in the extracted netlist, so the overlap comes from the drawn
wiring on LKN and LKP (which of its loads sets it is not shown). ILO1
(ilo_a2p, schematic) keeps 0.998 of its charge on both sides at tt.

3. Fix
------

The lock phases of ilo_osc are break-before-make: LKN = NOR(LK, LKP) and
LKP = NOR(NOT LK, LKN), so each phase rises only once the other has
fallen and MI1 and MI2 of a side never conduct together. ILO1 (ilo_a2p)
shares the cell, and the drawn ilo_bp carries the same ten devices
(0.3u/0.5u PMOS, 0.15u/0.5u NMOS). With the loss gone ILO2 runs early, so
it is re-centred at tt by its C_L, 17.375 um a side instead of 17 um
(section 6). The model bench still measures the kept share and the
model still carries it, as 1 - beta = kept / (1 + r).

4. Evidence
-----------

The model bench's ILO2 deck (extracted ilo_bp, LK held high, held low and
then clocked, signoff sim of the model bench) reads the share of charge that
each side keeps at each corner:

+--------+--------+--------+
| Corner | Side A | Side B |
+========+========+========+
| tt     | 0.876  | 0.995  |
+--------+--------+--------+
| slow   | 0.939  | 0.994  |
+--------+--------+--------+
| fast   | 0.691  | 0.996  |
+--------+--------+--------+

ILO1 (ilo_a2p schematic) keeps 0.998 at tt, 0.994 at slow and 0.9996 and
1.007 at fast. The block deck drives LK from a 20 ns source through 10 kOhm,
while in the core ILO2's LK is Q1 from ILO1's latch, so the loss in the core
can differ, most at fast.

5. Break-before-make phases, tried in a copy
--------------------------------------------

The lock phases were made break-before-make in a scratch copy of the
extracted ilo_bp netlist of the model bench's ILO2 deck (not kept): LKN
became NOR(LK, LKP) and LKP became NOR(LK inverted, LKN), so each phase
rises only once the other has fallen. The six added devices are 0.3u/0.5u
PMOS and 0.15u/0.5u NMOS, as the two inverters they join, and carry no
drawn wiring. The ILO2 deck, run with ngspice on each copy, gave:

+--------+---------------------+---------------------+
| Corner | Side A kept, before | Side A kept, copy   |
+========+=====================+=====================+
| tt     | 0.877               | 0.995               |
+--------+---------------------+---------------------+
| slow   | 0.945               | 0.994               |
+--------+---------------------+---------------------+
| fast   | 0.684               | 0.993               |
+--------+---------------------+---------------------+

Side B keeps 0.994 to 0.996 in both, and r2 does not move (0.261 to
0.271). With these kept charges in place of the measured ones, and every
other parameter of the model bench's runs on the landed netlist
unchanged, the model's static duty moves by -11.4 points at tt, -5.0 at
slow and -18.6 at fast (48.57, 44.26 and 69.70 % to 37.20, 39.26 and
51.07 %). Applied to the core's 49.69, 40.59 and 58.26 %, the spread of
the corners about tt would fall from -9.1 and +8.6 points to about -2.7
and +1.3, once ILO2 is re-centred at tt; the model sits 11 points from the
core at fast, so that figure is the less certain.

ILO2 was re-centred by its C_L rather than by its master, because
lowering the master by 3 % would bring the ILO2-to-replica ratio to
about 1.011, at the edge of its row.

6. Landed
---------

The drawn ilo_bp with the ten lock-phase devices passes
``signoff run signoff/ilo_bp.toml`` (DRC, LVS, extraction, injection
ratio at tt, slow and fast, the planted fault caught). The static deck
(schematic with the extracted ilo_bp, from the loop preset) at tt
placed the C_L: 17.1 um gave 39.66 %, 17.25 um 45.26 %, 17.35 um
49.06 % and 17.4 um 51.12 % (scratch copies, not kept; 17.1 to 17.35 um
on the bias cell before the follower boost, whose preset and boost act
only while RUN is low). At 17.375 um the static sweeps (1.5 ms,
runs/static_*.txt) settle at:

+--------+-----------+-------------------+-------------------+
| Corner | Duty      | Before (17 um)    | ILO1, ILO2 after  |
|        |           |                   | the LOCK rise     |
+========+===========+===================+===================+
| tt     | 50.42 %   | 49.69 %           | 77.9, 168.6 deg   |
+--------+-----------+-------------------+-------------------+
| slow   | 51.30 %   | 40.59 %           | 75.2, 167.5 deg   |
+--------+-----------+-------------------+-------------------+
| fast   | 49.06 %   | 58.26 %           | 145.3, 233.4 deg  |
+--------+-----------+-------------------+-------------------+

ILO2 now sits 88 to 92 degrees behind ILO1 at every corner. Four of the
five crossings are met (0.80 to 1.99 points, runs/crossed/); ff with
worst-case passives locks near 49.1 % but drifts 0.041 point a lock
period at 1.5 ms, so it gives no figure. The deck was lengthened from
1 ms to 1.5 ms because at fast the oscillators slip for up to 500 us
after RUN before they pull in. ILO1 at fast still sits near the end of
its lock range, and the loop bench at fast slips a cycle after its kick.
