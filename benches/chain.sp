chain: whole DEVLA circuit, full code, ECG and a 1 ohm step
* ==============================================================================
* chain.sp  whole-chain respiration and ECG gain, supply current
* ==============================================================================

.param supply_start = 1
.param test_mode    = 0
.param t_reset      = 110u
.include $ROOT/benches/whole_chain.spice
.include $ROOT/benches/body_model.spice

.param ecg_mv   = 2
.param fecg     = 20
.param trelease = 8.01m
.param rstep    = 1
.param fit_from = 25m
.param tstep    = 32m
.param tstop    = 55m
.csparam rstep    = {rstep}
.csparam fecg     = {fecg}
.csparam fit_from = {fit_from}
.csparam tstep    = {tstep}
.csparam tstop    = {tstop}

* ------------------------------------------------------------------------------
* Body, ECG and the 1 ohm step
* ------------------------------------------------------------------------------
* The ECG crosses zero as the sequencer releases SETTLE (8th PH1 edge after
* reset), so that Cin stores no ECG sample and the run starts in the steady
* state that the rows describe, not on a stored offset decaying at 0.6 Hz.
xbody   ra la vcm ea eb body_model rstep={rstep} tstep={tstep}
vecg    ea      eb      sin(0 {ecg_mv*1m} {fecg} 0 0 {-360*fecg*trelease})

* ------------------------------------------------------------------------------
* ECG probes
* ------------------------------------------------------------------------------
* Two 1 kHz RC sections take the carrier off RA - LA before the waveform is
* resampled for the sine fit. The ECG output passes an identical pair, so the
* probes' own loss at 20 Hz cancels in the gain.
eprobei  pin   0    ra   la   1
rprobei1 pin   pi1  1k
cprobei1 pi1   0    159n
rprobei2 pi1   pif  1k
cprobei2 pif   0    159n
eprobeo  pout  0    ecgp ecgn 1
rprobeo1 pout  po1  1k
cprobeo1 po1   0    159n
rprobeo2 po1   pof  1k
cprobeo2 pof   0    159n

.control
set num_threads=1
option reltol=1e-4 chgtol=1e-12
save v(half) v(ra) v(la) v(phi) v(pif) v(pof) v(ecgp) v(ecgn) v(ioutp) v(ioutn) i(vdd)
tran 20u $&tstop

* ------------------------------------------------------------------------------
* Input baseline and the step's input
* ------------------------------------------------------------------------------
* The carrier current is the demodulated baseline over the body's 4.5 kohm,
* and the step's input is that current times 1 ohm.
let vin    = v(ra) - v(la)
let sign   = 2 * (v(phi) gt v(half)) - 1
let vdemod = vin * sign
meas tran base_in avg vdemod from=$&fit_from to=$&tstep
let carrier_ua = base_in / 4.5k * 1e6
let step_in_uv = base_in / 4.5k * rstep * 1e6

* ------------------------------------------------------------------------------
* Supply current with every path on
* ------------------------------------------------------------------------------
meas tran supply_a avg i(vdd) from=$&fit_from to=$&tstop
let supply_ua = -supply_a * 1e6

* ------------------------------------------------------------------------------
* Figures, and the I output for the step fit
* ------------------------------------------------------------------------------
* tools/step_fit.py fits the step at the I output and the ECG sine after
* this run, from fit_from to the end.
let t_step_ms   = tstep * 1e3
let fit_from_ms = fit_from * 1e3
let f_ecg_hz    = fecg
echo "supply_ua = $&supply_ua"
echo "carrier_ua = $&carrier_ua"
echo "step_in_uv = $&step_in_uv"
echo "t_step_ms = $&t_step_ms"
echo "fit_from_ms = $&fit_from_ms"
echo "f_ecg_hz = $&f_ecg_hz"

linearize v(ecgp) v(ecgn) v(ioutp) v(ioutn) v(pif) v(pof)
let i_out   = v(ioutp) - v(ioutn)
let ecg_out = v(ecgp) - v(ecgn)
wrdata i_waves.txt i_out v(pif) v(pof)
wrdata chain_waves.txt ecg_out i_out
.endc
.end
