loops: phase margin of every signal and common-mode feedback loop
* ==============================================================================
* loops.sp  loop gains of the preamplifier stages and followers
* ==============================================================================
* The SC resistors are held in PH2 and SETTLE is low, so each stage input has no
* DC path of its own. A 1e12 H inductor from each input node to its output
* gives the operating point and is open above a hertz. A DC source in series
* with it sets the stage's differential output, so the stage-2 loops can be
* taken at the full carrier swing.
*
* Each signal loop gain comes from the stage's closed-loop gain G against its
* value G0 at 20 Hz, as T = (G/G0)/(1 - G/G0). This folds the feedforward
* through Cf and the frequency dependence of the next stage's input into T.
* Each common-mode loop is driven at the stage's own VCM pin. The sense node
* follows VCM as T/(1 + T), so T is recovered in the same way.

.param swing    = 0
.param signal   = 1
.param cm1      = 0
.param cm2      = 0
.param settle_on = 0

* ------------------------------------------------------------------------------
* Supply, references and held phases
* ------------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vcm0    vcm     0     {vcm}
vcm1    vcm1    0     dc {vcm} ac {cm1}
vcm2    vcm2    0     dc {vcm} ac {cm2}
i1      iref1   0     200n
i2      iref2   0     200n
ie      irefe   0     50n
ibi     irefi   0     50n
ibq     irefq   0     50n
ief     ireff   0     50n
ibf     irefbf  0     50n
vph1    ph1     0     0
vph2    ph2     0     {vdd}
vset    settle  0     0
vphi    phi     0     {vdd}
vphq    phq     0     0
vbbset  bbset   0     {vdd*settle_on}

* ------------------------------------------------------------------------------
* Preamplifier chain with its loads
* ------------------------------------------------------------------------------
vinp    sip     0     dc {vcm} ac {signal/2}
vinn    sin     0     dc {vcm} ac {-signal/2}
rinp    sip     inp   2.25k
rinn    sin     inn   2.25k

xs1     inp inn o1p o1n vcm1 ph1 ph2 settle iref1 vdd 0 preamp_stage1
xs2     o1p o1n o2p o2n vcm2 ph1 ph2 settle iref2 vdd 0 preamp_stage2
xecg    o2p o2n ep en settle irefe vdd 0 ecg_lpf
xdemi   o2p o2n dip din phi vdd 0 demodulator
xdemq   o2p o2n dqp dqn phq vdd 0 demodulator
xbbi    dip din iop ion settle irefi vdd 0 baseband_lpf
xbbq    dqp dqn qop qon settle irefq vdd 0 baseband_lpf

* DC paths across each Cf
l1a     xs1.ga  o1n   1e12
l1b     xs1.gb  o1p   1e12
voff2a  off2a   o2n   {swing}
voff2b  off2b   o2p   {-swing}
l2a     xs2.ga  off2a 1e12
l2b     xs2.gb  off2b 1e12

* ------------------------------------------------------------------------------
* Followers, P sides driven through 10 kohm
* ------------------------------------------------------------------------------
vep     sep     0     dc {vcm} ac {signal}
ven     sen     0     dc {vcm}
rep     sep     einp  10k
ren     sen     einn  10k
vbp     sbp     0     dc {vcm + 0.24} ac {signal}
vbn     sbn     0     dc {vcm - 0.24}
rbp     sbp     binp  10k
rbn     sbn     binn  10k
xfecg   einp einn feoutp feoutn settle ireff vdd 0 ecg_lpf
xfbb    binp binn fboutp fboutn bbset irefbf vdd 0 baseband_lpf

.option rshunt=1e18

.control
set num_threads=1
save v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(xs1.cms) v(xs2.cms) v(vcm1) v(vcm2) v(einp) v(feoutp) v(binp) v(fboutp)

* ------------------------------------------------------------------------------
* Signal loops
* ------------------------------------------------------------------------------
ac dec 40 1 100meg
let g1 = (v(o1p) - v(o1n))/(v(inp) - v(inn))
let g2 = (v(o2p) - v(o2n))/(v(o1p) - v(o1n))
meas ac g1_mid find vr(g1) at=20
meas ac g2_mid find vr(g2) at=20
let t1 = (g1/g1_mid)/(1 - g1/g1_mid)
let t2 = (g2/g2_mid)/(1 - g2/g2_mid)
let t1_db = db(t1)
let t2_db = db(t2)
let t1_ph = 180/pi*cph(t1)
let t2_ph = 180/pi*cph(t2)
meas ac stage1_cross_hz when t1_db=0
meas ac stage1_ph find t1_ph at=stage1_cross_hz
meas ac stage2_cross_hz when t2_db=0
meas ac stage2_ph find t2_ph at=stage2_cross_hz
let g1_db = db(g1)
let g2_db = db(g2)
meas ac g1_db_mid find g1_db at=1k
meas ac g2_db_mid find g2_db at=1k
let g1_3db = g1_db - g1_db_mid + 3
let g2_3db = g2_db - g2_db_mid + 3
meas ac stage1_bw_hz when g1_3db=0 cross=last
meas ac stage2_bw_hz when g2_3db=0 cross=last

let gainecg = v(feoutp)/v(einp)
let loopecg = gainecg/(1 - gainecg)
let loopecg_db = db(loopecg)
let loopecg_ph = 180/pi*cph(loopecg)
meas ac ecg_cross_hz when loopecg_db=0
meas ac ecg_ph find loopecg_ph at=ecg_cross_hz
let gainbb = v(fboutp)/v(binp)
let loopbb = gainbb/(1 - gainbb)
let loopbb_db = db(loopbb)
let loopbb_ph = 180/pi*cph(loopbb)
meas ac bb_cross_hz when loopbb_db=0
meas ac bb_ph find loopbb_ph at=bb_cross_hz

