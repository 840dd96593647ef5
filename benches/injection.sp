injection: first-stage input node DC shift from leakage and charge injection
* ==============================================================================
* injection.sp  net charge per PH1 cycle on the preamplifier input nodes
* ==============================================================================
* Each OTA input node is measured by its stored charge, sampled at the same
* point of PH1 (when the SC resistor is off the node) at the start and end of
* an even number of cycles. The charge the node gains per cycle, plus the
* charge its SC resistor removes, is what leakage and injection bring. The
* steady DC shift is that charge over the SC resistor's charge per volt per
* cycle.
* That charge per volt is each stage's own, from its two input nodes: a
* -1 mV differential step at the input after SETTLE's release sets the two
* nodes' SC resistors about 10 mV (stage 1) and 100 mV (stage 2) apart, and
* the two nodes' net charge per cycle then differs by the charge per volt
* times that difference. The step's sign adds to the few millivolts that the
* release itself leaves between the extracted stage's two sides (-3.6 mV at
* slow, -5.5 mV at fast). The two sides are mirror images, so leakage and
* injection bring each the same charge, and the shift is one figure per
* stage. A spare pair of schematic cells served before, but on the extracted
* stage the drawn cells move about twice its charge per volt (design note
* 3.6), and its second run was a third of the cost.
* The node capacitances are the stages' MIM units from the kit's own
* capacitance parameters: Cin 20 and Cf 2 units in stage 1, 10 and 1 in
* stage 2. Gate and junction capacitance on the node are left out, as they
* are a few percent of Cin + Cf.
*
* Cost (design note 6.12): every phase edge takes about a thousand time steps
* of a few picoseconds at these tolerances, so a run costs about 10 CPU-s per
* edge on the extracted stage, four edges a cycle. The net charge per cycle
* settles with the SC cells' floating nodes (C3 and C4 and their switches),
* which share with the pair once a cycle and keep about 0.66 of their
* distance from their settled level each cycle. The operating point is
* therefore taken with both phases high, which ties every SC node to its own
* end, and the phases part at 5 us. The floating nodes then start about
* 70 mV below their settled level, which in the chip the phases reach during
* the cycles before SETTLE falls, and the figure approaches its settled value
* from above. Twelve cycles after SETTLE leave it within 0.3 mV at slow and
* fast (design note 6.21). The time step is not forced: between edges it
* grows to tmax.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/devla.spice

.param unit_w   = 22.2
.param cunit    = {sw_cap_mim_ca * (unit_w + sw_cap_mim_dw * 1e6)^2}
.param period   = 1m
.param release  = 0.25m
.param settle   = 12
.param cycles   = 2
.param t_first  = {release + settle * period}
.param t_last   = {t_first + cycles * period}
.param stair0   = {t_first - 1.75m}
.param offset   = -1m
.param t_offset = {release + 20u}
.param tmax     = 20u
.param rdrv     = 1k

.csparam cin1   = {20 * cunit}
.csparam cf1    = {2 * cunit}
.csparam cin2   = {10 * cunit}
.csparam cf2    = {cunit}
.csparam cycles = {cycles}
.csparam t_first = {t_first}
.csparam t_last = {t_last}
.csparam tmax   = {tmax}

* abstol 1e-17 and chgtol 1e-20 stop at the first clock edge (timestep too
* small), so abstol is 1e-15 A (1 aC per ms) and chgtol 1e-18 C, with gear
* integration. rshunt gives the SC resistors' floating middle nodes a DC path.
* Its leakage scales as 1/rshunt: 1e14 ohm moved the tt shift by 32 mV, so 1e16
* ohm moves it by about 0.3 mV. At fast and 70 C the operating point needs
* more than the default 100 Newton iterations per gmin step with stage 2's
* RC networks and degenerated CMFB pair (design note 4.17), so itl1 is 1000.
.options gmin=1e-15 abstol=1e-15 chgtol=1e-18 reltol=1e-6 method=gear rshunt=1e16 itl1=1000

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vbench  vbench  0       {vdd}
vcmsrc  vcm     0       {vcm}
iref1   iref1   0       200n
iref2   iref2   0       200n

