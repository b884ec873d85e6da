* gm_gain: transconductor gain, offset, linearity and supply current
* ==============================================================================
* gm_gain.sp   transconductor gain, offset and linearity bench
* ==============================================================================

.param tl   = 30.517578u
.param tlk  = 2u
.param cm   = 0.25

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* VDDA feeds gm alone so that its source reads the transconductor's current.
vdda   vdda   0  {vdd}
vbias  vbias  0  {vdd}

* ------------------------------------------------------------------------------
* Bias stand-in
* ------------------------------------------------------------------------------

* Bench only: the bias cell is replaced by diode-connected PMOS stacks fed by
* ideal 5 nA sinks. VLOOP is the unit device's gate, VCASP sits about 0.25 V
* below it.
xunit  vloop  vloop  vbias  vbias  sg13_lv_pmos w=2u l=20u
iunit  vloop  0      5n
xcas1  ncas   ncas   vbias  vbias  sg13_lv_pmos w=4u l=20u
xcas2  vcasp  vcasp  ncas   ncas   sg13_lv_pmos w=4u l=20u
icas   vcasp  0      5n

* ------------------------------------------------------------------------------
* Lock clock
* ------------------------------------------------------------------------------

vlk    lks    0  pulse(0 {vdd} {tlk} 20n 20n {tl/2-20n} {tl})
rlk    lks    lk 10k

* ------------------------------------------------------------------------------
* Input steps
* ------------------------------------------------------------------------------

* IN - INREF steps -50, -20, 0, +20, +50 mV, four lock periods each. Each step
* lands a quarter period after a lock edge, and each average covers the last two
* whole periods of its step.
.param ts1 = {tlk + 4*tl + tl/4}
.param ts2 = {tlk + 8*tl + tl/4}
.param ts3 = {tlk + 12*tl + tl/4}
.param ts4 = {tlk + 16*tl + tl/4}
vin    ins    0  pwl(0 {cm-0.05} {ts1} {cm-0.05} {ts1+1u} {cm-0.02} {ts2} {cm-0.02}
+                    {ts2+1u} {cm} {ts3} {cm} {ts3+1u} {cm+0.02} {ts4} {cm+0.02}
+                    {ts4+1u} {cm+0.05})
rin    ins    in     100k
vref   refs   0  {cm}
rref   refs   inref  100k

* ------------------------------------------------------------------------------
* ILO1 charging-cascode node
* ------------------------------------------------------------------------------

* Holds IOUT at VDDA - 0.3 V. Its current is I_OUT, sunk by gm.
viout  vbias  iout  0.3

xdut   vdda 0 vloop vcasp in inref lk iout  gm

.tran 20n {tlk + 20*tl + 2u} 0 50n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.meas tran im50 avg i(viout) from={tlk + 2*tl}  to={tlk + 4*tl}
.meas tran im20 avg i(viout) from={tlk + 6*tl}  to={tlk + 8*tl}
.meas tran i0   avg i(viout) from={tlk + 10*tl} to={tlk + 12*tl}
.meas tran ip20 avg i(viout) from={tlk + 14*tl} to={tlk + 16*tl}
.meas tran ip50 avg i(viout) from={tlk + 18*tl} to={tlk + 20*tl}
.meas tran idda avg i(vdda)  from={tlk + 2*tl}  to={tlk + 20*tl}
.meas tran vloop_pp pp v(vloop) from={tlk + 10*tl} to={tlk + 12*tl}

* Slope from the +-20 mV points. Linearity is the worse distance of the
* +-50 mV points from the line through the 0 mV point with that slope, in
* percent of the line's own change over 50 mV.
.meas tran gain_pa_per_mv param='(ip20 - im20) / 40 * 1e12'
.meas tran idc_na         param='i0 * 1e9'
.meas tran dev_p50        param='ip50 - i0 - 50e-12 * gain_pa_per_mv'
.meas tran dev_m50        param='im50 - i0 + 50e-12 * gain_pa_per_mv'
.meas tran linearity_pct  param='100 * max(abs(dev_p50), abs(dev_m50)) / abs(50e-12 * gain_pa_per_mv)'
.meas tran idd_na         param='-idda * 1e9'
.meas tran vloop_pp_uv    param='vloop_pp * 1e6'

.end
