* wake_en: enable to ready from cold, after a short power-down and mid-count
* ==============================================================================
* wake_en.sp   whole-macro wake-up bench with EN low after READY and mid-count
* ==============================================================================

.include ../spice/tobilo.spice

.param trim_code = 9
.param tl  = 30.517578u
.param te  = 20n
.param tlk = 3u
.param tramp = 10u

* LOCK rises at tlk + k*tl, and READY is due on the 29th lock edge after the
* first edge that follows EN. The power-down gaps, the count before the
* glitch and the final window (eight periods) are kept short to hold the run
* near 2.5 ms.
.param ten1 = 12u
.param tdn1 = {tlk + 32*tl + 3u}
.param ten2 = {tdn1 + 50u}
.param tdn2 = {ten2 + 250u}
.param ten3 = {tdn2 + 40u}
.param tend = {tlk + 83*tl + 1u}

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xdut vdd 0 iref en lock in inref t0 t1 t2 t3 out ready tobilo
cout  out   0  100f
crdy  ready 0  100f

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------

* Every rail starts at 0 V, and the reference comes up with the supply.
vdd   vdd  0  pwl(0 0 {tramp} {vdd})
iref  iref 0  pwl(0 0 {tramp} 5n)

* EN: (a) from cold, (b) low for 50 us two lock periods after READY,
* (c) low for 40 us 250 us into the next count
ven   en0  0  pwl(0 0 {ten1} 0 {ten1+te} {vdd}
+                 {tdn1} {vdd} {tdn1+te} 0 {ten2} 0 {ten2+te} {vdd}
+                 {tdn2} {vdd} {tdn2+te} 0 {ten3} 0 {ten3+te} {vdd})
ren   en0  en   10k
vlock lock0 0 pulse(0 {vdd} {tlk} {te} {te} {tl/2-te} {tl})
rlock lock0 lock 10k

vin   in0  0  0.25
rin   in0  in    100k
vinr  inr0 0  0.25
rinr  inr0 inref 100k

vt0   t00  0  {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
rt0   t00  t0  10k
vt1   t10  0  {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
rt1   t10  t1  10k
vt2   t20  0  {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
rt2   t20  t2  10k
vt3   t30  0  {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
rt3   t30  t3  10k

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.5u {tend} 0 100n

.meas tran t_run     when v(xdut.run)='vdd/2' rise=1
.meas tran vdda_low  min v(xdut.vdda) from={tdn1 + 5u} to={ten2}
.meas tran vddd_low  min v(xdut.vddd) from={tdn1 + 5u} to={ten2}
.meas tran vloopc    find v(xdut.xcore.xbias.vloopc) at={tend - 1u}

.meas tran run_us       param='(t_run - ten1) * 1e6'
.meas tran vdda_pd_mv   param='vdda_low * 1e3'
.meas tran vddd_pd_mv   param='vddd_low * 1e3'
.meas tran vloopc_mv    param='vloopc * 1e3'

.control
save v(lock) v(en) v(ready) v(out) v(xdut.xcore.q1) v(xdut.xcore.q2)
+    v(xdut.vdda) v(xdut.vddd) v(xdut.en_sync) v(xdut.run) v(xdut.lock_g)
+    v(xdut.xcore.xbias.vloopc)
run

set wr_singlescale
set wr_vecnames
let lock = v(lock)
let q1 = v(xdut.xcore.q1)
let q2 = v(xdut.xcore.q2)
let out = v(out)
let en = v(en)
let ready = v(ready)
wrdata wake_en.txt lock q1 q2 out en ready
quit
.endc

.end
