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

* The loop capacitor starts 30 mV above its settled value at the corner, so
* the replica starts late and the loop pulls it back over the next samples.
.param vloopc_set = {vdd > 1.25 ? 0.908 : (vdd < 1.15 ? 0.277 : 0.558)}
.param dloopc = 30m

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

.ic v(xc.xbias.vloopc)={vloopc_set + dloopc}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.5u {tend} 0 100n

.meas tran vloopc find v(xc.xbias.vloopc) at={tend - 1u}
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
