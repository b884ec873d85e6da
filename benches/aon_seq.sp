* aon_seq: leakage and listening current of the synthesised wake sequencer
* ==============================================================================
* aon_seq.sp   wake sequencer supply current bench
* ==============================================================================

.include $ROOT/build/rtl/wake_sequencer.spice

.param tl  = 30.517578u
.param te  = 20n
.param trs = 2u
.param tfc = 3u
.param tsl = 55u

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------

vdd    vdd   0  {vdd}

vrst   rsts  0  pwl(0 0 {trs} 0 {trs+te} {vdd})
rrst   rsts  rst_n  10k

* 32 fast edges take the counter to READY, then the lock clock runs at
* 32.768 kHz for three periods. The two sources never overlap.
vfast  clks  clkm   pulse(0 {vdd} {tfc} {te} {te} {0.5u-te} 1u 32)
vslow  clkm  0      pulse(0 {vdd} {tsl} {te} {te} {tl/2-te} {tl} 3)
rclk   clks  clk    10k

xseq   vdd 0 clk rst_n lock_en ready  wake_sequencer

* RUN and READY isolation gates in aon, with wiring
clen   lock_en  0  5f
crdy   ready    0  5f

.tran 10n {tsl + 3*tl} 0 100n

* ------------------------------------------------------------------------------
* Currents
* ------------------------------------------------------------------------------

.meas tran irst  avg i(vdd) from=1u to={trs}
.meas tran ileak avg i(vdd) from={tfc + 40u} to={tsl - 1u}
.meas tran ilist avg i(vdd) from={tsl - 1u} to={tsl - 1u + 2*tl}
.meas tran ready_set find v(ready) at={tsl - 1u}

.meas tran seq_reset_na  param='-irst * 1e9'
.meas tran seq_leak_na   param='-ileak * 1e9'
.meas tran seq_listen_na param='-ilist * 1e9'
.meas tran seq_ready     param='ready_set > 0.9*vdd'

.end
