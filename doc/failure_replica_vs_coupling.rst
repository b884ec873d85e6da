Two-period duty alternation from a shared comparator source
===========================================================

1. Case
-------

With the centring loop settled at tt, OUT's duty alternated from one lock
period to the next by 1.1 to 1.6 points (for example 41.3, 42.5, 41.3, 42.0,
40.9, 41.6 %), and ILO2's edge alternated by about 3 degrees of the lock
period. The lock check holds every period's duty within 1 point of the
others, so the static, trim and tone figures could not be read.

2. Cause
--------

The comparators of an oscillator take their source from a common node VS,
a PMOS diode with a 600 fF cmim, which absorbs each comparator's trip
current. In ilo_bp the two replica sides shared ILO2's VS. The replica sides
trip in alternate lock periods, so the charge that they put on VS differs
from one period to the next: ILO2's VS at the lock clock's rising edge was
252 mV in one period and 266 mV in the next. The comparator threshold
follows VS, so ILO2's trip time alternated with it.

3. Fix
------

The replica sides have their own comparator source VSR, made by the same
devices as VS (1u/10u unit source, 2u/2u diode, 20x20 um cmim). The replica
still tracks the comparator threshold through identical devices, with the
mismatch of one more pair, and ILO2's VS now carries the same charge every
period.

4. Evidence
-----------

Core transients at tt (schematic; the static bench's circuit with RUN at
20 us, 400 and 500 us long). Before the fix, VS sampled at the lock edge
alternated 252/266 mV and the duty alternated as above. After it, the duty
rose monotonically (42.6, 43.5, 44.4, 45.5, 46.3, 46.8, 47.3, 47.5 % from
249 us on) as the band-pass oscillator settled, with no alternation left.
