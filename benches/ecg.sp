ecg: ECG gain at 10 Hz, preamplifier input to ECG output, demodulators switching
* ==============================================================================
* ecg.sp  ECG gain through both preamplifier stages and ecg_lpf
* ==============================================================================
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/body_model.spice

.param ecg_mv  = 2
.param f_ecg   = 10
.param release = 3m
.param period  = 1m
.param chop    = 105.263u

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vdd1    vdd1    vdd   0
vdd2    vdd2    vdd   0
vcmsrc  vcm     0     {vcm}
i1      iref1   0     200n
i2      iref2   0     200n
ie      irefe   0     50n
ibi     irefi   0     50n
ibq     irefq   0     50n

* ------------------------------------------------------------------------------
* Body and ECG
* ------------------------------------------------------------------------------
* The sine starts at the release of SETTLE, so Cin stores no offset.
becg    ea      eb    v = {ecg_mv*1m}*sin(2*pi*{f_ecg}*max(time - {release}, 0))
xbody   ra la vcm ea eb body_model

* ------------------------------------------------------------------------------
* Phases through kit inverters
* ------------------------------------------------------------------------------
* PH1 is high for the first half of each period and PH2 for the second, with
* 10 us gaps. SETTLE falls at release.
vph1b   ph1b    0     pulse({vdd} 0 10u 3n 3n {period/2 - 20u} {period})
vph2b   ph2b    0     pulse({vdd} 0 {period/2 + 10u} 3n 3n {period/2 - 20u} {period})
vsetb   setb    0     pwl(0 0 {release} 0 {release + 3n} {vdd})
xinv1   ph1b 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_1
xinv2   ph2b 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_1
xinvs   setb 0 0 vdd vdd settle sky130_fd_sc_hd__inv_1

* The demodulators switch as in operation with the carrier off: PHI at 9.5 kHz
* and PHQ a quarter period later. Held phases would hide the load of the
* chopped ECG on stage 2.
vphib   phib    0     pulse({vdd} 0 0 3n 3n {chop/2 - 3n} {chop})
vphqb   phqb    0     pulse({vdd} 0 {chop/4} 3n 3n {chop/2 - 3n} {chop})
xinvi   phib 0 0 vdd vdd phi sky130_fd_sc_hd__inv_1
xinvq   phqb 0 0 vdd vdd phq sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Chain and loads
* ------------------------------------------------------------------------------
xs1     ra la o1p o1n vcm ph1 ph2 settle iref1 vdd1 0 preamp_stage1
xs2     o1p o1n o2p o2n vcm ph1 ph2 settle iref2 vdd2 0 preamp_stage2
xecg    o2p o2n ecgp ecgn settle irefe vdd 0 ecg_lpf
xdemi   o2p o2n dip din phi vdd 0 demodulator
xdemq   o2p o2n dqp dqn phq vdd 0 demodulator
xbbi    dip din iop ion settle irefi vdd 0 baseband_lpf
xbbq    dqp dqn qop qon settle irefq vdd 0 baseband_lpf

.option rshunt=1e18

* KLU, the sparse direct solver, in place of ngspice's default Sparse 1.3:
* the same waveforms to 1e-5 and about 40 % less CPU with the carrier on
* (DEVLA design notes, note 6.16).
.option klu

.control
set num_threads=1
save v(ra) v(la) v(ecgp) v(ecgn) v(o2p) v(o2n) i(vdd1) i(vdd2)
tran 10u 45.5m 0 20u

meas tran stage1_ua avg i(vdd1) from=5m to=45.5m
meas tran stage2_ua avg i(vdd2) from=5m to=45.5m
let stage1_supply_ua = -stage1_ua*1e6
let stage2_supply_ua = -stage2_ua*1e6
echo "stage1_supply_ua = $&stage1_supply_ua"
echo "stage2_supply_ua = $&stage2_supply_ua"

* ------------------------------------------------------------------------------
* Waveforms for the sine fit
* ------------------------------------------------------------------------------
* tools/sine_gain.py fits the 10 Hz sine over 0.4 of a period from 5 ms.
echo "f_sine_hz = 10"
echo "fit_from_ms = 5"
linearize v(ra) v(la) v(ecgp) v(ecgn) v(o2p) v(o2n)
let vin  = v(ra) - v(la)
let vmid = v(o2p) - v(o2n)
let vout = v(ecgp) - v(ecgn)
wrdata sine_waves.txt vin vmid vout
.endc
.end
