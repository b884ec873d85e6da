* centring: centring loop contraction and settling from a loop-capacitor step
* ==============================================================================
* centring.sp   centring loop bench, core deck
* ==============================================================================

.include ../spice/core.spice

.param trim_code = 9
.param tl  = 30.517578u
.param te  = 20n
.param tlk = 0.6u
.param tend = {tlk + 30*tl + 1u}

* The loop capacitor starts from the circuit's own preset, set by RUN low at
* the operating point. One lock period after RUN rises, 61.5 fC is drawn from
* it, a 30 mV step down on its 2.05 pF, and the loop pulls the replica back
* over the next samples. The first sample ends before the step and is not
* fitted.
.param qstep = 61.5f
.param tstep = {tlk + tl + 0.3u}
.param wstep = 0.5u

* ------------------------------------------------------------------------------
* Core, typical trim code held
* ------------------------------------------------------------------------------

xc vdd vdd 0 iref lk run iso in inref t0 t1 t2 t3 out core
cout out 0 100f

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

vdd   vdd   0  {vdd}
iref  iref  0  5n
vlock lock0 0  pulse(0 {vdd} {tlk} {te} {te} {tl/2-te} {tl})
rlock lock0 lk 10k
* RUN rises just after a LOCK rising edge, as the sequencer releases it, and
* early, because RUN low presets the loop capacitor.
vrun  run0  0  pwl(0 0 {tlk+0.1u} 0 {tlk+0.1u+te} {vdd})
rrun  run0  run 10k
viso  iso0  0  {vdd}
riso  iso0  iso 10k

vin   in0   0  0.25
rin   in0   in 100k
vinr  inr0  0  0.25
rinr  inr0  inref 100k

vt0   t00   0  {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
rt0   t00   t0 10k
vt1   t10   0  {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
rt1   t10   t1 10k
vt2   t20   0  {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
rt2   t20   t2 10k
vt3   t30   0  {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
rt3   t30   t3 10k

istep xc.xbias.vloopc 0 pwl(0 0 {tstep} 0 {tstep+te} {qstep/wstep}
+                            {tstep+wstep} {qstep/wstep} {tstep+wstep+te} 0)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.5u {tend} 0 100n

.meas tran vloopc find v(xc.xbias.vloopc) at={tend - 1u}
.meas tran vpreset find v(xc.xbias.vloopc) at={tstep}
.meas tran vstepped find v(xc.xbias.vloopc) at={tstep + wstep + 2*te}
.meas tran step_mv param='(vstepped - vpreset) * 1e3'
.meas tran vloopc_mv param='vloopc * 1e3'

.control
save v(lk) v(out) v(xc.q1) v(xc.q2) v(xc.xbias.vloopc)
+    v(xc.xbias.up) v(xc.xbias.dn) v(xc.xbias.ph)
run

set wr_singlescale
set wr_vecnames
let lock = v(lk)
let q1 = v(xc.q1)
let q2 = v(xc.q2)
let up = v(xc.xbias.up)
let dn = v(xc.xbias.dn)
let ph = v(xc.xbias.ph)
let vcap = v(xc.xbias.vloopc)
wrdata centring.txt lock q1 q2 v(out) up dn ph vcap
quit
.endc

.end
