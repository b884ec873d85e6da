* xorpd_duty: XOR duty cycle, delays, supply current and power-down leakage
* ==============================================================================
* xorpd_duty.sp   phase comparator duty, delay and power-down bench
* ==============================================================================

.param tl  = 30.517578u
.param t0  = 1u
.param te  = 40n
.param tpd = {t0 + 3.1*tl}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* VDDA comes through a header stand-in that opens to 1 GOhm at power-down.
vdd    vdd     0  {vdd}
vddas  vddas   0  {vdd}
shdr   vddas   vdda  hdr 0  header
.model header sw vt={vdd/2} vh=0.05 ron=1 roff=1e9
vhdr   hdr     0  pwl(0 {vdd} {tpd} {vdd} {tpd+te} 0)

* ------------------------------------------------------------------------------
* Oscillator outputs and isolation
* ------------------------------------------------------------------------------

* Q2 lags Q1 by a quarter period for 3 periods. Then Q1 stays high and Q2 low,
* so the XOR output follows the floating VDDA through power-down.
vq1    q1s  0  pwl(0 0 {t0} 0 {t0+te} {vdd}
+                  {t0+0.5*tl} {vdd} {t0+0.5*tl+te} 0 {t0+tl} 0 {t0+tl+te} {vdd}
+                  {t0+1.5*tl} {vdd} {t0+1.5*tl+te} 0 {t0+2*tl} 0 {t0+2*tl+te} {vdd}
+                  {t0+2.5*tl} {vdd} {t0+2.5*tl+te} 0 {t0+3*tl} 0 {t0+3*tl+te} {vdd})
vq2    q2s  0  pwl(0 0 {t0+0.25*tl} 0 {t0+0.25*tl+te} {vdd}
+                  {t0+0.75*tl} {vdd} {t0+0.75*tl+te} 0 {t0+1.25*tl} 0 {t0+1.25*tl+te} {vdd}
+                  {t0+1.75*tl} {vdd} {t0+1.75*tl+te} 0 {t0+2.25*tl} 0 {t0+2.25*tl+te} {vdd}
+                  {t0+2.75*tl} {vdd} {t0+2.75*tl+te} 0)
rq1    q1s  q1   10k
rq2    q2s  q2   10k
viso   isos 0  pwl(0 {vdd} {tpd} {vdd} {tpd+te} 0)
riso   isos iso  10k

cout   out  0  100f

xdut   vdd vdda 0 q1 q2 iso out  xorpd

.tran 2n {tpd + 150u} 0 50n

* ------------------------------------------------------------------------------
* Duty cycle over periods 2 and 3
* ------------------------------------------------------------------------------

.meas tran r3 when v(out)={vdd/2} rise=3
.meas tran r4 when v(out)={vdd/2} rise=4
.meas tran r5 when v(out)={vdd/2} rise=5
.meas tran r6 when v(out)={vdd/2} rise=6
.meas tran f3 when v(out)={vdd/2} fall=3
.meas tran f4 when v(out)={vdd/2} fall=4
.meas tran f5 when v(out)={vdd/2} fall=5
.meas tran f6 when v(out)={vdd/2} fall=6
.meas tran duty_pct param='100 * ((f3-r3) + (f4-r4) + (f5-r5) + (f6-r6)) / (2*tl)'

* ------------------------------------------------------------------------------
* Delays from the pins, period 3
* ------------------------------------------------------------------------------

.meas tran d_q1r trig v(q1) val={vdd/2} rise=3 targ v(out) val={vdd/2} rise=5
.meas tran d_q1f trig v(q1) val={vdd/2} fall=2 targ v(out) val={vdd/2} rise=4
.meas tran d_q2r trig v(q2) val={vdd/2} rise=3 targ v(out) val={vdd/2} fall=5
.meas tran d_q2f trig v(q2) val={vdd/2} fall=2 targ v(out) val={vdd/2} fall=4
.meas tran tr_out trig v(out) val={0.1*vdd} rise=5 targ v(out) val={0.9*vdd} rise=5
.meas tran tf_out trig v(out) val={0.9*vdd} fall=5 targ v(out) val={0.1*vdd} fall=5
.meas tran tpd_rise_ns  param='(d_q1r + d_q1f) / 2 * 1e9'
.meas tran tpd_fall_ns  param='(d_q2r + d_q2f) / 2 * 1e9'
.meas tran tpd_skew_ns  param='tpd_fall_ns - tpd_rise_ns'
.meas tran out_rise_ns  param='tr_out * 1e9'
.meas tran out_fall_ns  param='tf_out * 1e9'

* ------------------------------------------------------------------------------
* Supply current, listening and power-down
* ------------------------------------------------------------------------------

.meas tran ivdd  avg i(vdd)   from={t0+tl} to={t0+3*tl}
.meas tran ivdda avg i(vddas) from={t0+tl} to={t0+3*tl}
.meas tran idd_na param='-(ivdd + ivdda) * 1e9'

.meas tran out_pd_v  avg v(out)  from={tpd+100u} to={tpd+150u}
.meas tran ipd       avg i(vdd)  from={tpd+100u} to={tpd+150u}
.meas tran pd_na     param='-ipd * 1e9'
.meas tran vdda_pd_v avg v(vdda) from={tpd+100u} to={tpd+150u}

.end
