Simulator stops at header turn-on and core start
================================================

1. Case
-------

The whole-macro tone deck, cut to 100 us after EN (EN at 2 us, sign-off
transient options, schematic), stopped with "timestep too small" at node
EN_B of the always-on cell: at fast (ff, 1.32 V, 70 C) at 6.92 us and at
slow (ss, 1.08 V, 0 C) at 38.09 us. EN_B drove the gates of both headers
(2u/0.5u each), so when EN rose the headers switched fully on within
nanoseconds and charged the 15 pF of decoupling from the always-on supply.
While the headers were off, VDDA and VDDD had no defined level and floated
below ground.

2. Cause
--------

Two parts of the cell left the rails undefined or hard driven:

- In power-down nothing held VDDA or VDDD. The 5 nA drawn from the IREF pin
  flows through the bias cell's diode-connected PMOS from VDDA, so the rail
  was pulled below ground until junctions conducted.
- At turn-on the header gate fell as fast as EN_B, and the rails rose at the
  full header current (a few hundred microamperes, limited only by about
  4 kOhm).

The stop at fast comes from the second part. The stop at slow is at the
second lock edge (35 to 38 us), where EN_SYNC and RUN start the core, and
at slow the deck's operating point with EN low does not converge (gmin and
source stepping both fail, and ngspice starts from a transient operating
point). The same cut deck built from the listening-power deck, where VDD
and the IREF current ramp up from zero over 10 us, passed 100 us after EN
at slow and fast with the old cell.

3. Fix
------

The headers get their own gate node, with a slew-limited drive, and each
rail is held at VSS in power-down.

The following devices are placed in the always-on cell.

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
slews at that current over 0.5 pF and the header current stays at the
decoupling charge rate. The rail pull-downs are gated by EN_B, so they turn
off before the headers start to conduct and are off while the macro is
listening. In power-down they carry only the headers' off current, which
the supply delivers in any case. Their gates, held at VDD in power-down,
carry tunnelling current, 1.7 nA each at fast, and the off NMOS stack on the
header gate leaks 0.9 nA at fast.

4. Evidence
-----------

Runs with signoff sim on the schematic, sign-off options unchanged, in
build/h-aon-runs (not kept). The cut tone deck is the tone deck run to
102 us. The table below gives the time reached.

======  ======================  =====================================
Corner  Old cell                New cell
======  ======================  =====================================
fast    stop at 6.92 us, EN_B   102 us reached, VDDA 1.312 V at 101 us
slow    stop at 38.09 us, EN_B  stop at 35.53 us, EN_B (core start)
tt      not run                 102 us reached, VDDA 1.200 V at 101 us
======  ======================  =====================================

The always-on cell alone (2 pF and 6 MOhm on VDDA, 6 MOhm on VDDD, EN at
5 us) gives the turn-on figures in the next table.

======  ===============  ==================  ================
Corner  VDDA 10 to 90 %  EN to VDDA at 90 %  Peak VDD current
======  ===============  ==================  ================
fast    0.27 us          0.43 us             93 uA
tt      0.33 us          0.53 us             76 uA
slow    0.45 us          0.74 us             55 uA
======  ===============  ==================  ================

With the old cell the peak supply current at turn-on in the cut
listening-power deck was 285 uA at fast and 150 uA at slow.

The always-on cell's power-down current (always-on power-down bench, lock
clock running, schematic) is given in the next table. The old-cell figure
is an earlier run of the same bench on the same netlist.

======  ========  ========
Corner  Old cell  New cell
======  ========  ========
fast    6.80 nA   11.07 nA
tt      not run   0.96 nA
slow    not run   0.12 nA
======  ========  ========

Pull-downs of minimum size (0.15u/0.13u) brought the fast figure to
7.77 nA, but the cut tone deck then stopped again at fast, at 5.73 us,
node EN_B. The stop still moves with small changes that do not touch the
turn-on itself, so the pass at fast is not yet robust, and the larger
pull-downs are kept because they are the size that ran.

5. Open
-------

The tone deck at slow still stops at the core start, so the rows that it
measures at slow stay pending. The next step is a defined state of the
IREF pin in power-down, or a tone deck that ramps VDD and IREF as the
listening-power deck does.
