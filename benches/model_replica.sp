* model_replica: replica charge to trip for the model's centring fixed point
* ==============================================================================
* model_replica.sp   replica block run of the model bench, ilo_bp alone
* ==============================================================================

.param ich  = 15n
.param irep = 15n
.param te   = 20n
.param trun = 1u
.param ta   = 5u
.param w    = 25u
.param tp   = 55u
.param tend = 115u

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------

xdut  vdd 0 ich irep vcasp vbp lk run runa runb q qb tra trb  ilo_bp
cq    q    0  10f
cqb   qb   0  10f
ctra  tra  0  5f
ctrb  trb  0  5f

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* Bench only: VBP and VCASP come from diodes at 5 nA, as in the bias cell. Each
* charging current comes from a copy of its bias-cell master, diode-fed at the
* current that the model bench asks for, and is read by a 0 V source.
vdd   vdd    0  {vdd}
xmr   vbp    vbp    vdd vdd  sg13_lv_pmos w=1u l=10u
iref  vbp    0      5n
xmk   vcasp  vcasp  vdd vdd  sg13_lv_pmos w=0.3u l=20u
icas  vcasp  0      5n

xmdc  gch    gch    vdd vdd  sg13_lv_pmos w=6.44u l=20u
idc   gch    0      {ich}
xmch  ichm   gch    vdd vdd  sg13_lv_pmos w=6.44u l=20u
vich  ichm   ich    0
xcwc  ich    0      cparasitic C=10f

xmdr  grp    grp    vdd vdd  sg13_lv_pmos w=6.4u l=20u
idr   grp    0      {irep}
xmrp  irepm  grp    vdd vdd  sg13_lv_pmos w=6.4u l=20u
virep irepm  irep   0
xcwr  irep   0      cparasitic C=10f

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* RUNA ramps replica side A from its rise; its fall, with RUNB's rise, starts
* side B, as the centring loop's flags do after A trips. Each ramp is held w,
* longer than a trip, and the sequence repeats every tp. ILO2 runs free.
vlk   lk0    0  0
rlk   lk0    lk    10k
vrun  run0   0  pwl(0 0 {trun} 0 {trun+te} {vdd})
rrun  run0   run   10k
vra   runa0  0  pulse(0 {vdd} {ta} {te} {te} {w-te} {tp})
rra   runa0  runa  10k
vrb   runb0  0  pulse(0 {vdd} {ta+w} {te} {te} {w-te} {tp})
rrb   runb0  runb  10k

.tran 0.5u {tend} 0 100n

* ------------------------------------------------------------------------------
* Trip times and currents, second sequence
* ------------------------------------------------------------------------------
* The first sequence lets VSR recover from the start; the second is measured.

.csparam half = {vdd/2}
.csparam t2   = {ta+tp-w/2}

.control
save v(runa) v(runb) v(tra) v(trb) i(virep)
run
meas tran sa when v(runa)=$&half rise=1 td=$&t2
meas tran ea when v(tra)=$&half rise=1 td=$&sa
meas tran sb when v(runb)=$&half rise=1 td=$&sa
meas tran eb when v(trb)=$&half rise=1 td=$&sb
meas tran sa1 when v(runa)=$&half rise=1
meas tran ea1 when v(tra)=$&half rise=1 td=$&sa1
meas tran ia avg i(virep) from=$&sa to=$&ea
meas tran ib avg i(virep) from=$&sb to=$&eb

let a_trip_us = (ea - sa) * 1e6
let b_trip_us = (eb - sb) * 1e6
let a_trip_step_ns = (ea - sa - ea1 + sa1) * 1e9
let a_irep_na = ia * 1e9
let b_irep_na = ib * 1e9
let a_qrep_fc = ia * (ea - sa) * 1e15
let b_qrep_fc = ib * (eb - sb) * 1e15

echo "a_trip_us = $&a_trip_us"
echo "b_trip_us = $&b_trip_us"
echo "a_trip_step_ns = $&a_trip_step_ns"
echo "a_irep_na = $&a_irep_na"
echo "b_irep_na = $&b_irep_na"
echo "a_qrep_fc = $&a_qrep_fc"
echo "b_qrep_fc = $&b_qrep_fc"
quit
.endc

.end
