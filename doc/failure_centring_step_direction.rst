Centring loop contraction for an early replica at slow
======================================================

1. Case
-------

The centring deck starts from the circuit's own loop preset and draws
61.5 fC from the loop capacitor one lock period after RUN rises, a 30 mV
step down. The replica then starts early (initial errors of -13.7 us at tt,
-8.8 us at slow and -19.8 us at fast). The loop contracted the error by
0.742 a lock period at tt and 0.812 at fast, but by 0.884 at slow, above the
0.85 of centring_contraction, and it had not settled after 30 lock periods
at slow (-614 ns) or fast (-130 ns, scattered) (CI, schematic with the
extracted ilo_bp). The earlier deck started 30 mV above the settled value,
a late replica, and read 0.692 at slow.

2. Cause
--------

The two directions are driven by different charge-pump sources. An early
replica is corrected by a 0.15u/5u PMOS on IREF (switched by DN), a late
one by a 0.15u/10u NMOS on VBN (switched by UP). Both are a quarter of the
width of the diodes they mirror (1u/10u and 0.5u/10u), and at 0.15 um the
kit's narrow-width shift dominates. An operating-point run of the two pump
mirrors alone, each diode at 5 nA and each output at half the supply
(scratch deck, not kept), gave these currents, in nA:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Pump device
     - tt
     - slow
     - fast
     - ff_low
   * - PMOS 0.15u/5u (early errors), as it was
     - 1.33
     - 0.74
     - 2.71
     - 2.71
   * - NMOS 0.15u/10u (late errors), as it was
     - 3.27
     - 1.40
     - 6.55
     - 6.46
   * - PMOS, three 1u/10u in series
     - 1.68
     - 1.67
     - 1.68
     - 1.68
   * - NMOS, three 0.5u/10u in series
     - 1.73
     - 1.66
     - 1.94
     - 1.92

So the early-error source at slow carried 0.56 of its tt current, and the
loop's gain for an early replica fell by the same factor; the sink for
late errors carried 2.5 times the source at tt. The phase detector's
balance point does not depend on the two currents (only one of UP and DN
runs in a measuring period, from B's trip to the LOCK_G fall or the
reverse), so the mismatch set the gain of each sign, not the centre.

A single NMOS of the diode's width but a longer channel does not serve:
0.5u/33u gave 2.93 nA at tt and 3.56 at slow, because the kit's NMOS
threshold moves with channel length. Devices of the diode's own geometry
in series keep the ratio.

Near balance a second effect appeared once the gain was right. At slow the
replica error came to within 4 ns and then jumped to -144 ns, with no pump
pulse but a 4 ns runt on UP: the 0.3u/1u switches carry about 1 fC of
channel charge, and a runt pulse left about 0.2 mV on the 2 pF loop
capacitor, more than the 0.2 % settling band (centring, slow, schematic,
signoff sim, not kept).

3. Fix
------

- The early-error source is three IREF units (1u/10u) in series and the
  late-error sink three VBN units (0.5u/10u) in series, a third of each
  diode's current at every corner.
- The four pump switches are 0.15u/0.5u, a quarter of the channel charge.

4. Results
----------

The centring bench (signoff sim, schematic with the extracted ilo_bp)
after the fix, against the figures above:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow
     - fast
   * - contraction, before
     - 0.742
     - 0.884
     - 0.812
   * - contraction, after
     - 0.656
     - 0.697
     - 0.624
   * - settle_us, before
     - 718
     - not settled (-614 ns)
     - not settled (-130 ns)
   * - settle_us, after
     - 534.7
     - 534.7
     - 534.7

After the fix the errors in ns per sample were, at slow: 1015, -8779,
-5856, -3192, -1555, -698, -297, -125, -53, -20, -7, 0, 3, -34, -15; the
runt pulses near balance now move the error by at most 34 ns, inside the
61 ns band. centring_contraction and centring_settle are met at tt, slow
and fast.
