* loop: band-pass oscillator edge-error contraction after a kick on ILO1
* ==============================================================================
* loop.sp   ILO2 loop contraction bench, core deck started from the loop preset
* ==============================================================================

.include ../spice/core.spice

.param trim_code = 9
.param tl  = 30.517578u
.param te  = 20n
.param tlk = 5u

* IN steps 50 mV for two lock periods after ten periods, by which time ILO1
* slips no more cycles. The extra charging current moves ILO1's edges, which
* is a phase step on ILO2's lock signal that ILO1 then pulls back. A second
* run without the step gives each edge's own position, so the oscillators
* need not have settled in phase before the kick.
.param tkick = {tlk + 10*tl + 2u}
.param dkick = 0
.param tend  = {tkick + 16*tl}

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
* RUN low at the operating point presets the loop capacitor, as in power-down
vrun  run0  0  pwl(0 0 1u 0 {1u+te} {vdd})
rrun  run0  run 10k
viso  iso0  0  {vdd}
riso  iso0  iso 10k

vin   in0   0  pwl(0 0.25 {tkick} 0.25 {tkick+te} {0.25+dkick}
+                  {tkick+2*tl} {0.25+dkick} {tkick+2*tl+te} 0.25)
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
* Run: reference, then kicked
* ------------------------------------------------------------------------------

.tran 0.5u {tend} 0 100n

.control
set wr_singlescale
set wr_vecnames
save v(lk) v(xc.q1) v(xc.q1b) v(xc.q2) v(xc.q2b)
run
let lock = v(lk)
let q1 = v(xc.q1)
let q1b = v(xc.q1b)
let q2 = v(xc.q2)
let q2b = v(xc.q2b)
wrdata loop_reference.txt lock q1 q1b q2 q2b
destroy all

alterparam dkick = 50m
reset
save v(lk) v(xc.q1) v(xc.q1b) v(xc.q2) v(xc.q2b)
run
let lock = v(lk)
let q1 = v(xc.q1)
let q1b = v(xc.q1b)
let q2 = v(xc.q2)
let q2b = v(xc.q2b)
wrdata loop_kicked.txt lock q1 q1b q2 q2b
quit
.endc

.end
