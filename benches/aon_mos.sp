* aon_mos: off-state leakage of the sg13_lv devices chosen for the always-on cell
* ==============================================================================
* aon_mos.sp   single-device and stack leakage bench
* ==============================================================================

* Each drain sits at VDD through its own source, every gate at its off level.
vdd     vdd  0  {vdd}

vn013   vdd  dn013  0
xn013   dn013  0 0 0  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
vn1     vdd  dn1    0
xn1     dn1    0 0 0  sg13_lv_nmos w=0.3u l=1u    ng=1 m=1
vn10    vdd  dn10   0
xn10    dn10   0 0 0  sg13_lv_nmos w=0.3u l=10u   ng=1 m=1
vns     vdd  dns    0
xns1    dns    0 ns 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xns2    ns     0 0  0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

vp05    vdd  sp05   0
xp05    0 vdd sp05 vdd  sg13_lv_pmos w=2u l=0.5u ng=1 m=1
vp013   vdd  sp013  0
xp013   0 vdd sp013 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.tran 1n 2u

.meas tran in013 avg i(vn013) from=1u to=2u
.meas tran in1   avg i(vn1)   from=1u to=2u
.meas tran in10  avg i(vn10)  from=1u to=2u
.meas tran ins   avg i(vns)   from=1u to=2u
.meas tran ip05  avg i(vp05)  from=1u to=2u
.meas tran ip013 avg i(vp013) from=1u to=2u

.meas tran nmos_l013_na   param='in013 * 1e9'
.meas tran nmos_l1_na     param='in1 * 1e9'
.meas tran nmos_l10_na    param='in10 * 1e9'
.meas tran nmos_stack_na  param='ins * 1e9'
.meas tran pmos_l05_na    param='ip05 * 1e9'
.meas tran pmos_l013_na   param='ip013 * 1e9'

.end
