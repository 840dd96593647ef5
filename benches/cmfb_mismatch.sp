cmfb_mismatch: common-mode loops of both preamplifier stages at full-code swing
* ==============================================================================
* cmfb_mismatch.sp  common-mode loop margins at full differential output
* ==============================================================================
* The common-mode loops of the loops bench alone, each stage held at its
* full-code differential output (67.5 mV on stage 1, 0.68 V on stage 2). The
* AC drive moves from VCM1 to VCM2 by alter, without a reset, because each
* reset loads the circuit again at several CPU-seconds a sample.

.param swing1 = 0.03375
.param swing2 = 0.34

* ------------------------------------------------------------------------------
* Supply, references and held phases
* ------------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vcm0    vcm     0     {vcm}
vcm1    vcm1    0     dc {vcm} ac 1
vcm2    vcm2    0     dc {vcm} ac 0
i1      iref1   0     200n
i2      iref2   0     200n
ie      irefe   0     50n
ibi     irefi   0     50n
ibq     irefq   0     50n
vph1    ph1     0     0
vph2    ph2     0     {vdd}
vset    settle  0     0
vphi    phi     0     {vdd}
vphq    phq     0     0

* ------------------------------------------------------------------------------
* Preamplifier chain with its loads
* ------------------------------------------------------------------------------
vinp    sip     0     {vcm}
vinn    sin     0     {vcm}
rinp    sip     inp   2.25k
rinn    sin     inn   2.25k

xs1     inp inn o1p o1n vcm1 ph1 ph2 settle iref1 vdd 0 preamp_stage1
xs2     o1p o1n o2p o2n vcm2 ph1 ph2 settle iref2 vdd 0 preamp_stage2
xecg    o2p o2n ep en settle irefe vdd 0 ecg_lpf
xdemi   o2p o2n dip din phi vdd 0 demodulator
xdemq   o2p o2n dqp dqn phq vdd 0 demodulator
xbbi    dip din iop ion settle irefi vdd 0 baseband_lpf
xbbq    dqp dqn qop qon settle irefq vdd 0 baseband_lpf

* DC paths across each Cf, with the full-code offsets
voff1a  off1a   o1n   {swing1}
voff1b  off1b   o1p   {-swing1}
l1a     xs1.ga  off1a 1e12
l1b     xs1.gb  off1b 1e12
voff2a  off2a   o2n   {swing2}
voff2b  off2b   o2p   {-swing2}
l2a     xs2.ga  off2a 1e12
l2b     xs2.gb  off2b 1e12

.option rshunt=1e18

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(xs1.cms) v(xs2.cms) v(vcm1) v(vcm2)

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let stage1_swing_out_v = v(o1p) - v(o1n)
let stage2_swing_out_v = v(o2p) - v(o2n)
echo "stage1_swing_out_v = $&stage1_swing_out_v"
echo "stage2_swing_out_v = $&stage2_swing_out_v"

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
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

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
alter @vcm1[acmag] = 0
alter @vcm2[acmag] = 1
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

let common_mode_pm_deg = min($pm_cm1, $pm_cm2)
echo "common_mode_pm_deg = $&common_mode_pm_deg"
.endc
.end
