Transconductor output mirror gain error
=======================================

1. Case
-------

The first gm schematic copied the INREF-side drain current to IOUT with a plain
NMOS mirror of two 2u/40u devices. The gm_gain bench at tt read a gain of
22.7 pA/mV and an I_DC of 8.92 nA, against 19.0 pA/mV and 7.27 nA for the
same cell with the fix below. Because the switched-capacitor degeneration sets
G = f C at the INREF drain, the whole 19 % excess came from the mirror.

2. Cause
--------

In weak inversion the sg13_lv_nmos drain current rises steeply with its drain
voltage, even at L = 40u. The diode side sits at about 0.15 V and the output
side at IOUT, VDDA - 0.3 V, so the output carries about 20 % more than the
input. The ratio also moves with the IOUT voltage and the corner.

3. Fix
------

Each mirror device is split into a 2u/40u lower device and a 16u/1u upper
device with a common gate (a self-cascode). The wide upper devices hold both
lower drains at nearly the same voltage, while the input node stays at one
gate-source voltage, which keeps the PMOS pair in saturation at IN = 0.1 V at
the slow corner. The gain moves less than 0.3 % with IOUT between
VDDA - 0.45 V and VDDA - 0.15 V.

4. Evidence
-----------

The following figures are from the schematic, gm_gain bench at tt. The failing
variant was run on a copy of the netlisted cell with the upper devices removed.

.. list-table::
   :header-rows: 1

   * - Output mirror
     - gain_pa_per_mv
     - idc_na
     - linearity_pct
   * - plain, 2u/40u
     - 22.7
     - 8.92
     - 1.35
   * - self-cascode, 2u/40u under 16u/1u
     - 19.0
     - 7.27
     - 0.25
