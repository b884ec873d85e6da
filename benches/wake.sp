* wake: enable to ready from cold, and the duty from READY on against its final value
* ==============================================================================
* wake.sp   whole-macro wake-up bench
* ==============================================================================

.include ../spice/tobilo.spice

.param trim_code = 9
.param tl  = 30.517578u
.param te  = 20n
.param ten_edge = 50n
.param tlk = 3u
.param tramp = 10u

* One wake-up from a cold supply: EN rises 15 us after the supply ramp, READY
* is due on the 29th lock edge after the first edge that follows EN, and the
* run goes on for about 18 lock periods after it, so that the last eight Q1
* windows give the final duty. The run is 1.5 ms.
.param ten1 = {tramp + 15u}
.param tend = 1.5m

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

* EN and LOCK through 2 kOhm, as from the receiver's logic
ven   en0  0  pwl(0 0 {ten1} 0 {ten1+ten_edge} {vdd})
ren   en0  en   2k
vlock lock0 0 pulse(0 {vdd} {tlk} {te} {te} {tl/2-te} {tl})
rlock lock0 lock 2k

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
.meas tran vloopc    find v(xdut.xcore.xbias.vloopc) at={tend - 1u}

.meas tran run_us       param='(t_run - ten1) * 1e6'
.meas tran vloopc_mv    param='vloopc * 1e3'

.control
save v(lock) v(en) v(ready) v(out) v(xdut.xcore.q1) v(xdut.xcore.q2)
+    v(xdut.vdda) v(xdut.vddd) v(xdut.en_sync) v(xdut.run) v(xdut.lock_g)
+    v(xdut.xcore.xbias.vloopc) v(xdut.xcore.vloop)
run

set wr_singlescale
set wr_vecnames
let lock = v(lock)
let q1 = v(xdut.xcore.q1)
let q2 = v(xdut.xcore.q2)
let out = v(out)
let en = v(en)
let ready = v(ready)
let vloopc = v(xdut.xcore.xbias.vloopc)
let run = v(xdut.run)
let vloop = v(xdut.xcore.vloop)
wrdata wake.txt lock q1 q2 out en ready vloopc run vloop
quit
.endc

.end
