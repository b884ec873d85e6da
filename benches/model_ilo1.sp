* model_ilo1: ILO1 half periods, V_INV, node charge and lock edges for the model
* ==============================================================================
* model_ilo1.sp   ILO1 block run of the model bench, ilo_a2p alone
* ==============================================================================

.param ich  = 15n
.param te   = 20n
.param trun = 1u
.param t1   = 15u
.param tsw  = 125u
.param t2   = 140u
.param t3   = 255u
.param tl   = 30.517578u
.param nl   = 16
.param tend = {t3 + (nl + 0.6) * tl}

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------

xdut  vdd 0 ich vcasp vbp lk run q qb  ilo_a2p
cq    q    0  10f
cqb   qb   0  10f

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* Bench only: VBP and VCASP come from diodes at 5 nA, as in the bias cell. The
* charging current comes from a copy of the ILO1 master, diode-fed at the
* current that the model bench asks for, and is read by a 0 V source.
vdd   vdd    0  {vdd}
xmr   vbp    vbp    vdd vdd  sg13_lv_pmos w=1u l=10u
iref  vbp    0      5n
xmk   vcasp  vcasp  vdd vdd  sg13_lv_pmos w=0.3u l=20u
icas  vcasp  0      5n

xmdc  gch    gch    vdd vdd  sg13_lv_pmos w=10u l=20u
idc   gch    0      {ich}
xmch  ichm   gch    vdd vdd  sg13_lv_pmos w=10u l=20u
vich  ichm   ich    0
xcwc  ich    0      cparasitic C=10f

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* LK is held high, so C_INJ sits on side A's node, then held low, so it sits
* on side B's. From t3 it runs at the lock frequency and ILO1 locks to it.
vlk   lk0    lk1  pwl(0 {vdd} {tsw} {vdd} {tsw+te} 0)
vlkc  lk1    0    pulse(0 {vdd} {t3} {te} {te} {tl/2-te} {tl})
rlk   lk0    lk    10k
vrun  run0   0  pwl(0 0 {trun} 0 {trun+te} {vdd})
rrun  run0   run   10k

.tran 0.5u {tend} 0 100n

* ------------------------------------------------------------------------------
* Half periods, edge voltages and lock edges
* ------------------------------------------------------------------------------
* Side A charges while Q is high and ends its ramp as Q falls; side B charges
* while Q is low and ends as Q rises.

.csparam half = {vdd/2}
.csparam t1   = {t1}
.csparam t2   = {t2}
.csparam tsw  = {tsw}
.csparam t3   = {t3}
.csparam tlk  = {t3 + (nl - 2) * tl}
.csparam thalf = {tl/2}

.control
save v(q) v(lk) v(xdut.cla) v(xdut.clb) i(vich)
run

* LK high: two whole periods, side A with C_INJ, side B free
meas tran ra1 when v(q)=$&half rise=1 td=$&t1
meas tran fa1 when v(q)=$&half fall=1 td=$&ra1
meas tran ra2 when v(q)=$&half rise=1 td=$&fa1
meas tran fa2 when v(q)=$&half fall=1 td=$&ra2
meas tran ra3 when v(q)=$&half rise=1 td=$&fa2

* LK low: two whole periods, side A free, side B with C_INJ
meas tran rb1 when v(q)=$&half rise=1 td=$&t2
meas tran fb1 when v(q)=$&half fall=1 td=$&rb1
meas tran rb2 when v(q)=$&half rise=1 td=$&fb1
meas tran fb2 when v(q)=$&half fall=1 td=$&rb2
meas tran rb3 when v(q)=$&half rise=1 td=$&fb2

* each LK state must hold its two whole periods
let margin_us = (tsw - ra3) * 1e6
let margin_b_us = (t3 - rb3) * 1e6
if margin_b_us < margin_us
  let margin_us = margin_b_us
end

* half periods in us
let a_inj_us  = (fa1 - ra1 + fa2 - ra2) * 0.5e6
let b_free_us = (ra2 - fa1 + ra3 - fa2) * 0.5e6
let a_free_us = (fb1 - rb1 + fb2 - rb2) * 0.5e6
let b_inj_us  = (rb2 - fb1 + rb3 - fb2) * 0.5e6
let a_free_step_ns = (fb2 - rb2 - fb1 + rb1) * 1e9
let b_free_step_ns = (ra3 - fa2 - ra2 + fa1) * 1e9

