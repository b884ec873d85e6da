Tobilo static duty cycle, core deck started from the loop preset
* ------------------------------------------------------------------------------
* Core, typical trim code held
* ------------------------------------------------------------------------------
.include ../spice/core.spice
.param trim_code=9

xc vdd vdd 0 iref lk run iso in inref t0 t1 t2 t3 out core
cout out 0 100f

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
iref iref 0 5n
vlock lock0 0 pulse(0 {vdd} 5u 20n 20n 15.2388u 30.5176u)
rlock lock0 lk 10k
* RUN low at the operating point presets the loop capacitor, as in power-down
vrun run0 0 pwl(0 0 1u 0 1.02u {vdd})
rrun run0 run 10k
viso iso0 0 {vdd}
riso iso0 iso 10k
vin in0 0 0.25
rin in0 in 100k
vinr inr0 0 0.25
rinr inr0 inref 100k
vt0 t00 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
rt0 t00 t0 10k
vt1 t10 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
rt1 t10 t1 10k
vt2 t20 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
rt2 t20 t2 10k
vt3 t30 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
rt3 t30 t3 10k

* ------------------------------------------------------------------------------
* Run: 40 lock periods to settle, last 8 measured: at fast the oscillators slip for
* up to 500 us after RUN before they pull in, and then settle with 100 us poles
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(lk) v(xc.q1) v(xc.q2) v(out) v(xc.xbias.vloopc) i(vdd)
tran 0.5u 1500u 0 100n
let lock = v(lk)
let q1 = v(xc.q1)
let q2 = v(xc.q2)
wrdata static.txt lock q1 q2 v(out)
meas tran vloopc_end find v(xc.xbias.vloopc) at=1495u
let idd = -i(vdd) * 1e9
meas tran idd_na avg idd from=1256u to=1496u
.endc
.end
