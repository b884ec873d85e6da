Simulator stops at IREF and EN_B
================================

1. Case
-------

With transient options looser than the sign-off set (gear, reltol 1e-4,
abstol 1e-12, vntol 1e-6, chgtol 1e-18, max step 100 ns), the core deck
stops with "timestep too small, trouble with node IREF" and the whole-macro
decks with "trouble with node EN_B". At chgtol 1e-14 and reltol 1e-3 a core
lock period costs about a fifth of its sign-off cost, so the looser set was
worth a search for the devices that carry the stops.

2. Cause
--------

The named node does not locate the failure. IREF is the first node of the
core netlist in ngspice's order, and EN_B the first of the macro netlist;
the stop names whichever node heads the list once every node fails its
convergence test. Printing the Newton iterates of a failing step shows the
whole circuit diverging at once, a few hundred picoseconds after a
comparator edge of an oscillator. After a failed attempt the simulator
retries from the diverged iterate with a shorter step, and the kit's PSP
devices (OSDI) carry no voltage limiting, so the retry never returns to
the last converged point and the step shrinks to the minimum.

Scratch runs on the schematic (decks under build/, not kept) tried, each
alone, with the looser options:

- the PMOS gate current and GIDL switched off on the IREF line, a gate
  resistance on every device, 1 fF on every node, rshunt, KLU, pivrel,
  trapezoidal and first-order integration, trtol, vntol and itl4 up to 5000;
- antenna diodes on the comparator inputs, and starved and unstarved logic
  after the comparators;
- three copies of ILO1 alone on an ideal bias, with no bias cell, sequencer
  or header at all.

None of them removed the stops, and the three-ILO1 deck stops at tt, slow
and fast. The rate is near one stop in a hundred comparator edges. The
stops are therefore a property of the comparator edge with these models and
options, not of one device on the IREF line or of the header gate.

3. Fix
------

The sign-off options stay as they are and the decks keep their 100 ns
maximum step. On the three-ILO1 deck the options gear, reltol 1e-4,
abstol 1e-12, vntol 1e-6 and chgtol 1e-18 ran with no stop at tt, slow and
fast with a maximum step of 200 ns; a maximum step of 0.5 us, or abstol
1e-11, brought the stops back. They cost about 300 accepted time points a
comparator edge, so a core lock period costs about 40 s of CPU and a
whole-macro period about 103 s at tt (make speed, runs/speed.txt). The
targets of 5 s and 12 s are not met, and the tone, wake, static and
mismatch benches cannot all run in CI at this cost. The kit's model cards
were never changed.

The header-turn-on stops of the whole macro at slow and fast (tone bench,
38.1 us and 6.9 us, sign-off options) are a second, separate case. They are
open, with the tone and wake rows at those corners, on the pending list.

4. The stop at ILO1's release
-----------------------------

With the drawn ilo_bp in the benches, the tone deck at tt stopped at
21.2 us (sign-off options), where the schematic netlist had run through.
All node voltages saved up to the stop show the same event in every
variant tried: while RUN is still low, VS creeps up from 0 V at one 5 nA
unit into its 600 fF capacitor, and about 20 us after the headers turn on
it passes the comparator threshold of both ILO1 sides at once. Both sides
are identical on the schematic, so their comparators and the NOR latch
release in lockstep and slowly, and the Newton iteration fails there.

The cut tone deck (150 us, schematic except ilo_bp, scratch runs under
build/, not kept) gave these results:

+---------------------------------------------+------------+-------------+------------+
| Variant                                     | tt         | slow        | fast       |
+=============================================+============+=============+============+
| as landed, drawn ilo_bp                     | 21.2 us    | not run     | not run    |
+---------------------------------------------+------------+-------------+------------+
| Q held low while RUN is low                 | 21.2 us    | no start    | passes     |
+---------------------------------------------+------------+-------------+------------+
| IREF from a self-cascoded kit NMOS sink     | 28.1 us    | 96.6 us     | passes     |
+---------------------------------------------+------------+-------------+------------+
| supply and IREF ramped before EN            | 28.2 us    | 33.5 us     | passes     |
+---------------------------------------------+------------+-------------+------------+
| VS fast start while RUN is low              | passes     | 35.5 us     | passes     |
+---------------------------------------------+------------+-------------+------------+
| fast start in ILO1 and ilo_bp, as landed    | passes     | no start    | passes     |
+---------------------------------------------+------------+-------------+------------+

"No start" is a failed operating point. The last row is also the CI run of
the full tone deck (1.39 ms), which ran through at tt and fast. ILO1 now carries the fast start:
while RUN is low, nine more 5 nA units charge VS into nine more copies of
its diode at the same current density, and VS stays where it is when they
let go. In the cut power deck at tt (all nodes saved) ILO1's VS, with the
fast start, was at 93 % of its level 15 us after the headers turned on,
where ILO2's VS, still without it then, was at 56 % after 29 us. At slow the stops fall on lock
clock edges in the always-on cell and sequencer (35.5 us and 96.6 us), as
they do in the sequencer bench alone (aon_seq at slow, 16.5 us, node
RST_N), which holds only the kit's standard cells. Those stops are open,
with the rows that need the whole macro at slow.

