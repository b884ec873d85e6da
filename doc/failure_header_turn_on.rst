Simulator stops after header turn-on, slewed-header attempt
===========================================================

1. Case
-------

The whole-macro decks stop with "timestep too small" at node EN_B of the
always-on cell at slow and fast. EN_B drives the gates of both headers
(2u/0.5u each), so when EN rises the headers switch fully on within
nanoseconds and charge the 15 pF of decoupling from the always-on supply.
In the tone deck cut to 100 us after EN (EN at 2 us, sign-off transient
options, schematic) the stop is at 6.92 us at fast (ff, 1.32 V, 70 C) and
at 38.09 us at slow (ss, 1.08 V, 0 C).

2. What was seen
----------------

None of the stops falls within the turn-on itself, which ends 0.3 to 0.7 us
after EN. The stop at fast comes about 5 us after EN, while the core's bias
settles, and the stop at slow comes at the second lock edge, where EN_SYNC
and RUN start the core.

In power-down the 5 nA drawn from the IREF pin flows through the bias
cell's diode-connected PMOS from VDDA, which is off, so IREF sits at
-0.16 V to -0.31 V and VDDA slightly below ground (-30 mV at fast) in the
tone deck's initial state. At slow the operating point of that state does
not converge (gmin and source stepping both fail) and ngspice starts from a
transient operating point.

The listening-power deck ramps VDD and the IREF current from zero over
10 us and raises EN at 15 us. Cut to 100 us after EN, it ran to the end at
slow and fast with the present cell. Its peak supply current at turn-on was
285 uA at fast and 150 uA at slow.

3. Attempt
----------

The headers were given their own gate node with a slew-limited drive, and
each rail was held at VSS in power-down. The devices tried are listed in
the next table.

=========  ===================  ==============================================
Device     Size                 Purpose
=========  ===================  ==============================================
MHGP       0.3u/0.13u PMOS      pulls the header gate to VDD while EN is low
MHGN1, 2   0.15u/4u NMOS stack  pulls the header gate down with a small current
CMA        0.5 pF MIM           Miller capacitor from the header gate to VDDA
MPDA       0.3u/1u NMOS         holds VDDA at VSS while EN_B is high
MPDD       0.3u/1u NMOS         holds VDDD at VSS while EN_B is high
=========  ===================  ==============================================

While VDDA rises, the gate pull-down current flows through CMA, so the rail
slews at that current over 0.5 pF. The rail pull-downs are gated by EN_B,
so they turn off before the headers conduct.

4. Evidence
-----------

Every run below used signoff sim on the schematic with the sign-off options
unchanged. The cut decks ran in a scratch folder and are not kept. The
present cell's wake-bench figures at fast and slow are those recorded for
the CI rows and were not rerun. The next table gives the time reached in
each deck.

==========================  ======  ========================  ========================
Deck                        Corner  Present cell              Slewed headers
==========================  ======  ========================  ========================
tone, cut to 102 us         fast    stop at 6.92 us           end reached
tone, cut to 102 us         slow    stop at 38.09 us          stop at 35.53 us
tone, cut to 102 us         tt      not run                   end reached
listening power, cut        fast    end reached (115 us)      stop at 23.18 us
listening power, cut        slow    end reached (115 us)      stop at 64.04 us
listening power, cut        tt      not run                   end reached (115 us)
power-down, cut to 60 us    fast    end reached               stop at 23.18 us
always-on wake bench        fast    met, READY 3.6 ns         met, READY 3.59 ns
always-on wake bench        slow    stop at 96.6 us, EN       stop at 66.04 us, EN
always-on wake bench        tt      met, READY 4.36 ns        met, READY 4.36 ns
==========================  ======  ========================  ========================

Every stop in the table names EN_B, except the always-on wake bench at
slow, which names EN. Minimum-size rail pull-downs (0.15u/0.13u) moved the
stop of the cut tone deck at fast back to 5.73 us, and the slewed headers
without any rail pull-down stopped the cut power-down deck at fast at
22.41 us.

The slewed headers met their own aim. With the always-on cell alone (2 pF
and 6 MOhm on VDDA, EN at 5 us) VDDA rose from 10 % to 90 % in 0.27 us at
fast, 0.33 us at tt and 0.45 us at slow, with a peak supply current of
93 uA, 76 uA and 55 uA. In the always-on wake bench the peak was 104 uA at
fast and 76 uA at tt (216 uA at tt with the present cell), and in the cut
listening-power deck 72 uA at tt.

The always-on power-down bench (lock clock running) gave the cell currents
in the next table.

======  ============  ==============
Corner  Present cell  Slewed headers
======  ============  ==============
fast    6.80 nA       11.07 nA
tt      0.54 nA       0.96 nA
slow    0.07 nA       0.12 nA
======  ============  ==============

The rail pull-downs account for most of the rise, because their gates,
held at VDD in power-down, carry 1.7 nA each at fast. The off NMOS stack on
the header gate leaks 0.9 nA at fast. With minimum-size pull-downs the fast
figure was 7.77 nA.

5. Status
---------

The slewed headers are not kept. They cut the inrush by a factor of about
three, but the stops only moved, and the power-down deck at fast, the bench
of the power-down current row, would stop at 23 us where it now runs. The
stop follows small changes of the circuit that do not touch the turn-on, as
in "Oscillator comparator convergence failure" (section 5) and "Simulator
stops at the header gate after turn-on" (section 4). This points at the
simulator's iteration while the core settles rather than at the inrush. A
defined IREF level in power-down, so that the initial state has an
operating point at slow, is the next thing to try.
