* aon_wake: wake-up sequence of the always-on cell and the synthesised sequencer
* ==============================================================================
* aon_wake.sp   synchroniser, LOCK_G start, READY and header turn-on bench
* ==============================================================================

.include $ROOT/build/rtl/wake_sequencer.spice

.param tl  = 30.517578u
.param te  = 20n
.param tlk = 5u
.param ten = 10u
.param tof = {tlk + 30*tl + 10u}
.param tw  = {tlk + 20*tl}

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------

vdd    vdd   0  {vdd}

* EN rises while LOCK is high, so the gated clock rises with EN and the
* synchroniser must not take that edge. EN falls 10 us after READY.
ven    ens   0  pwl(0 0 {ten} 0 {ten+te} {vdd} {tof} {vdd} {tof+te} 0)
ren    ens   en    10k
vlk    lks   0  pulse(0 {vdd} {tlk} {te} {te} {tl/2-te} {tl})
rlk    lks   lock  10k

* ------------------------------------------------------------------------------
* Always-on cell, sequencer on VDDD
* ------------------------------------------------------------------------------

xdut   vdd 0 en lock ready_int lg_en vdda vddd lock_aon en_sync run lock_g ready  aon
xseq   vddd 0 lock_aon en_sync lg_en ready_int  wake_sequencer

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* VDDA: 200 nA of analog blocks and 30 uA, 5 ns latch peaks at every lock edge
* while they run.
rla    vdda  0  6meg
cla    vdda  0  2p
ipk    vdda  0  pulse(0 30u {tlk + 2*tl + 1u} 1n 1n 5n {tl/2} 55)

* analog reset and switch gates, READY pin
crun   run    0  50f
clg    lock_g 0  100f
crdy   ready  0  100f

.tran 10n {tof + 5u} 0 100n

* ------------------------------------------------------------------------------
* Sequence against the lock edges
* ------------------------------------------------------------------------------

* LOCK rise 1 comes before EN, so rise 3 is the second edge after EN, rise 4
* one lock period later and rise 31 the 28th edge after rise 3.
.meas tran t_en      when v(en)='vdd/2'      rise=1
.meas tran t_enf     when v(en)='vdd/2'      fall=1
.meas tran t_lock3   when v(lock)='vdd/2'    rise=3
.meas tran t_lock4   when v(lock)='vdd/2'    rise=4
.meas tran t_lock31  when v(lock)='vdd/2'    rise=31
.meas tran t_sync    when v(en_sync)='vdd/2' rise=1
.meas tran t_syncf   when v(en_sync)='vdd/2' fall=1
.meas tran t_lockg   when v(lock_g)='vdd/2'  rise=1
.meas tran t_ready   when v(ready)='vdd/2'   rise=1
.meas tran t_readyf  when v(ready)='vdd/2'   fall=1

.meas tran sync_edge_ns    param='(t_sync - t_lock3) * 1e9'
.meas tran lock_g_edge_ns  param='(t_lockg - t_lock4) * 1e9'
.meas tran ready_edge_ns   param='(t_ready - t_lock31) * 1e9'
.meas tran ready_us        param='(t_ready - t_en) * 1e6'
.meas tran sync_fall_ns    param='(t_syncf - t_enf) * 1e9'
.meas tran ready_fall_ns   param='(t_readyf - t_enf) * 1e9'

* ------------------------------------------------------------------------------
* Clear release after the gated clock edge that EN makes
* ------------------------------------------------------------------------------

.meas tran t_aon_en  when v(lock_aon)='0.9*vdd'   rise=1
.meas tran t_clear   when v(xdut.clrb)='0.3*vdd'  rise=1
.meas tran clear_margin_ns param='(t_clear - t_aon_en) * 1e9'

* ------------------------------------------------------------------------------
* Headers and edges
* ------------------------------------------------------------------------------

.meas tran t_vdda    when v(vdda)='vdd - 0.01'  rise=1
.meas tran vdda_on_us      param='(t_vdda - t_en) * 1e6'
.meas tran vdda_avg  avg v(vdda) from={tw} to={tw + 2*tl}
.meas tran vdda_min  min v(vdda) from={tw} to={tw + 2*tl}
.meas tran vddd_avg  avg v(vddd) from={tw} to={tw + 2*tl}
.meas tran vddd_min  min v(vddd) from={tlk + 2*tl} to={tlk + 30*tl + 1u}
.meas tran idd_peak  min i(vdd) from={ten} to={ten + 10u}
.meas tran inrush_ua       param='-idd_peak * 1e6'
.meas tran vdda_drop_mv    param='(vdd - vdda_avg) * 1e3'
.meas tran vdda_dip_mv     param='(vdd - vdda_min) * 1e3'
.meas tran vddd_drop_mv    param='(vdd - vddd_avg) * 1e3'
.meas tran vddd_dip_mv     param='(vdd - vddd_min) * 1e3'

.meas tran aon_rise_ns  trig v(lock_aon) val='0.1*vdd' rise=10 targ v(lock_aon) val='0.9*vdd' rise=10
.meas tran aon_fall_ns  trig v(lock_aon) val='0.9*vdd' fall=10 targ v(lock_aon) val='0.1*vdd' fall=10
.meas tran sync_rise_ns trig v(en_sync) val='0.1*vdd' rise=1 targ v(en_sync) val='0.9*vdd' rise=1
.meas tran lock_aon_edge_ns param='max(aon_rise_ns, aon_fall_ns) * 1e9'
.meas tran en_sync_edge_ns  param='sync_rise_ns * 1e9'

.end
