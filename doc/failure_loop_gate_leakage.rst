Centring loop offset from master gate current
=============================================

1. Case
-------

In the first bias schematic the centring loop's charge pump drove the gates
of the current masters directly: the ILO1 and ILO2 masters (10u/20u and
6.18u/20u), the replica master (6.4u/20u) and the four trim devices sat on
the loop capacitor node. The loop settled with a static phase error, and the
error moved with corner and temperature, so the trim code that centred ILO1
at tt did not centre it at ff.

2. Cause
--------

The masters are long and wide for matching, about 550 um2 of thin gate oxide
in all, and sg13_lv PMOS gate tunnelling flows even at a gate-source voltage
near threshold. An operating-point run of the seven master devices at their
14 nA bias gives 18 pA of total gate current at tt (1.2 V, 27 C) and 29 pA at
ff (1.32 V, 70 C). The loop cancels a steady current on its capacitor only
with a net pump pulse of the same charge every lock period: 18 pA over
30.5 us is 0.55 fC, which the 5 nA pump delivers in 0.11 us, a standing
phase error of about 1.3 degrees of the lock period, different at each
corner. The trim, set once at tt, cannot remove a corner-dependent error.

3. Fix
------

The charge pump now drives only a small node, VLOOPC, on the 37x37 um MIM
loop capacitor. A PMOS source follower (0.5u/4u, 2 um2 of gate) with a
20 nA tail copies it, one source-gate voltage higher, to VLOOP, which carries
the masters' gates. The follower supplies the masters' gate current from its
tail, and the loop capacitor now carries 2 um2 of gate oxide instead of
about 550 um2, plus the switches. The level shift also gives the
pump more headroom at the slow corner.

4. Evidence
-----------

The gate currents above come from an operating-point run of the master
devices alone at tt and ff (schematic devices, not an extracted layout).
The loop behaviour with the follower is from the static bench at tt; see the
datasheet's results table for the run that reports it.