* C_L voltage at the latch edge that ends each free ramp. The reset starts
* within the latch's own transition, so the peak just after the edge is read.
let stop_a1 = fb1 + 0.2e-6
let stop_a2 = fb2 + 0.2e-6
let stop_b1 = ra2 + 0.2e-6
let stop_b2 = ra3 + 0.2e-6
meas tran va1 max v(xdut.cla) from=$&rb1 to=$&stop_a1
meas tran va2 max v(xdut.cla) from=$&rb2 to=$&stop_a2
meas tran vb1 max v(xdut.clb) from=$&fa1 to=$&stop_b1
meas tran vb2 max v(xdut.clb) from=$&fa2 to=$&stop_b2
let a_vinv_v = (va1 + va2) / 2
let b_vinv_v = (vb1 + vb2) / 2

* charging current over the whole periods that hold each free ramp
meas tran ia avg i(vich) from=$&rb1 to=$&rb3
meas tran ib avg i(vich) from=$&ra1 to=$&ra3
let a_ich_na = ia * 1e9
let b_ich_na = ib * 1e9

* Locked to LK: each side starts x before its lock phase falls (A at the LK
* fall, B at the LK rise) and trips f after it, in the last two lock periods
meas tran lf1 when v(lk)=$&half fall=1 td=$&tlk
meas tran lf2 when v(lk)=$&half fall=2 td=$&tlk
meas tran lr1 when v(lk)=$&half rise=1 td=$&lf1
meas tran lr2 when v(lk)=$&half rise=1 td=$&lf2
let from_a1 = lf1 - thalf
let from_a2 = lf2 - thalf
let from_b1 = lr1 - thalf
let from_b2 = lr2 - thalf
meas tran sa1 when v(q)=$&half rise=1 td=$&from_a1
meas tran sa2 when v(q)=$&half rise=1 td=$&from_a2
meas tran ea1 when v(q)=$&half fall=1 td=$&lf1
meas tran ea2 when v(q)=$&half fall=1 td=$&lf2
meas tran sb1 when v(q)=$&half fall=1 td=$&from_b1
meas tran sb2 when v(q)=$&half fall=1 td=$&from_b2
meas tran eb1 when v(q)=$&half rise=1 td=$&lr1
meas tran eb2 when v(q)=$&half rise=1 td=$&lr2
let a_lead_us  = (lf1 - sa1 + lf2 - sa2) * 0.5e6
let a_after_us = (ea1 - lf1 + ea2 - lf2) * 0.5e6
let b_lead_us  = (lr1 - sb1 + lr2 - sb2) * 0.5e6
let b_after_us = (eb1 - lr1 + eb2 - lr2) * 0.5e6
let a_lead_step_ns = (lf2 - sa2 - lf1 + sa1) * 1e9
let b_lead_step_ns = (lr2 - sb2 - lr1 + sb1) * 1e9
meas tran il avg i(vich) from=$&lf1 to=$&lf2
let lock_ich_na = il * 1e9

echo "margin_us = $&margin_us"
echo "a_inj_us = $&a_inj_us"
echo "a_free_us = $&a_free_us"
echo "b_inj_us = $&b_inj_us"
echo "b_free_us = $&b_free_us"
echo "a_free_step_ns = $&a_free_step_ns"
echo "b_free_step_ns = $&b_free_step_ns"
echo "a_vinv_v = $&a_vinv_v"
echo "b_vinv_v = $&b_vinv_v"
echo "a_ich_na = $&a_ich_na"
echo "b_ich_na = $&b_ich_na"
echo "a_lead_us = $&a_lead_us"
echo "a_after_us = $&a_after_us"
echo "b_lead_us = $&b_lead_us"
echo "b_after_us = $&b_after_us"
echo "a_lead_step_ns = $&a_lead_step_ns"
echo "b_lead_step_ns = $&b_lead_step_ns"
echo "lock_ich_na = $&lock_ich_na"
quit
.endc

.end
