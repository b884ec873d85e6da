* power: listening power of the macro after READY, header currents
* ==============================================================================
* power.sp   whole-macro listening power bench
* ==============================================================================

.include ../spice/tobilo.spice

.param trim_code = 9
.param tl  = 30.517578u
.param te  = 20n
.param tlk = 3u
.param tramp = 10u

* RUN rises on lock edge 3 and READY is due on edge 30. The current is
* averaged over the four whole lock periods from edge 16, when the centring
* loop has settled. Only the sequencer differs from the state after READY:
* its count flops still toggle, and VDDD then draws about 3 nA more (11.7 nA
* against 8.5 nA after READY at tt), so the figure errs high.
.param ten = 15u
.param tavg = {tlk + 16*tl}
.param tend = {tavg + 4*tl + 1u}

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xdut vdd 0 iref en lock in inref t0 t1 t2 t3 out ready tobilo
cout  out   0  100f
crdy  ready 0  100f

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

vdd   vdd   0  pwl(0 0 {tramp} {vdd})
iref  iref  0  pwl(0 0 {tramp} 5n)

ven   en0   0  pwl(0 0 {ten} 0 {ten+te} {vdd})
ren   en0   en   10k
vlock lock0 0  pulse(0 {vdd} {tlk} {te} {te} {tl/2-te} {tl})
rlock lock0 lock 10k

vin   in0   0  0.25
rin   in0   in     100k
vinr  inr0  0  0.25
rinr  inr0  inref  100k

vt0   t00   0  {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
rt0   t00   t0  10k
vt1   t10   0  {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
rt1   t10   t1  10k
vt2   t20   0  {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
rt2   t20   t2  10k
vt3   t30   0  {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
rt3   t30   t3  10k

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.5u {tend} 0 100n

.meas tran run_min min v(xdut.run) from={tavg} to={tavg + 4*tl}

* macro, four whole lock periods of listening
.meas tran idd  avg i(vdd) from={tavg} to={tavg + 4*tl}
.meas tran iha  avg @n.xdut.xaon.xmha.nsg13_lv_pmos[ide] from={tavg} to={tavg + 4*tl}
.meas tran ihd  avg @n.xdut.xaon.xmhd.nsg13_lv_pmos[ide] from={tavg} to={tavg + 4*tl}

.meas tran listen_nw   param='-idd * vdd * 1e9'
.meas tran idd_na      param='-idd * 1e9'
.meas tran vdda_na     param='iha * 1e9'
.meas tran vddd_na     param='ihd * 1e9'
* always-on remainder: the aon cell, the OUT driver on VDD and pin leakage
.meas tran aon_na      param='-idd * 1e9 - iha * 1e9 - ihd * 1e9'
.meas tran run_high    param='run_min > 0.9*vdd'

.control
save v(lock) v(en) v(ready) v(xdut.run) v(out) v(xdut.vdda) v(xdut.vddd) i(vdd)
+    @n.xdut.xaon.xmha.nsg13_lv_pmos[ide] @n.xdut.xaon.xmhd.nsg13_lv_pmos[ide]
+    v(xdut.xcore.q1) v(xdut.xcore.q2)
run

set wr_singlescale
set wr_vecnames
let q1 = v(xdut.xcore.q1)
let q2 = v(xdut.xcore.q2)
wrdata power.txt v(lock) q1 q2 v(out)
quit
.endc

.end
