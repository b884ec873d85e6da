Sequencer floorplan too small for the stock power grid
======================================================

1. Case
-------

The first configuration of the sequencer's flow sized the core from a 30 %
utilisation target. The 21 cells from synthesis (488 um2) gave a core about
40 um wide, and the power grid step stopped with PDN-0185, because the stock
grid's TopMetal1 straps did not fit the core.

2. Cause
--------

The stock grid of the ihp-sg13g2 platform is drawn for cores much larger than
a 5-bit counter (TopMetal1 and TopMetal2 straps 2.2 um wide on a 75.6 um
pitch, 13.6 um from the core edge, inside a TopMetal ring). Its strap layout,
not the cell area, sets the smallest core.

3. Fix
------

The die and core are set explicitly in the flow configuration, 96 um by 96 um
with a core of 60.5 um by 56.7 um after snapping to the rows, and the stock
grid is kept unchanged.

4. Evidence
-----------

Both runs are of the flow bench (python3 flow/run.py), on the routed and
extracted layout. The first run stopped in stage 2_4_floorplan_pdn. With the
fix the flow routed the sequencer with no DRC, antenna or open-net
violation, at 16 % utilisation, and the bench printed a worst hold slack of
0.177 ns at the fast corner and 0.418 ns at the slow corner.
