stage2_loaded: stage-2 gain at 20 Hz with its loads and the demodulators switching
* ==============================================================================
* stage2_loaded.sp  stage 2 into its real loads, demodulators switching
* ==============================================================================
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param sig_mv  = 20
.param f_sig   = 20
.param release = 2m
.param period  = 1m
.param chop    = 105.263u

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vdd2    vdd2    vdd   0
vddbb   vddbb   vdd   0
vcmsrc  vcm     0     {vcm}
i2      iref2   0     200n
ie      irefe   0     50n
ibi     irefi   0     50n
ibq     irefq   0     50n

* ------------------------------------------------------------------------------
* Stage-1 output stand-in
* ------------------------------------------------------------------------------
* 20 mV differential, the stage-1 output for a 2 mV ECG, through 10 kohm a side
* for stage 1's closed-loop output. The sine starts at the release of SETTLE.
bsp     srcp    0     v = {vcm} + {sig_mv*0.5m}*sin(2*pi*{f_sig}*max(time - {release}, 0))
bsn     srcn    0     v = {vcm} - {sig_mv*0.5m}*sin(2*pi*{f_sig}*max(time - {release}, 0))
rsp     srcp    s1p   10k
rsn     srcn    s1n   10k

* ------------------------------------------------------------------------------
* Phases through kit inverters
* ------------------------------------------------------------------------------
* PH1 and PH2 at 1 kHz with 10 us gaps. PHI at 9.5 kHz and PHQ a quarter period
* later, as in operation with the carrier off.
vph1b   ph1b    0     pulse({vdd} 0 10u 3n 3n {period/2 - 20u} {period})
vph2b   ph2b    0     pulse({vdd} 0 {period/2 + 10u} 3n 3n {period/2 - 20u} {period})
vphib   phib    0     pulse({vdd} 0 0 3n 3n {chop/2 - 3n} {chop})
vphqb   phqb    0     pulse({vdd} 0 {chop/4} 3n 3n {chop/2 - 3n} {chop})
vsetb   setb    0     pwl(0 0 {release} 0 {release + 3n} {vdd})
xinv1   ph1b 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_1
xinv2   ph2b 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_1
xinvi   phib 0 0 vdd vdd phi sky130_fd_sc_hd__inv_1
xinvq   phqb 0 0 vdd vdd phq sky130_fd_sc_hd__inv_1
xinvs   setb 0 0 vdd vdd settle sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Stage 2 and its loads
* ------------------------------------------------------------------------------
xs2     s1p s1n o2p o2n vcm ph1 ph2 settle iref2 vdd2 0 preamp_stage2
xecg    o2p o2n ecgp ecgn settle irefe vdd 0 ecg_lpf
xdemi   o2p o2n dip din phi vdd 0 demodulator
xdemq   o2p o2n dqp dqn phq vdd 0 demodulator
xbbi    dip din iop ion settle irefi vddbb 0 baseband_lpf
xbbq    dqp dqn qop qon settle irefq vddbb 0 baseband_lpf

.option rshunt=1e18

* KLU, the sparse direct solver, in place of ngspice's default Sparse 1.3:
* the same waveforms to 1e-5 and about 40 % less CPU with the carrier on
* (DEVLA design notes, note 6.16).
.option klu

.control
set num_threads=1
save v(s1p) v(s1n) v(o2p) v(o2n) i(vdd2) i(vddbb)
* A 5 us step limit keeps the chopped ripple's shape in the resampled
* waveforms; at 20 us the fitted gain moves by 0.035 dB.
tran 2u 25.5m 0 5u

meas tran stage2_a  avg i(vdd2)  from=5m to=25.5m
meas tran bb_a      avg i(vddbb) from=5m to=25.5m
let stage2_supply_ua  = -stage2_a*1e6
let baseband_supply_na = -bb_a*1e9
echo "stage2_supply_ua = $&stage2_supply_ua"
echo "baseband_supply_na = $&baseband_supply_na"

* ------------------------------------------------------------------------------
* Waveforms for the sine fit
* ------------------------------------------------------------------------------
* tools/sine_gain.py fits the 20 Hz sine over 0.41 of a period from 5 ms.
echo "f_sine_hz = 20"
echo "fit_from_ms = 5"
linearize v(s1p) v(s1n) v(o2p) v(o2n)
let vin  = v(s1p) - v(s1n)
let vout = v(o2p) - v(o2n)
wrdata sine_waves.txt vin vout
.endc
.end
