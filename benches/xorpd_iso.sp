* xorpd_iso: OUT held low by the isolation gate in power-down
* ==============================================================================
* xorpd_iso.sp   phase comparator isolation bench, OUT high when power-down starts
* ==============================================================================

.param te  = 40n
.param tpd = 20u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* VDDA comes through a header stand-in that opens to 1 GOhm at power-down, as
* in the xorpd_duty bench.
vdd    vdd     0  {vdd}
vddas  vddas   0  {vdd}
shdr   vddas   vdda  hdr 0  header
.model header sw vt={vdd/2} vh=0.05 ron=1 roff=1e9
vhdr   hdr     0  pwl(0 {vdd} {tpd} {vdd} {tpd+te} 0)

* ------------------------------------------------------------------------------
* Oscillator outputs and isolation
* ------------------------------------------------------------------------------

* Q1 high and Q2 low, so X and OUT are high when ISO falls with the header.
vq1    q1s  0  {vdd}
vq2    q2s  0  0
rq1    q1s  q1   10k
rq2    q2s  q2   10k
viso   isos 0  pwl(0 {vdd} {tpd} {vdd} {tpd+te} 0)
riso   isos iso  10k
cout   out  0  100f

xdut   vdd vdda 0 q1 q2 iso out  xorpd

.tran 10n {tpd + 150u} 0 100n

* ------------------------------------------------------------------------------
* OUT before and during power-down
* ------------------------------------------------------------------------------

.meas tran out_on_v  avg v(out)  from={tpd-10u} to={tpd}
.meas tran out_pd_v  max v(out)  from={tpd+100u} to={tpd+150u}
.meas tran vdda_pd_v avg v(vdda) from={tpd+100u} to={tpd+150u}
.end
