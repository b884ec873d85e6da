Synchroniser leakage in power-down
==================================

1. Case
-------

The EN synchroniser sits in the always-on cell aon, on VDD, because flops on
VDDD would power up in any state with their clear already released. Built
from two of the kit's sg13g2_dfrbp_1, it draws 26.4 nA from VDD in its
power-down state (clock low, reset asserted, D high on the first flop). The
headers and every always-on device together are budgeted 20 nA at the fast
corner, so the kit flop cannot be used.

2. Cause
--------

Each kit flop holds several nodes high over off minimum-length NMOS of
0.42 um and 0.74 um width, and leaks 13.2 nA at ff, 1.32 V and 70 C.
Long channels do not help on the NMOS side of this kit. The sg13_lv_nmos
model leaks least at minimum length, while 1 um and 10 um devices of the
same width leak 11 and 3 times more. Long channels do cut PMOS leakage.

3. Fix
------

aon holds the synchroniser in two custom flops of C2MOS master and slave
latches, with clocked NAND gates for the asynchronous clear. Their NMOS are
0.3u/0.13u and their PMOS 0.3u/0.5u. The flops take both clock phases from
the lock clock gate, so they need no clock inverter of their own. Every node
that is high in power-down is pulled down through off minimum-length NMOS,
two in series wherever the logic allows, and a two-device stack leaks a
quarter of a single device.

The clear (clrb) is released by a 0.15u/20u PMOS 35 to 60 ns after EN rises.
When EN rises while LOCK is high, the gated clock LOCK_AON rises with EN, and
the late release keeps the synchroniser from taking that edge.

4. Evidence
-----------

The table below lists the figures of the aon_pd bench at the fast corner
(ff, 1.32 V, 70 C). The aon figures come from the schematic with its
estimated wire loads, and the kit flop figure from the kit's own transistor
netlist of sg13g2_dfrbp_1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value (nA)
   * - two sg13g2_dfrbp_1 (kit_sync_pd_na)
     - 26.4
   * - whole aon cell with its headers (aon_pd_na)
     - 6.80
   * - aon headers alone (aon_pd_header_na)
     - 0.68
   * - aon, READY_INT and LG_EN at mid-rail (aon_pd_mid_na)
     - 6.92
   * - cost of LOCK toggling at the pin (aon_pd_lock_na)
     - 0.08

The device figures below come from the aon_mos bench at the same corner.
Each device has its drain at VDD and its gate at its off level.

.. list-table::
   :header-rows: 1

   * - Device
     - Leakage (nA)
   * - sg13_lv_nmos 0.3u/0.13u
     - 0.30
   * - sg13_lv_nmos 0.3u/1u
     - 3.37
   * - sg13_lv_nmos 0.3u/10u
     - 0.89
   * - two sg13_lv_nmos 0.3u/0.13u in series
     - 0.08
   * - sg13_lv_pmos 2u/0.13u
     - 4.44
   * - sg13_lv_pmos 2u/0.5u
     - 0.29

The clear release margin (clear_margin_ns in the aon_wake bench, from the
schematic) is 32 ns at fast, 39 ns at typical and 55 ns at slow, measured
from LOCK_AON at 90 % to clrb at 30 % of VDD.