* ------------------------------------------------------------------------------
* Phases and SETTLE through kit inverters
* ------------------------------------------------------------------------------
* Each driver is a current source across rdrv, so that no voltage source
* branch, whose current abstol would bound, sits on an inverter's input: such
* branches stopped runs at 2 to 6 ms (timestep too small). Both phases are
* high at the operating point and part at 5 us: PH1's first pulse starts at
* 0, and iph2on holds PH2 high until 5 us.
iph1in  0       ph1in   pulse(0 {vdd / rdrv} 490.005u 5n 5n 519.99u {period})
iph2in  0       ph2in   pulse({vdd / rdrv} 0 510u 5n 5n 480u {period})
iph2on  0       ph2in   pulse({-vdd / rdrv} 0 5u 5n 5n 1 2)
isetin  0       setin   pwl(0 0 {release} 0 {release + 5n} {vdd / rdrv})
rph1in  ph1in   0       {rdrv}
rph2in  ph2in   0       {rdrv}
rsetin  setin   0       {rdrv}
xph1    ph1in  0 0 vbench vbench ph1    sky130_fd_sc_hd__inv_1
xph2    ph2in  0 0 vbench vbench ph2    sky130_fd_sc_hd__inv_1
xset    setin  0 0 vbench vbench settle sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Stage 1 on the body model, loaded by stage 2
* ------------------------------------------------------------------------------
rra     ra      ea      2k
* the differential step that parts the two sides' SC resistor voltages
vecg    ea      eb      pwl(0 0 {t_offset} 0 {t_offset + 1u} {offset})
rbodya  eb      mid     250
rbodyb  mid     c       250
rla     c       la      2k
rref    mid     vcm     2k

xstage1 ra la s1p s1n vcm ph1 ph2 settle iref1 vdd 0 preamp_stage1
xstage2 s1p s1n s2p s2n vcm ph1 ph2 settle iref2 vdd 0 preamp_stage2
xws2    s2p s2n 0 preamp_stage2_wires

* ECG low-pass and two demodulated baseband inputs as their capacitance
cs2p    s2p     0       5p
cs2n    s2n     0       5p

* ------------------------------------------------------------------------------
* Known answer
* ------------------------------------------------------------------------------
* 1 fF whose far plate falls 0.1 V at each PH1 cycle, its near plate held by
* 1 Mohm, so the measure must read 0.1 fC per cycle into the near plate.
vstair  stair   0       pwl(0 {vcm}
+ {stair0} {vcm - 0.0} {stair0 + 10u} {vcm - 0.1} {stair0 + 1m} {vcm - 0.1} {stair0 + 1m + 10u} {vcm - 0.2}
+ {stair0 + 2m} {vcm - 0.2} {stair0 + 2m + 10u} {vcm - 0.3} {stair0 + 3m} {vcm - 0.3} {stair0 + 3m + 10u} {vcm - 0.4}
+ {stair0 + 4m} {vcm - 0.4} {stair0 + 4m + 10u} {vcm - 0.5} {stair0 + 5m} {vcm - 0.5} {stair0 + 5m + 10u} {vcm - 0.6}
+ {stair0 + 6m} {vcm - 0.6} {stair0 + 6m + 10u} {vcm - 0.7} {stair0 + 7m} {vcm - 0.7} {stair0 + 7m + 10u} {vcm - 0.8}
+ {stair0 + 8m} {vcm - 0.8} {stair0 + 8m + 10u} {vcm - 0.9} {stair0 + 9m} {vcm - 0.9} {stair0 + 9m + 10u} {vcm - 1.0}
+ {stair0 + 10m} {vcm - 1.0} {stair0 + 10m + 10u} {vcm - 1.1} {stair0 + 11m} {vcm - 1.1} {stair0 + 11m + 10u} {vcm - 1.2}
+ {stair0 + 12m} {vcm - 1.2} {stair0 + 12m + 10u} {vcm - 1.3} {stair0 + 13m} {vcm - 1.3} {stair0 + 13m + 10u} {vcm - 1.4}
+ {stair0 + 14m} {vcm - 1.4} {stair0 + 14m + 10u} {vcm - 1.5} {stair0 + 15m} {vcm - 1.5} {stair0 + 15m + 10u} {vcm - 1.6}
+ {stair0 + 16m} {vcm - 1.6} {stair0 + 16m + 10u} {vcm - 1.7} {stair0 + 17m} {vcm - 1.7} {stair0 + 17m + 10u} {vcm - 1.8}
+ {stair0 + 18m} {vcm - 1.8} {stair0 + 18m + 10u} {vcm - 1.9})
ckin    kin     stair   1f
rkin    kin     vcm     1meg

.control
set num_threads=1
save v(ra) v(la) v(s1p) v(s1n) v(s2p) v(s2n) v(stair) v(kin) v(xstage1.ga) v(xstage1.gb) v(xstage2.ga) v(xstage2.gb) v(xstage2.xsca.mid)
* The step is bounded by tmax only between edges, where it would otherwise
* grow to t_last / 50; the former 1 us bound added about 900 steps a cycle.
tran $&tmax $&t_last 0 $&tmax

* ------------------------------------------------------------------------------
* Net charge per cycle
* ------------------------------------------------------------------------------
* The same measure for every node, from its own Cin and Cf sides. Each
* node's charge is measured as one vector, because meas keeps 7 digits: node
* voltages near 1 V read to 1 uV, which is 9 aC on Cin, and scattered the
* fast figure by up to 1.4 mV (design note 6.21).
* known answer: no Cin, no SC resistor
let charge_k = 1e-15 * (v(kin) - v(stair))
meas tran q0_k find charge_k at=$&t_first
meas tran q1_k find charge_k at=$&t_last
let q_known = (q1_k - q0_k) / cycles
set q_known = "$&q_known"

