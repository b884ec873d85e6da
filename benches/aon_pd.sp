* aon_pd: always-on cell supply current in power-down, lock clock running
* ==============================================================================
* aon_pd.sp   always-on cell power-down current bench
* ==============================================================================

.param tl  = 30.517578u
.param te  = 20n
.param ton = 2u
.param tof = 80u
.param tm  = 250u

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

* One supply source for each instance, so each current is read on its own.
vdd    vdd   0  {vdd}
vddm   vddm  0  {vdd}
vddq   vddq  0  {vdd}
vddk   vddk  0  {vdd}

* EN is high over two lock edges, so the synchroniser sets before it is cleared.
ven    ens   0  pwl(0 0 {ton} 0 {ton+te} {vdd} {tof} {vdd} {tof+te} 0)
ren    ens   en  10k
vlk    lks   0  pulse(0 {vdd} 5u {te} {te} {tl/2-te} {tl})
rlk    lks   lock  10k

* ------------------------------------------------------------------------------
* Instances
* ------------------------------------------------------------------------------

* Main case: READY_INT and LG_EN float with VDDD through a powered-down driver.
xdut   vdd 0 en lock ri  lg  vdda  vddd  aon  es  run  lg_o  rdy  aon
rri1   ri    vddd  100meg
rri0   ri    0     100meg
rlg1   lg    vddd  100meg
rlg0   lg    0     100meg

* Isolation case: READY_INT and LG_EN held at mid-rail.
xmid   vddm 0 en lock mid mid vddam vdddm aonm esm  runm lg_om rdym aon
vmid   mids  0  {vdd/2}
rmid   mids  mid   10k

* Quiet case: LOCK held low, for the cost of the toggling pin.
xqt    vddq 0 en 0    riq lgq vddaq vdddq aonq esq  runq lg_oq rdyq aon
rriq1  riq   vdddq 100meg
rriq0  riq   0     100meg
rlgq1  lgq   vdddq 100meg
rlgq0  lgq   0     100meg

* Kit flops as the synchroniser would hold them in power-down: clock low,
* reset asserted, D high on the first.
xkit1  kq1 kqn1 0 vddk 0 vddk 0  sg13g2_dfrbp_1
xkit2  kq2 kqn2 0 kq1  0 vddk 0  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* 1 MOhm stands for the powered-down blocks. It drains each domain within
* 100 us, so the headers leak at their full drain voltage, and it turns their
* leakage into a rail voltage that can be read.
rla    vdda  0  1meg
cla    vdda  0  2p
rld    vddd  0  1meg
cld    vddd  0  1p
rlam   vddam 0  1meg
clam   vddam 0  2p
rldm   vdddm 0  1meg
cldm   vdddm 0  1p
rlaq   vddaq 0  1meg
claq   vddaq 0  2p
rldq   vdddq 0  1meg
cldq   vdddq 0  1p

* sequencer clock and reset pins, analog reset and switch gates, READY pin
cao    aon   0  20f
ces    es    0  36f
crun   run   0  50f
clg    lg_o  0  100f
crdy   rdy   0  100f
caom   aonm  0  20f
cesm   esm   0  36f
crunm  runm  0  50f
clgm   lg_om 0  100f
crdym  rdym  0  100f
caoq   aonq  0  20f
cesq   esq   0  36f
crunq  runq  0  50f
clgq   lg_oq 0  100f
crdyq  rdyq  0  100f

.tran 10n {tm + 8*tl} 0 100n

* ------------------------------------------------------------------------------
* Currents over eight whole lock periods
* ------------------------------------------------------------------------------

.meas tran ipd     avg i(vdd)  from={tm} to={tm + 8*tl}
.meas tran ipdm    avg i(vddm) from={tm} to={tm + 8*tl}
.meas tran ipdq    avg i(vddq) from={tm} to={tm + 8*tl}
.meas tran ipdk    avg i(vddk) from={tm} to={tm + 8*tl}
.meas tran vdda_pd avg v(vdda) from={tm} to={tm + 8*tl}
.meas tran vddd_pd avg v(vddd) from={tm} to={tm + 8*tl}
.meas tran es_set  max v(es)   from={ton} to={tof}
.meas tran es_pd   max v(es)   from={tm} to={tm + 8*tl}

.meas tran aon_pd_na        param='-ipd * 1e9'
.meas tran aon_pd_mid_na    param='-ipdm * 1e9'
.meas tran aon_pd_lock_na   param='(ipdq - ipd) * 1e9'
.meas tran aon_pd_header_na param='(vdda_pd + vddd_pd) / 1e6 * 1e9'
.meas tran kit_sync_pd_na   param='-ipdk * 1e9'
.meas tran aon_pd_sync_set  param='es_set > 0.9*vdd'
.meas tran aon_pd_sync_low  param='es_pd < 0.1*vdd'

.end
