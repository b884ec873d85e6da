* bias_ratio: charging currents of the bias cell at the loop preset
* ==============================================================================
* bias_ratio.sp   bias mirror ratios bench, bias alone
* ==============================================================================

.param trim_code = 9
.param vcl       = 0.35

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------

xdut vdd 0 iref lk run t0 t1 t2 t3 tra trb runa runb vbn vcasp vloop ich1 ich2 irep bias
cruna runa 0 10f
crunb runb 0 10f

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd  vdd  0  {vdd}
iref iref 0  5n

* RUN low holds the loop capacitor at its preset, and the lock clock is low.
vrun run0 0  0
rrun run0 run 10k
vlk  lk0  0  0
rlk  lk0  lk 10k
vtra tra0 0  0
rtra tra0 tra 10k
vtrb trb0 0  0
rtrb trb0 trb 10k

vt0  t00  0  {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
rt0  t00  t0 10k
vt1  t10  0  {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
rt1  t10  t1 10k
vt2  t20  0  {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
rt2  t20  t2 10k
vt3  t30  0  {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
rt3  t30  t3 10k

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* Each output feeds an oscillator through its 1u/2u cascode into C_L, held
* here at a mid-ramp level by a source that reads the current.
xc1  cl1  vcasp ich1 vdd  sg13_lv_pmos w=1u l=2u
xc2  cl2  vcasp ich2 vdd  sg13_lv_pmos w=1u l=2u
xcr  clr  vcasp irep vdd  sg13_lv_pmos w=1u l=2u
vcl1 cl1  0  {vcl}
vcl2 cl2  0  {vcl}
vclr clr  0  {vcl}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
op
let ich1_na = i(vcl1) * 1e9
let ich2_na = i(vcl2) * 1e9
let irep_na = i(vclr) * 1e9
let ilo2_over_replica = ich2_na / irep_na
let ilo1_over_replica = ich1_na / irep_na
let vloop_v = v(vloop)
print ich1_na ich2_na irep_na ilo2_over_replica ilo1_over_replica vloop_v
.endc

.end