let stage1_pm_deg = 180 + stage1_ph - 360*ceil(stage1_ph/360)
let stage2_pm_deg = 180 + stage2_ph - 360*ceil(stage2_ph/360)
let ecg_pm_deg = 180 + ecg_ph - 360*ceil(ecg_ph/360)
let baseband_pm_deg = 180 + bb_ph - 360*ceil(bb_ph/360)
echo "stage1_bw_hz = $&stage1_bw_hz"
echo "stage2_bw_hz = $&stage2_bw_hz"
echo "stage1_cross_hz = $&stage1_cross_hz"
echo "stage2_cross_hz = $&stage2_cross_hz"
echo "stage1_pm_deg = $&stage1_pm_deg"
echo "stage2_pm_deg = $&stage2_pm_deg"
echo "ecg_pm_deg = $&ecg_pm_deg"
echo "baseband_pm_deg = $&baseband_pm_deg"
set pm_s1 = "$&stage1_pm_deg"
set pm_s2 = "$&stage2_pm_deg"
set pm_ecg = "$&ecg_pm_deg"
set pm_bb = "$&baseband_pm_deg"

* ------------------------------------------------------------------------------
* Baseband follower with its bias boosted
* ------------------------------------------------------------------------------
alterparam settle_on = 1
reset
ac dec 40 1 100meg
let gainset = v(fboutp)/v(binp)
let loopset = gainset/(1 - gainset)
let loopset_db = db(loopset)
let loopset_ph = 180/pi*cph(loopset)
meas ac bbset_cross_hz when loopset_db=0
meas ac bbset_ph find loopset_ph at=bbset_cross_hz
let baseband_settle_pm_deg = 180 + bbset_ph - 360*ceil(bbset_ph/360)
echo "baseband_settle_pm_deg = $&baseband_settle_pm_deg"
set pm_bbset = "$&baseband_settle_pm_deg"

* ------------------------------------------------------------------------------
* Common-mode loops
* ------------------------------------------------------------------------------
alterparam settle_on = 0
alterparam signal = 0
alterparam cm1 = 1
reset
ac dec 40 1 100meg
let gcm1 = v(xs1.cms)/v(vcm1)
let tcm1 = gcm1/(1 - gcm1)
let tcm1_db = db(tcm1)
let tcm1_ph = 180/pi*cph(tcm1)
meas ac stage1_cm_cross_hz when tcm1_db=0
meas ac stage1_cm_ph find tcm1_ph at=stage1_cm_cross_hz
let stage1_cm_pm_deg = 180 + stage1_cm_ph - 360*ceil(stage1_cm_ph/360)
echo "stage1_cm_cross_hz = $&stage1_cm_cross_hz"
echo "stage1_cm_pm_deg = $&stage1_cm_pm_deg"
set pm_cm1 = "$&stage1_cm_pm_deg"

alterparam cm1 = 0
alterparam cm2 = 1
reset
ac dec 40 1 100meg
let gcm2 = v(xs2.cms)/v(vcm2)
let tcm2 = gcm2/(1 - gcm2)
let tcm2_db = db(tcm2)
let tcm2_ph = 180/pi*cph(tcm2)
meas ac stage2_cm_cross_hz when tcm2_db=0
meas ac stage2_cm_ph find tcm2_ph at=stage2_cm_cross_hz
let stage2_cm_pm_deg = 180 + stage2_cm_ph - 360*ceil(stage2_cm_ph/360)
echo "stage2_cm_cross_hz = $&stage2_cm_cross_hz"
echo "stage2_cm_pm_deg = $&stage2_cm_pm_deg"
set pm_cm2 = "$&stage2_cm_pm_deg"

* stage 2 at the full-code carrier swing, 0.34 V a side
alterparam swing = 0.34
reset
op
let swing_out_v = v(o2p) - v(o2n)
echo "stage2_swing_out_v = $&swing_out_v"
ac dec 40 1 100meg
let gcm2f = v(xs2.cms)/v(vcm2)
let tcm2f = gcm2f/(1 - gcm2f)
let tcm2f_db = db(tcm2f)
let tcm2f_ph = 180/pi*cph(tcm2f)
meas ac stage2_cm_full_cross_hz when tcm2f_db=0
meas ac stage2_cm_full_ph find tcm2f_ph at=stage2_cm_full_cross_hz
meas ac stage2_cm_full_lf_db find tcm2f_db at=100
let stage2_cm_full_pm_deg = 180 + stage2_cm_full_ph - 360*ceil(stage2_cm_full_ph/360)
echo "stage2_cm_full_cross_hz = $&stage2_cm_full_cross_hz"
echo "stage2_cm_full_lf_db = $&stage2_cm_full_lf_db"
echo "stage2_cm_full_pm_deg = $&stage2_cm_full_pm_deg"
set pm_cm2f = "$&stage2_cm_full_pm_deg"

* ------------------------------------------------------------------------------
* Worst loops
* ------------------------------------------------------------------------------
let signal_pm_deg = min(min(min($pm_s1, $pm_s2), min($pm_ecg, $pm_bb)), $pm_bbset)
let common_mode_pm_deg = min(min($pm_cm1, $pm_cm2), $pm_cm2f)
echo "signal_pm_deg = $&signal_pm_deg"
echo "common_mode_pm_deg = $&common_mode_pm_deg"
.endc
.end
