ILO1 out of lock at the fast corner
===================================

1. Case
-------

At the fast corner (ff, 1.32 V, 70 C) the core does not lock: the static
bench reports "not locked" and no static duty. ILO1's rising edge moves
later by about 30 degrees of the lock period in each period and wraps round
every 8 to 12 periods, so ILO1 runs slower than the lock clock by more than
its lock range. The row static_duty_corners stays pending at fast, and
tone_response_corners with it.

2. Attempts
-----------

Three attempts are recorded; all runs are core transients on the schematic.

1. First bias cell, the loop capacitor preset through a one-device NMOS
   switch: in a 1 ms core transient at fast the loop node stayed near its
   preset level, held there by the open switch's leakage (0.17 nA at 0.4 V
   for a 0.15u/0.13u device at this corner) against pump pulses of a few nA.
2. Preset switch of two stacked minimum-length NMOS (sg13_lv NMOS leaks
   least at 0.13 um at this corner) with a long PMOS: the pump now fought
   about 0.2 nA of leakage with 1 to 3 us pulses every second period, the
   loop node moved by about 6 mV between them, and ILO1's phase wandered
   from 103 to 170 degrees. The static bench at fast (signoff sim, static,
   fast, schematic) read "not locked: duty spread 35.37 points over 16
   periods".
3. T-switch for the preset (its middle node held at VD while RUN is high)
   and a dummy pump node VD that follows VLOOPC one follower drop below
   VLOOP: the pump pulses fell to 0.5 to 1.6 us and the loop node held
   within 3 mV, yet ILO1 still slipped as in the case above.

3. Cause, as far as known
-------------------------

The third attempt shows that the slip is not the loop capacitor's leakage:
with the loop node steady, ILO1's own net charging current (its master
minus the transconductor's sink) or its node capacitance does not follow
the replica at this corner. The centring loop sets the unit current from
the replica, which is an ILO2 side; ILO1 differs in C_INJ (12.4 um square
against the 9.6 um of these runs) and in the transconductor's sink. Which of these moves at
fast has not been simulated apart yet.

4. Next step
------------

Run ILO1 alone at fast and tt with the unit current that the loop sets at
each corner, and compare its free-running frequency with the lock clock and
the transconductor's sink with its tt share. The pending rows stay until
then.

5. Block runs of the model bench
--------------------------------

The model bench (benches/model.py, signoff sim at tt, slow and fast,
schematic with the extracted ilo_bp) now measures these parts apart. The
table below gives each as a share of the replica's, which the centring loop
holds at its charge to trip in one half lock period.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Share
     - tt
     - slow
     - fast
   * - ILO1 node charge to trip, C_node V_INV over the replica's
     - 0.840
     - 0.851
     - 0.857
   * - ILO1 master over the replica master (bias cell, k1)
     - 1.494
     - 1.501
     - 1.483
   * - transconductor standing sink over the replica current
     - 0.455
     - 0.457
     - 0.575
   * - ILO1 free half period over the lock half period
     - 0.808
     - 0.815
     - 0.944
   * - ILO1 lag after the LOCK rise, model
     - 76 degrees
     - 80 degrees
     - 150 degrees

ILO1's own node follows the replica within 2 % at every corner. The
transconductor's standing sink, though, takes 0.575 of the replica current
at fast against 0.455 at tt and slow, so ILO1's net charging current falls
by 13 % against the replica there. The model then puts ILO1 150 degrees
after the LOCK rise, 30 degrees from the end of its lock range, where the
static bench shows it slipping. At tt the model's 76 degrees agrees with
the static bench's 77.5 degrees. The fix is a transconductor tail whose
standing sink keeps its share of the replica current at fast; it has not
been designed yet.

6. Fourth attempt: ILO1 master widened
--------------------------------------

Following section 5, the ILO1 master of the bias cell was widened from
10u/20u to 10.5u/20u in a copy of the design, which the model places at
47 degrees at tt and 112 degrees at fast. The copy was run with signoff sim
(schematic with the extracted ilo_bp) and is not landed. The results are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Run
     - 10u/20u (landed)
     - 10.5u/20u (copy)
   * - static, fast
     - Q1 drops edges, spread 2.7 points
     - one Q1 and one Q2 edge in every lock period from the fourth,
       ILO1 at 104 degrees, last 8 windows 51.5 to 53.0 %, spread 1.17
       points, so still no static value
   * - tone, fast
     - not locked, Q1 slips
     - edges locked, residual 1.29 points about the fit, so no
       modulation figure
   * - static, tt
     - 49.73 %, drift 0.016 point a period, ILO1 at 77.5 degrees
     - 49.86 %, drift 0.023 point a period (above the 0.02 limit), ILO1
       at 51 degrees
   * - tone, tt
     - 3.75 points
     - 3.12 points

The wider master ends the slip at fast, as the model predicts, but it costs
a sixth of the modulation at tt, where ILO1 moves toward the early end of
its range, and neither fast row gets a figure, because the duty still
spreads more than 1 point. The design keeps 10u/20u. A transconductor
whose standing sink keeps its share of the replica current at every corner
remains the fix to build, because it moves ILO1 at fast alone.

7. After the pump and trim change
---------------------------------

With the gate-switched trim and the stacked charge-pump sources of the
bias cell (doc/failure_replica_ratio_fast.rst and
doc/failure_centring_step_direction.rst), the core locks at fast: the
static sweep keeps one Q1 and one Q2 edge in every lock period and settles
at 58.26 % (drift -0.004 point a lock period), and the tone bench gives
7.01 points at 2.5 kHz (signoff sim, schematic with the extracted
ilo_bp). Which of the two changes ended the slip was not run apart. ILO1
still sits 144.5 degrees after the LOCK rise there, against 77.6 at tt, so
it is near the end of its lock range, and the loop bench's kick at fast
now makes Q1 drop an edge in the lock period at 401.7 us, where the netlist
before the change read 0.601 (runs/pump_trim_netlist/loop_fast.txt). The transconductor's
standing sink, 0.575 of the replica current at fast against 0.455 at tt,
is still the cause named in section 5, and a tail whose sink keeps its tt
share is still the fix; it is not built. With the break-before-make lock
phases and ILO2's C_L at 17.375 um the static duty at fast is 49.06 %, but
ILO1 still sits 145.3 degrees after the LOCK rise and the loop bench at
fast slips a cycle after its kick (runs/loop_fast.txt), so loop_stability
at fast stays on the pending list.
