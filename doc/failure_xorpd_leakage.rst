Phase comparator power-down leakage
===================================

1. Case
-------

The first xorpd schematic drew 3.15 nA from VDD in power-down in the
xorpd_duty bench at the fast corner (ff, 1.32 V, 70 C), against about 1 nA
expected from its one VDD node held high by off NMOS devices.

2. Cause
--------

Almost half of the current was gate tunnelling, not channel leakage. At fast
70 C a thin-oxide sg13_lv_nmos with its gate at 1.32 V draws about
4.4 nA/um2 through the gate (0.5 nA/um2 at tt), and a sg13_lv_pmos with
its gate at 0 V about 0.4 nA/um2. The OUT driver NMOS (0.5u/0.5u) is on
through power-down and alone drew about 1.1 nA. The NAND pull-ups
(0.3u/1u) held at VDD over a low gate added 0.2 nA, and the two-device
pull-down stack (0.15u/2u each) leaked 1.3 nA.

3. Fix
------

The OUT driver NMOS is 0.3u/0.13u, which still gives 1 to 2 ns falling edges
into 100 fF. The NAND pull-ups are 0.15u/0.5u. The ISO pull-down is two
0.15u/4u devices in series below the X device, so the stack stays long even
when a floating X sits high.

4. Evidence
-----------

The following figures are from the schematic, xorpd_duty bench at fast. The
failing variant was run on a copy of the netlisted cell with the first VDD
devices put back.

.. list-table::
   :header-rows: 1

   * - VDD part
     - pd_na
     - duty_pct
   * - first sizes
     - 3.15
     - 50.008
   * - final sizes
     - 1.04
     - 50.008