The drawn ilo_bp carries the same fast start on ILO2's VS and on the
replica's VSR, with one RUN inverter for both. In its sign-off run
(``signoff run signoff/ilo_bp.toml``, extracted layout) the injection
ratio r of the two sides is 0.269 and 0.270 at tt, 0.270 and 0.271 at
slow, and 0.255 and 0.258 at fast.

5. What the stop is
-------------------

The centring deck with the loop capacitor started from the circuit's own
preset stopped at tt at 61.6 us (sign-off options), during a stretch of
100 ns steps, just as the first-stage output of an ILO2 comparator left the
rail. The same deck with the simulator's debug output on reports, at every
retry of that step, "non-convergence, node iref is nan": the solution
vector holds NaN, and IREF is only where the check starts. Each kit device
evaluated alone at the node voltages of the last accepted point (341
devices, operating point and a 10 ps transient, scratch decks under
build/) gives finite currents and charges, so the NaN comes from a Newton
iterate away from that point, and the retries from that iterate never
recover. A second case, the core deck at chgtol 1e-14 with a 50 ns maximum
step, stopped at tt at 28.2 us while the replica comparator's second stage
(T1) was half way through its swing. Raising the iteration limit to 100
left both stops at the same time point, to the picosecond.

These option sets were tried in this round on the core deck (static bench,
300 us, extracted ilo_bp, scratch runs under build/):

+----------------------------------------------+-----------+-----------+-----------+----------------+
| Options beyond the sign-off set              | tt        | slow      | fast      | CPU per period |
+==============================================+===========+===========+===========+================+
| chgtol 1e-14                                 | 124.3 us  | 101.2 us  | passes    | 20 s (fast)    |
+----------------------------------------------+-----------+-----------+-----------+----------------+
| chgtol 1e-14, PMOS gate current off (copy of |           | 218.6 us  |           |                |
| the cards for this diagnosis only)           |           |           |           |                |
+----------------------------------------------+-----------+-----------+-----------+----------------+
| chgtol 1e-14, itl4 100                       | 124.3 us  | 101.2 us  |           |                |
+----------------------------------------------+-----------+-----------+-----------+----------------+
| chgtol 1e-14, 50 ns maximum step             | 28.2 us   | 71.0 us   |           |                |
+----------------------------------------------+-----------+-----------+-----------+----------------+
| reltol 1e-3                                  | 28.2 us   | 132.8 us  |           |                |
+----------------------------------------------+-----------+-----------+-----------+----------------+
| trapezoidal integration                      | passes    | passes    |           | 47 s (tt)      |
+----------------------------------------------+-----------+-----------+-----------+----------------+
| trtol 20                                     | passes    | passes    |           | 47 s (tt)      |
+----------------------------------------------+-----------+-----------+-----------+----------------+

At the sign-off options the same 300 us cost 51 s a lock period at tt
(120 us run), so trapezoidal integration and trtol 20 save nothing, and
chgtol 1e-14 halves the cost at fast but stops at tt and slow. An empty
cell was not run. With the PMOS gate current off in the
diagnosis copy, the slow run stopped later but still stopped, so the gate
current is not the only path to the NaN.

The centring deck in CI draws its 30 mV step one lock period after RUN
rises, where the stopped deck drew it at once. That deck ran through at tt,
slow and fast, in a pre-run and in CI. Moving the step changes the time
steps of the whole run, so it also moves where a stop can fall. The step
was moved after the stop. The later step also keeps the oscillators' start
out of the step response, and the first sample, which ends before the step,
is not fitted.

6. Stops on the netlist with the gate-switched trim
---------------------------------------------------

On the bias cell with the gate-switched trim and the stacked pump sources,
the trim search at tt (make sweep-trim-tt, sign-off options) stopped with
"timestep too small, trouble with node IREF" at code 8 (218.6 us) and
code 0 (645.9 us); code 15 ran through. The nominal static decks at tt,
slow and fast, the five crossings and all 40 mismatch samples at tt ran
through on the same netlist. The always-on bench still stops at slow and at
the ss crossings on a LOCK rising edge. In scratch copies of the slow deck
cut at 110 us (not kept), the stop at 96.6 us did not occur when the LOCK
edge changed from 20 to 21 ns, the LOCK source from 10 to 1 kOhm, the
supply by 0.1 mV or the sequencer was replaced by sources, and it moved to
the LOCK rise at 35.5 us with rshunt or KLU; on the full-length deck,
removing the first synchroniser flop's always-off input device left it at
96.6 us. No
circuit change was made for these stops; the rows stay pending.
