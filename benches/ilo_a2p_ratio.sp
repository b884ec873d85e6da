* ilo_a2p_ratio: ILO1 injection ratio from free-running half periods
* ==============================================================================
* ilo_a2p_ratio.sp   ILO1 injection ratio bench, ilo_a2p alone
* ==============================================================================

.param te   = 20n
.param trun = 2u
.param t1   = 100u
.param tsw  = 300u
.param t2   = 400u
.param tend = 620u

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------

xdut  vdd 0 ich vcasp vbp lk run q qb  ilo_a2p
cq    q   0  10f
cqb   qb  0  10f

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* Bench only: VBP and VCASP come from diodes at 5 nA, as in the bias cell, and
* the charging current from a three-unit mirror of VBP, 15 nA.
vdd   vdd    0  {vdd}
xmr   vbp    vbp    vdd vdd  sg13_lv_pmos w=1u l=10u
iref  vbp    0      5n
xmk   vcasp  vcasp  vdd vdd  sg13_lv_pmos w=0.3u l=20u
icas  vcasp  0      5n
xmch  ich    vbp    vdd vdd  sg13_lv_pmos w=3u l=10u

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* LK is held high, so C_INJ sits on side A's node, then held low, so it sits
* on side B's.
vlk   lk0    0  pwl(0 {vdd} {tsw} {vdd} {tsw+te} 0)
rlk   lk0    lk    10k
vrun  run0   0  pwl(0 0 {trun} 0 {trun+te} {vdd})
rrun  run0   run   10k

.tran 0.5u {tend} 0 100n

* ------------------------------------------------------------------------------
* Half periods, two whole periods in each LK state
* ------------------------------------------------------------------------------
* Side A charges while Q is high. The first edge after each start time may be
* of either sign, so each high time ends at the first fall after its rise.

.csparam half = {vdd/2}
.csparam t1   = {t1}
.csparam t2   = {t2}

.control
run
foreach k 1 2 3
  meas tran ar$k when v(q)=$&half rise=$k td=$&t1
  meas tran af$k when v(q)=$&half fall=$k td=$&t1
  meas tran br$k when v(q)=$&half rise=$k td=$&t2
  meas tran bf$k when v(q)=$&half fall=$k td=$&t2
end
let afa = (af1 gt ar1) * af1 + (af1 lt ar1) * af2
let afb = (af1 gt ar1) * af2 + (af1 lt ar1) * af3
let bfa = (bf1 gt br1) * bf1 + (bf1 lt br1) * bf2
let bfb = (bf1 gt br1) * bf2 + (bf1 lt br1) * bf3

* half periods in us: side A with and without C_INJ, then side B
let a_inj_us = (afa - ar1 + afb - ar2) * 0.5e6
let b_free_us = (ar2 - afa + ar3 - afb) * 0.5e6
let a_free_us = (bfa - br1 + bfb - br2) * 0.5e6
let b_inj_us = (br2 - bfa + br3 - bfb) * 0.5e6
echo "a_inj_us = $&a_inj_us"
echo "a_free_us = $&a_free_us"
echo "b_inj_us = $&b_inj_us"
echo "b_free_us = $&b_free_us"

* r of each side, both judged under one name
let r_a = a_inj_us / a_free_us - 1
let r_b = b_inj_us / b_free_us - 1
echo "r = $&r_a"
echo "r = $&r_b"
quit
.endc

.end
