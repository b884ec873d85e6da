* pd: macro supply current in power-down, lock clock running at the pin
* ==============================================================================
* pd.sp   whole-macro power-down current bench
* ==============================================================================

.include ../spice/tobilo.spice

.param trim_code = 9
.param tl  = 30.517578u
.param te  = 20n
.param tlk = 3u
.param tramp = 10u

* EN is high for six lock edges, so the synchroniser, the sequencer and both
* oscillators run before power-down. The rails then decay for 0.5 ms and the
* current is averaged over eight whole lock periods.
.param ten = 15u
.param tdn = {tlk + 6*tl + 4u}
.param kpd = 24
.param tpd = {tlk + kpd*tl}
.param tend = {tpd + 8*tl + 1u}

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xdut vdd 0 iref en lock in inref t0 t1 t2 t3 out ready tobilo
cout  out   0  100f
crdy  ready 0  100f

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------

vdd   vdd  0  pwl(0 0 {tramp} {vdd})
iref  iref 0  pwl(0 0 {tramp} 5n)

ven   en0  0  pwl(0 0 {ten} 0 {ten+te} {vdd} {tdn} {vdd} {tdn+te} 0)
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

* running before power-down
.meas tran lockg_max max v(xdut.lock_g) from={tdn - tl} to={tdn}
.meas tran run_max   max v(xdut.run)    from={tdn - tl} to={tdn}

* eight whole lock periods in power-down
.meas tran ipd       avg i(vdd)  from={tpd} to={tpd + 8*tl}
.meas tran iha       avg @n.xdut.xaon.xmha.nsg13_lv_pmos[ide]      from={tpd} to={tpd + 8*tl}
.meas tran ihd       avg @n.xdut.xaon.xmhd.nsg13_lv_pmos[ide]      from={tpd} to={tpd + 8*tl}
.meas tran out_max   max v(out)   from={tpd} to={tpd + 8*tl}
.meas tran ready_max max v(ready) from={tpd} to={tpd + 8*tl}
.meas tran vdda_on   find v(xdut.vdda) at={tpd}
.meas tran vdda_off  find v(xdut.vdda) at={tpd + 8*tl}
.meas tran vddd_on   find v(xdut.vddd) at={tpd}
.meas tran vddd_off  find v(xdut.vddd) at={tpd + 8*tl}
.meas tran viref     avg v(iref) from={tpd} to={tpd + 8*tl}

.meas tran idd_na         param='-ipd * 1e9'
.meas tran vdda_hdr_na    param='iha * 1e9'
.meas tran vddd_hdr_na    param='ihd * 1e9'
.meas tran aon_na         param='-ipd * 1e9 - iha * 1e9 - ihd * 1e9'
.meas tran out_v          param='out_max'
.meas tran ready_v        param='ready_max'
.meas tran vdda_mv        param='vdda_off * 1e3'
.meas tran vddd_mv        param='vddd_off * 1e3'
.meas tran vdda_drift_mv  param='(vdda_off - vdda_on) * 1e3'
.meas tran vddd_drift_mv  param='(vddd_off - vddd_on) * 1e3'
.meas tran iref_mv        param='viref * 1e3'
.meas tran ran_before     param='lockg_max > 0.9*vdd && run_max > 0.9*vdd'

.control
save v(lock) v(en) v(ready) v(out) v(iref) v(xdut.vdda) v(xdut.vddd)
+    v(xdut.run) v(xdut.lock_g) i(vdd)
+    @n.xdut.xaon.xmha.nsg13_lv_pmos[ide] @n.xdut.xaon.xmhd.nsg13_lv_pmos[ide]
run
quit
.endc

.end
