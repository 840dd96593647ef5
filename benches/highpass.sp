highpass: high-pass corner of each preamplifier stage from a step decay
* ==============================================================================
* highpass.sp  preamplifier high-pass corners from the decay of a step
* ==============================================================================
* Each stage starts in SETTLE, is released at 3 ms and gets a small input step
* at 5 ms. Its differential output then decays with tau = Req Cf. The output is
* sampled in the gap before each PH1 edge, so every sample sees the SC resistor
* in the same state, and ln(output) is fitted over 15 cycles from 10 ms.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param release = 3m
.param t_step  = 5m
.param period  = 1m
.param step1   = 1m
.param step2   = 10m

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vcmsrc  vcm     0     {vcm}
ia1     irefa1  0     200n
ia2     irefa2  0     200n
ib2     irefb2  0     200n
ibe     irefbe  0     50n
ibi     irefbi  0     50n
ibq     irefbq  0     50n

* ------------------------------------------------------------------------------
* Phases through kit inverters
* ------------------------------------------------------------------------------
vph1b   ph1b    0     pulse({vdd} 0 10u 3n 3n {period/2 - 20u} {period})
vph2b   ph2b    0     pulse({vdd} 0 {period/2 + 10u} 3n 3n {period/2 - 20u} {period})
vsetb   setb    0     pwl(0 0 {release} 0 {release + 3n} {vdd})
xinv1   ph1b 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_1
xinv2   ph2b 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_1
xinvs   setb 0 0 vdd vdd settle sky130_fd_sc_hd__inv_1
vphi    phi     0     {vdd}
vphq    phq     0     0

* ------------------------------------------------------------------------------
* Stage 1, loaded by stage 2
* ------------------------------------------------------------------------------
vap     sap     0     pwl(0 {vcm} {t_step} {vcm} {t_step + 1u} {vcm + step1/2})
van     san     0     pwl(0 {vcm} {t_step} {vcm} {t_step + 1u} {vcm - step1/2})
rap     sap     ainp  2.25k
ran     san     ainn  2.25k
xa1     ainp ainn a1p a1n vcm ph1 ph2 settle irefa1 vdd 0 preamp_stage1
xa2     a1p a1n a2p a2n vcm ph1 ph2 settle irefa2 vdd 0 preamp_stage2

* ------------------------------------------------------------------------------
* Stage 2 alone, with its loads
* ------------------------------------------------------------------------------
vbp     sbp     0     pwl(0 {vcm} {t_step} {vcm} {t_step + 1u} {vcm + step2/2})
vbn     sbn     0     pwl(0 {vcm} {t_step} {vcm} {t_step + 1u} {vcm - step2/2})
rbp     sbp     binp  1k
rbn     sbn     binn  1k
xb2     binp binn b2p b2n vcm ph1 ph2 settle irefb2 vdd 0 preamp_stage2
xbe     b2p b2n bep ben settle irefbe vdd 0 ecg_lpf
xbdi    b2p b2n bdip bdin phi vdd 0 demodulator
xbdq    b2p b2n bdqp bdqn phq vdd 0 demodulator
xbbi    bdip bdin biop bion settle irefbi vdd 0 baseband_lpf
xbbq    bdqp bdqn bqop bqon settle irefbq vdd 0 baseband_lpf

* The SC resistors' floating mid nodes have no DC path, so every node gets
* 1e18 ohm to ground for the operating point. The output moves by 30 uV per
* cycle, so the tolerances are tightened well below that. At ngspice's default
* gmin of 1e-12 S the cells' floating nodes relax within a few milliseconds
* and the cell reads as a much larger resistor, so gmin is 1e-14 S.
.option rshunt=1e18 gmin=1e-14 reltol=1e-4 abstol=1e-13 chgtol=1e-17 method=gear

* KLU, the sparse direct solver, in place of ngspice's default Sparse 1.3:
* the same waveforms to 1e-5 and about 40 % less CPU with the carrier on
* (DEVLA design notes, note 6.16).
.option klu

.control
set num_threads=1
save v(a1p) v(a1n) v(b2p) v(b2n)
tran 1m 25m 0 20u
linearize v(a1p) v(a1n) v(b2p) v(b2n)

* least-squares slope of ln(output) over 15 cycles
* The first cycles after the step decay more slowly than the rest, so the
* window starts five cycles after it.
let t   = time
let win = (t ge 10e-3) and (t le 25e-3)
let w   = win/mean(win)
let tm  = mean(w*t)
let va  = abs(v(a1p) - v(a1n)) + 1e-12
let vb  = abs(v(b2p) - v(b2n)) + 1e-12
let la  = ln(va)
let lb  = ln(vb)
let sa  = mean(w*(t - tm)*(la - mean(w*la)))/mean(w*(t - tm)^2)
let sb  = mean(w*(t - tm)*(lb - mean(w*lb)))/mean(w*(t - tm)^2)
let stage1_corner_hz = -sa/(2*pi)
let stage2_corner_hz = -sb/(2*pi)
let stage1_step_mv = va[7]*1e3
let stage2_step_mv = vb[7]*1e3
let corner_hz = max(stage1_corner_hz, stage2_corner_hz)
echo "stage1_step_mv = $&stage1_step_mv"
echo "stage2_step_mv = $&stage2_step_mv"
echo "stage1_corner_hz = $&stage1_corner_hz"
echo "stage2_corner_hz = $&stage2_corner_hz"
echo "corner_hz = $&corner_hz"
.endc
.end
