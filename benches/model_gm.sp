* model_gm: transconductor gain and standing current for the model
* ==============================================================================
* model_gm.sp   transconductor block run of the model bench, gm alone
* ==============================================================================

.param iunit = 5n
.param tl    = 30.517578u
.param tlk   = 2u
.param cm    = 0.25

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
* ideal sinks. VLOOP is the gate of a loop master unit at the unit current
* that the model bench asks for, VCASP sits about 0.25 V below it.
xunit  vloop  vloop  vbias  vbias  sg13_lv_pmos w=2u l=20u
iunit  vloop  0      {iunit}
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

* IN - INREF steps -20, 0, +20 mV, four lock periods each. Each step lands a
* quarter period after a lock edge, and each average covers the last two whole
* periods of its step.
.param ts1 = {tlk + 4*tl + tl/4}
.param ts2 = {tlk + 8*tl + tl/4}
vin    ins    0  pwl(0 {cm-0.02} {ts1} {cm-0.02} {ts1+1u} {cm} {ts2} {cm} {ts2+1u} {cm+0.02})
rin    ins    in     100k
vref   refs   0  {cm}
rref   refs   inref  100k

* ------------------------------------------------------------------------------
* ILO1 charging-cascode node
* ------------------------------------------------------------------------------

* Holds IOUT at VDDA - 0.3 V. Its current is I_OUT, sunk by gm.
viout  vbias  iout  0.3

xdut   vdda 0 vloop vcasp in inref lk iout  gm

.tran 20n {tlk + 12*tl + 1u} 0 50n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.meas tran im20 avg i(viout) from={tlk + 2*tl}  to={tlk + 4*tl}
.meas tran i0   avg i(viout) from={tlk + 6*tl}  to={tlk + 8*tl}
.meas tran ip20 avg i(viout) from={tlk + 10*tl} to={tlk + 12*tl}
.meas tran vloop_v avg v(vloop) from={tlk + 6*tl}  to={tlk + 8*tl}
.meas tran iunit_na param='iunit * 1e9'

* gain from the +-20 mV points, standing current at 0 mV
.meas tran gain_pa_per_mv param='(ip20 - im20) / 40 * 1e12'
.meas tran idc_na         param='i0 * 1e9'

.end
