* startup: oscillator lock time from every latch state, bias settled
* ==============================================================================
* startup.sp   ILO1 and ILO2 start-up bench, core deck, five start states
* ==============================================================================

.include ../spice/core.spice

.param trim_code = 9
.param vloopc_ic = {vdd > 1.25 ? 0.908 : (vdd < 1.15 ? 0.277 : 0.558)}
.param tl  = 30.517578u
.param te  = 20n
.param tlk = 0.6u
.param tend = {tlk + 18*tl}

* Start states 1 to 4 set the two latches (Q1, Q2) to 00, 01, 10 and 11 and
* release RUN after the first LOCK edge. State 5 starts with RUN high and
* every C_L at 0.6 V, above V_INV, so both comparators of each oscillator are
* tripped at once.
.param state = 1
.param q1_ic  = {(state > 2.5 && state < 4.5) ? vdd : 0}
.param q1b_ic = {state < 2.5 ? vdd : 0}
.param q2_ic  = {(state > 1.5 && state < 2.5) || (state > 3.5 && state < 4.5) ? vdd : 0}
.param q2b_ic = {(state > 0.5 && state < 1.5) || (state > 2.5 && state < 3.5) ? vdd : 0}
.param cl_ic  = {state > 4.5 ? 0.6 : 0}
.param run_ic = {state > 4.5 ? vdd : 0}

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
vrun  run0  0  pwl(0 {run_ic} {tlk+0.1u} {run_ic} {tlk+0.1u+te} {vdd})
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

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------

.ic v(xc.xbias.vloopc)={vloopc_ic}
.ic v(xc.q1)={q1_ic} v(xc.q1b)={q1b_ic} v(xc.q2)={q2_ic} v(xc.q2b)={q2b_ic}
.ic v(xc.xilo1.cla)={cl_ic} v(xc.xilo1.clb)={cl_ic}
.ic v(xc.xilo2.cla)={cl_ic} v(xc.xilo2.clb)={cl_ic}

* ------------------------------------------------------------------------------
* Run: one transient for each start state
* ------------------------------------------------------------------------------

.tran 0.5u {tend} 0 100n

.control
set wr_singlescale
set wr_vecnames
foreach case 1 2 3 4 5
  alterparam state = $case
  reset
  save v(lk) v(run) v(out) v(xc.q1) v(xc.q2) v(xc.xbias.vloopc)
  run
  let lock = v(lk)
  let q1 = v(xc.q1)
  let q2 = v(xc.q2)
  let vcap = v(xc.xbias.vloopc)
  wrdata startup_{$case}.txt lock q1 q2 v(out) v(run) vcap
  destroy all
end
quit
.endc

.end