let charge_s1a = cin1 * (v(xstage1.ga) - v(ra)) + cf1 * (v(xstage1.ga) - v(s1n))
meas tran q0_s1a find charge_s1a at=$&t_first
meas tran q1_s1a find charge_s1a at=$&t_last
let gap_s1a = v(xstage1.ga) - v(s1n)
meas tran gap_avg_s1a avg gap_s1a from=$&t_first to=$&t_last
let q_s1a = (q1_s1a - q0_s1a) / cycles
set base_s1a = "$&q_s1a"
set gap_s1a = "$&gap_avg_s1a"

let charge_s1b = cin1 * (v(xstage1.gb) - v(la)) + cf1 * (v(xstage1.gb) - v(s1p))
meas tran q0_s1b find charge_s1b at=$&t_first
meas tran q1_s1b find charge_s1b at=$&t_last
let gap_s1b = v(xstage1.gb) - v(s1p)
meas tran gap_avg_s1b avg gap_s1b from=$&t_first to=$&t_last
let q_s1b = (q1_s1b - q0_s1b) / cycles
set base_s1b = "$&q_s1b"
set gap_s1b = "$&gap_avg_s1b"

let charge_s2a = cin2 * (v(xstage2.ga) - v(s1p)) + cf2 * (v(xstage2.ga) - v(s2n))
meas tran q0_s2a find charge_s2a at=$&t_first
meas tran q1_s2a find charge_s2a at=$&t_last
let gap_s2a = v(xstage2.ga) - v(s2n)
meas tran gap_avg_s2a avg gap_s2a from=$&t_first to=$&t_last
let q_s2a = (q1_s2a - q0_s2a) / cycles
set base_s2a = "$&q_s2a"
set gap_s2a = "$&gap_avg_s2a"

let charge_s2b = cin2 * (v(xstage2.gb) - v(s1n)) + cf2 * (v(xstage2.gb) - v(s2p))
meas tran q0_s2b find charge_s2b at=$&t_first
meas tran q1_s2b find charge_s2b at=$&t_last
let gap_s2b = v(xstage2.gb) - v(s2p)
meas tran gap_avg_s2b avg gap_s2b from=$&t_first to=$&t_last
let q_s2b = (q1_s2b - q0_s2b) / cycles
set base_s2b = "$&q_s2b"
set gap_s2b = "$&gap_avg_s2b"

* ------------------------------------------------------------------------------
* Charge per volt per cycle and DC shift, each stage from its two sides
* ------------------------------------------------------------------------------
* base is the charge the node gains per cycle, gap its SC resistor's mean
* voltage; base + ceff * gap is the same on both sides.
let ceff1 = -(($base_s1a) - ($base_s1b)) / (($gap_s1a) - ($gap_s1b))
let ceff2 = -(($base_s2a) - ($base_s2b)) / (($gap_s2a) - ($gap_s2b))
let q1 = (($base_s1a) + ($base_s1b) + ceff1 * (($gap_s1a) + ($gap_s1b))) / 2
let q2 = (($base_s2a) + ($base_s2b) + ceff2 * (($gap_s2a) + ($gap_s2b))) / 2
let known_answer_fc = $q_known * 1e15
let stage1_fc = q1 * 1e15
let stage2_fc = q2 * 1e15
let stage1_mv = q1 / ceff1 * 1e3
let stage2_mv = q2 / ceff2 * 1e3
let stage1_gap_mv = (($gap_s1a) - ($gap_s1b)) * 1e3
let stage2_gap_mv = (($gap_s2a) - ($gap_s2b)) * 1e3
let dc_shift_mv = (abs(stage1_mv) + abs(stage2_mv) + abs(abs(stage1_mv) - abs(stage2_mv))) / 2
let ceff1_ff = ceff1 * 1e15
let ceff2_ff = ceff2 * 1e15
echo "known_answer_fc = $&known_answer_fc"
echo "stage1_ceff_ff = $&ceff1_ff"
echo "stage2_ceff_ff = $&ceff2_ff"
echo "stage1_gap_mv = $&stage1_gap_mv"
echo "stage2_gap_mv = $&stage2_gap_mv"
echo "stage1_fc = $&stage1_fc"
echo "stage2_fc = $&stage2_fc"
echo "stage1_mv = $&stage1_mv"
echo "stage2_mv = $&stage2_mv"

* ------------------------------------------------------------------------------
* Operating point route
* ------------------------------------------------------------------------------
* A converged operating point leaves every SC cell's C1-C2 node at 0 V, as
* rshunt is its only DC path. After ngspice's transient fallback the node
* starts elsewhere and the figure reads about 3 mV high at slow (design note
* 6.21), so such a run prints no figure.
let mid_start = abs(v(xstage2.xsca.mid)[0])
if mid_start > 1m
  echo "operating point from the transient fallback, no figure"
else
  echo "dc_shift_mv = $&dc_shift_mv"
end
.endc
.end
