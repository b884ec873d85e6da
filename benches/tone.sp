Tobilo tone response, whole macro, 2.5 kHz
* ------------------------------------------------------------------------------
* Macro, typical trim code held
* ------------------------------------------------------------------------------
.include ../spice/tobilo.spice
.param trim_code=9
.param amp=20m

xdut vdd 0 iref en lock in inref t0 t1 t2 t3 out ready tobilo
cout out 0 100f

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
iref iref 0 5n
ven en0 0 pwl(0 0 2u 0 2.02u {vdd})
ren en0 en 10k
vlock lock0 0 pulse(0 {vdd} 5u 20n 20n 15.2388u 30.5176u)
rlock lock0 lock 10k
vtone2500 in0 0 sin(0.25 {amp} 2500 0 0 0)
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
* Run: wake-up, READY about 0.89 ms after EN, then one 2.5 kHz period from
* 0.93 ms to the last Q1 edge before 1.39 ms, so that
* the Q1-aligned windows still hold a whole tone period. The two-tone run with
* 625 Hz (tone_pair.sp) is 1.2 ms longer and runs outside CI.
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(lock) v(xdut.xcore.q1) v(xdut.xcore.q2) v(out) v(ready) v(vdd)
tran 0.5u 1.39m 0 100n
let q1 = v(xdut.xcore.q1)
let q2 = v(xdut.xcore.q2)
wrdata tone.txt v(lock) q1 q2 v(out)
meas tran ready_at when v(ready)={vdd/2} rise=1
.endc
.end
