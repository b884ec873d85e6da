Tobilo tone pair, core deck with the drawn ilo_bp, 2.5 kHz and 625 Hz together
* ------------------------------------------------------------------------------
* Core, typical trim code held
* ------------------------------------------------------------------------------
.include ../spice/core.spice
.param trim_code=9
.param amp=20m
.param tl=30.517578u
.param tlk=0.6u

xc vdd vdd 0 iref lk run iso in inref t0 t1 t2 t3 out core
cout out 0 100f

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
iref iref 0 5n
vlock lock0 0 pulse(0 {vdd} {tlk} 20n 20n 15.2388u {tl})
rlock lock0 lk 10k

* RUN low at the operating point presets the loop capacitor, as in power-down.
* It rises just after a LOCK rising edge, as the sequencer releases it.
vrun run0 0 pwl(0 0 {tlk+0.1u} 0 {tlk+0.12u} {vdd})
rrun run0 run 10k
viso iso0 0 {vdd}
riso iso0 iso 10k

vtone2500 in0 in1 sin(0 {amp} 2500 0 0 0)
vtone625 in1 0 sin(0.25 {amp} 625 0 0 0)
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
* Run: READY would rise 28 lock periods after RUN, at 0.855 ms. One 625 Hz
* period (four at 2.5 kHz) is fitted from 0.86 ms, and the Q1-aligned windows
* need the deck to run to 2.56 ms to hold it.
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(lk) v(xc.q1) v(xc.q2) v(out) v(xc.xbias.vloopc)
tran 0.5u 2.56m 0 100n
let lock = v(lk)
let q1 = v(xc.q1)
let q2 = v(xc.q2)
wrdata tone_pair.txt lock q1 q2 v(out)
meas tran vloopc_end find v(xc.xbias.vloopc) at=2.54m
.endc
.end
