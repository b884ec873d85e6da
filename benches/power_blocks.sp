* power_blocks: listening current of each core block, core started near lock
* ==============================================================================
* power_blocks.sp   core supply current by block
* ==============================================================================

.param trim_code = 9
.param vloopc_ic = {vdd > 1.25 ? 0.908 : (vdd < 1.15 ? 0.277 : 0.558)}
.param tl  = 30.517578u
.param te  = 20n
.param tlk = 0.6u

* Ten lock periods to settle, then eight whole periods averaged.
.param tavg = {tlk + 10*tl}
.param tend = {tavg + 8*tl + 1u}

* ------------------------------------------------------------------------------
* Core blocks, one supply source each
* ------------------------------------------------------------------------------

* Wired as the core (spice/core.spice), with each block's VDDA on its own
* source and the OUT driver's VDD on another.
xbias vbias 0 iref lk run t0 t1 t2 t3 tra trb runa runb vbn vcasp vloop
+     ich1 ich2 irep bias
xgm   vgm   0 vloop vcasp in inref lk ich1 gm
xilo1 vilo1 0 ich1 vcasp iref lk run q1 q1b ilo_a2p
xilo2 vilo2 0 ich2 irep vcasp iref q1 run runa runb q2 q2b tra trb ilo_bp
xpd   vdrv  vxor 0 q1 q2 iso out xorpd
cout  out   0  100f

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

vbias vbias 0  {vdd}
vgm   vgm   0  {vdd}
vilo1 vilo1 0  {vdd}
vilo2 vilo2 0  {vdd}
vxor  vxor  0  {vdd}
vdrv  vdrv  0  {vdd}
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

.ic v(xbias.vloopc)={vloopc_ic}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.5u {tend} 0 100n

.meas tran ibias avg i(vbias) from={tavg} to={tavg + 8*tl}
.meas tran igm   avg i(vgm)   from={tavg} to={tavg + 8*tl}
.meas tran iilo1 avg i(vilo1) from={tavg} to={tavg + 8*tl}
.meas tran iilo2 avg i(vilo2) from={tavg} to={tavg + 8*tl}
.meas tran ixor  avg i(vxor)  from={tavg} to={tavg + 8*tl}
.meas tran idrv  avg i(vdrv)  from={tavg} to={tavg + 8*tl}

* IREF's 5 nA leaves through the pin, so the bias cell's share includes it
.meas tran bias_na   param='-ibias * 1e9'
.meas tran gm_na     param='-igm * 1e9'
.meas tran ilo1_na   param='-iilo1 * 1e9'
.meas tran ilo2_na   param='-iilo2 * 1e9'
.meas tran xorpd_na  param='-ixor * 1e9'
.meas tran out_na    param='-idrv * 1e9'
.meas tran core_na   param='-(ibias + igm + iilo1 + iilo2 + ixor + idrv) * 1e9'

.control
save v(lk) v(q1) v(q2) v(out) i(vbias) i(vgm) i(vilo1) i(vilo2) i(vxor) i(vdrv)
run

set wr_singlescale
set wr_vecnames
let lock = v(lk)
wrdata power_blocks.txt lock v(q1) v(q2) v(out)
quit
.endc

.end
