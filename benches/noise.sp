Tobilo comparator noise at its trip point, ILO1 side, an estimate
* ==============================================================================
* noise.sp   ILO1 comparator noise and edge jitter estimate
* ==============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the jitter printed here is an estimate: the comparator's
* .noise at its trip point, the charging current's shot noise and the reset
* kT/C, each over the ramp slope of a free-running copy of the oscillator.

.param te     = 20n
.param trun   = 2u
.param fmin   = 100
.param fmax   = 100meg
.param tslope = 150u

* ------------------------------------------------------------------------------
* One comparator side, its C_L driven by vcl
* ------------------------------------------------------------------------------
* Charging switch and reset off, C_INJ parked on VSS. TR drives one NOR input.

xside vdd 0 vbp vcasp vs vdd vdd 0 0 vdd cl ci tr  ilo_side
vcl   cl  0  dc 0.4 ac 1
ctr   tr  0  2f

* VS as in ilo_a2p: a 5 nA PMOS follower of VSS on its 600 fF cap_cmim
xmv1  vs  vbp vdd vdd  sg13_lv_pmos w=1u l=10u
xmv2  0   0   vs  vs   sg13_lv_pmos w=2u l=2u
xcv   vs  0   cap_cmim w=20e-6 l=20e-6

* ------------------------------------------------------------------------------
* Free-running ILO1, for the ramp slope at the trip point
* ------------------------------------------------------------------------------
* LK held low, so side A ramps without C_INJ, as at a locked edge.

xfree vdd 0 ichf vcasp vbp lk runf qf qbf ilo_a2p
cqf   qf  0  10f
cqbf  qbf 0  10f

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* VBP and VCASP come from diodes at 5 nA, as in the bias cell, and the
* charging current, about I_CH1, from a three-unit mirror of VBP.

vdd   vdd    0  {vdd}
xmr   vbp    vbp    vdd vdd  sg13_lv_pmos w=1u l=10u
iref  vbp    0      5n
xmk   vcasp  vcasp  vdd vdd  sg13_lv_pmos w=0.3u l=20u
icas  vcasp  0      5n
xmchf ichs   vbp    vdd vdd  sg13_lv_pmos w=3u l=10u
vichf ichs   ichf   0

* the simulation temperature in kelvin, for kT/C
btk   tk     0  v = temper + 273.15

* the copy starts from reset, so its latch is never left metastable
.nodeset v(qf)=0 v(qbf)={vdd}
vlk   lk0    0  0
rlk   lk0    lk    10k
vrunf runf0  0  pwl(0 0 {trun} 0 {trun+te} {vdd})
rrunf runf0  runf  10k

* ------------------------------------------------------------------------------
* Trip point, noise, slope
* ------------------------------------------------------------------------------

.csparam half   = {vdd/2}
.csparam fmin   = {fmin}
.csparam fmax   = {fmax}
.csparam tslope = {tslope}

.control
* trip point: input where the regenerative stage crosses half supply
dc vcl 0.0 0.9 1m
meas dc vtrip when v(xside.t1)=$&half cross=1
meas dc tkelvin find v(tk) at=$&vtrip
let gain_vec = abs(deriv(v(xside.ca)))
meas dc gain find gain_vec at=$&vtrip
set vtrip_s = "$&vtrip"
set gain_s = "$&gain"
set tkelvin_s = "$&tkelvin"
echo "vtrip_v = $vtrip_s"
echo "ca_gain = $gain_s"

* output noise of the first stage, referred to C_L by its gain
alter vcl dc = $vtrip_s
noise v(xside.ca) vcl dec 20 $&fmin $&fmax
setplot noise2
let vn_in_uv = onoise_total / $gain_s * 1e6
set vn_s = "$&vn_in_uv"
echo "vn_in_uv = $vn_s"

* ramp slope of the free-running copy at the trip level
tran 0.2u $&tslope 0 100n
let vlo = $vtrip_s - 0.03
let vhi = $vtrip_s - 0.01
meas tran tlo when v(xfree.cla)=vlo rise=1 td=60u
meas tran thi when v(xfree.cla)=vhi rise=1 td=$&tlo
meas tran ich_a avg i(vichf) from=50u to=$&tslope
let slope = 0.02 / (thi - tlo)
let slope_mv_per_us = slope * 1e-3
let ich_na = abs(ich_a) * 1e9
echo "slope_mv_per_us = $&slope_mv_per_us"
echo "ich_na = $&ich_na"

* jitter of one edge, ns rms, over a half lock period ramp
let c_node = abs(ich_a) / slope
let t_ramp = 1 / (2 * 32768)
let jit_comp_ns = $vn_s * 1e-6 / slope * 1e9
let jit_shot_ns = sqrt(1.602e-19 * t_ramp / abs(ich_a)) * 1e9
let jit_ktc_ns = sqrt(1.381e-23 * $tkelvin_s / c_node) / slope * 1e9
let jit_edge_ns = sqrt(jit_comp_ns^2 + jit_shot_ns^2 + jit_ktc_ns^2)
let c_node_ff = c_node * 1e15
echo "c_node_ff = $&c_node_ff"
echo "jitter_comparator_ns = $&jit_comp_ns"
echo "jitter_shot_ns = $&jit_shot_ns"
echo "jitter_ktc_ns = $&jit_ktc_ns"
echo "jitter_edge_ns = $&jit_edge_ns"
quit
.endc

.end
