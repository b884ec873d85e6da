Centring loop contraction for an early replica at slow
======================================================

1. Case
-------

The centring deck now starts from the circuit's own loop preset and draws
61.5 fC from the loop capacitor one lock period after RUN rises, a 30 mV
step down. The replica then starts early (initial errors of -13.7 us at tt,
-8.8 us at slow and -19.8 us at fast). The loop contracts the error by
0.742 a lock period at tt and 0.812 at fast, but by 0.884 at slow, above the
0.85 of centring_contraction, and it has not settled after 30 lock periods
at slow or fast (CI, schematic with the extracted ilo_bp). The earlier deck
started 30 mV above the settled value, a late replica, and read 0.692 at
slow.

2. Cause
--------

Not found. The two directions are driven by different charge-pump
sources: the current that raises the loop capacitor (switched by DN) comes
from a 0.15u/5u PMOS on IREF, and the current that lowers it (switched by
UP) from a 0.15u/10u NMOS on VBN, so the loop gain can differ with the sign
of the error and across corners. This is suspected, not shown. At fast ILO1 slips, so the error samples scatter there.

3. Fix
------

None yet. centring_contraction (slow) and centring_settle (slow and fast)
are on the pending list. Matching the two pump currents at every corner,
and a run with a step of each sign, are the next steps.
