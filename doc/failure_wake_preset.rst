The loop preset overshoots at wake-up and stops the masters
============================================================

1. Case
-------

Whole macro from a cold supply (wake bench: VDD ramps from 0 in 10 us, EN
rises 15 us later through 2 kOhm, LOCK 32.768 kHz through 2 kOhm, TRIM = 9,
1.5 ms, schematic with the extracted ilo_bp). On the netlist with the
gate-switched trim and the stacked pump sources, at fast (ff, 1.32 V,
70 C) the oscillators gave no Q1 edge until about 1.1 ms, READY came
893.5 us after EN with the channel unlocked, and the last eight Q1
windows of the run were not locked either (duty spread 25.2 points), so
the bench gave no settle figure (make sweep-wake-fast on that netlist,
runs/pump_trim_netlist/wake_fast.txt).

2. Cause
--------

The run's waveforms (a 350 us copy of the deck that also saved VLOOP,
the preset node and the pump nodes; not kept) show the loop capacitor
node VLOOPC starting at VDDA/2 = 0.66 V when the headers close and the
preset, which is meant to hold VLOOP at the masters' unit bias while RUN
is low, driving VLOOPC up to 1.21 V within 55 us of EN. VLOOP lagged:
it sat below VLOOPC (1.04 V against 1.15 V at 35 us after EN), with the
follower cut off, and rose at about 1.9 mV/us. VLOOP is pulled up only by
the follower's 20 nA bias, and it carries the gates of the three masters,
the preset device and, at TRIM = 9, six trim units (0.6u/47u each), about
10 pF by that slew at 20 nA. The preset loop closes round that slow follower, so the preset
integrated far past its target before VLOOP caught up, and VLOOP then
went on to 1.29 V, where the masters are off. RUN rose 70 us after EN
with VLOOPC near 1.18 V. From there only the pump's late-error sink
(1.94 nA at fast, three VBN units in series) returns VLOOPC, at about
0.3 mV/us, so VLOOPC reached its 0.88 V balance only about 1.1 ms after
EN. The earlier single 0.15u/10u sink carried 6.55 nA at fast and
returned the same overshoot about three times faster, which is why the
miss grew with the stacked pump sources.

3. Fix
------

While RUN is low the follower gets four more follower pairs (MFF, four
0.5u/4u devices, and MFBF, four 4u/10u bias devices on IREF), each at
the follower's own current density, so VLOOP keeps the same drop to
VLOOPC and nothing moves when they switch off at RUN; VLOOP now slews up
at 100 nA. The preset is widened from two to three units (MPD 6u/20u,
MP0 1.32u/10u), the same target at 13.2 nA, so it moves VLOOPC at
about 6.6 mV/us. The preset still overshoots on the landed netlist
(VLOOPC peaks at 0.694 V at tt and 1.155 V at fast), but it is back
within 21 mV of its balance at tt and 42 mV at fast when RUN rises
(wake sweeps, section 5), so the pump no longer has a large error to
return. The pump keeps its stacked sources, so the centring rows keep
their matched early and late currents. The boost costs nothing once RUN
is high and nothing in power-down, where VDDA is off.

4. Evidence
-----------

See section 5 for the sweeps on the landed netlist. In a scratch copy
with the boost, the break-before-make lock phases and ILO2's C_L at
17.4 um (make sweep-wake-fast, not kept), VLOOPC peaked at 1.15 V
(25 us after EN) and was back at 0.86 V when RUN rose, the channel
locked about 600 us after EN, and READY came 893.5 us after EN with the
duty 0.18 points from its final value in the window at READY and at most
0.22 points in every window after it, all locked.

At slow (ss, 1.08 V, 0 C) the wake deck stops in the simulator ("timestep
too small", first node of the macro netlist) on a LOCK rising edge: at
155.6 us on the landed netlist and on the scratch copy above, and at
247.6 us when LOCK starts 0.5 us later. This is the stop on a LOCK rising
edge that the always-on bench already shows at slow (Simulator stops at
IREF and EN_B, section 6). The wake rows at slow therefore have no figure.

5. Landed
---------

On the landed netlist (boost, break-before-make lock phases, ILO2 C_L
17.375 um), make sweep-wake-CORNER (schematic with the extracted
ilo_bp, runs/wake_*.txt):

+--------+-----------+-------------------+-------------------------------+
| Corner | READY     | At READY, worst   | Before (pump and trim         |
|        | after EN  | window after it   | netlist)                      |
+========+===========+===================+===============================+
| tt     | 893.5 us  | 0.04, 0.07 pts    | not run on that netlist       |
+--------+-----------+-------------------+-------------------------------+
| slow   | stop at   | no figure         | stop at 155.6 us              |
|        | 155.6 us  |                   |                               |
+--------+-----------+-------------------+-------------------------------+
| fast   | 893.5 us  | 0.17, 0.22 pts    | unlocked at READY and at the  |
|        |           |                   | end of the run                |
+--------+-----------+-------------------+-------------------------------+

Every Q1 window from READY to the end of the run is locked at tt and
fast. RUN rises 69.6 us after EN. The boost and the wider preset act
only while RUN is low; the static, loop and centring decks start from
the loop preset's operating point, which the boost leaves where it was.
