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

3. Handling
-----------

The model bench measures the charge that each side keeps as its C_INJ lets
go, from the block locked to an ideal LK, and the model carries it in the
edge recursion as 1 - beta = kept / (1 + r). With it the model's static duty
moves from about 36 % to about 49 % at tt. The circuit is unchanged; making
the C_INJ switch phases break-before-make in ilo_osc would remove the loss.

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

The fix is not landed. It needs the phase generator in ilo_osc, which
ILO1 (ilo_a2p) shares, the drawn ilo_bp redrawn and checked, and ILO2
re-centred at tt by about 3 % of its frequency: by its C_L rather than by
its master, because lowering the master by 3 % would bring the
ILO2-to-replica ratio to about 1.011, at the edge of its row.
