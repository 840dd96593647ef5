chain: whole DEVLA circuit, full code, ECG and a 1 ohm step against a twin
* ==============================================================================
* chain.sp  whole-chain respiration and ECG gain, supply current
* ==============================================================================
* Two identical analog cores run side by side on the same sequencer outputs,
* and only the first sees the 1 ohm step. Their I outputs differ by the
* step's response alone, so the ECG feedthrough and the settling after the
* code is applied cancel exactly.

.param supply_start = 1
.param t_ramp       = 100u
.param test_mode    = 0
.param t_reset      = 110u
* The carrier and demodulation phases start 76 carrier periods (8.0 ms) in,
* one PH1 cycle before the code is applied. Until then the code is 0 and
* nothing is carried, and each phase edge costs about 20 time points.
.param t_phases     = {76/9.5k}
.include $ROOT/benches/whole_chain.spice
.include $ROOT/benches/body_model.spice

.param ecg_mv   = 2
.param fecg     = 20
.param trelease = 8.01m
.param tstep    = 10m
.param ecg_from = 16m
.param fit_from = 17m
.param tstop    = 27m
.csparam ecg_from = {ecg_from}
.csparam fit_from = {fit_from}
.csparam tstop    = {tstop}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd     vdd     0       pwl(0 {vdd*supply_start} {t_ramp} {vdd})
vddref  vddref  0       pwl(0 {vdd*supply_start} {t_ramp} {vdd})

* ------------------------------------------------------------------------------
* Bodies, ECG and the 1 ohm step
* ------------------------------------------------------------------------------
* The ECG crosses zero as the sequencer releases SETTLE (8th PH1 edge after
* reset), so that Cin stores no ECG sample and the run starts in the steady
* state that the rows describe, not on a stored offset decaying at 0.6 Hz.
* The step comes while PRECHARGE holds the baseband fast, so the difference
* has settled when PRECHARGE ends.
xbody   ra la vcm ea eb body_model rstep=1 tstep={tstep}
vecg    ea      eb      sin(0 {ecg_mv*1m} {fecg} 0 0 {-360*fecg*trelease})
xbodyr  rar lar vcmr ear ebr body_model
vecgr   ear     ebr     sin(0 {ecg_mv*1m} {fecg} 0 0 {-360*fecg*trelease})

* ------------------------------------------------------------------------------
* Rigs
* ------------------------------------------------------------------------------
xa      vdd vcm ra la ecgp ecgn ioutp ioutn qoutp qoutn
+       phcin phiin phqin ph1in ph2in rstin testin codein chain_rig
xb      vddref vcmr rar lar ecgpr ecgnr ioutpr ioutnr qoutpr qoutnr
+       phcin phiin phqin ph1in ph2in xa.xdut.settle xa.xdut.precharge
+       xa.xdut.test_en xa.xdut.shunt xa.xdut.b3 xa.xdut.b2 xa.xdut.b1 xa.xdut.b0
+       chain_twin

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
save v(half) v(ra) v(la) v(xa.phi) v(pif) v(pof) v(ecgp) v(ecgn) v(ioutp) v(ioutn) v(ioutpr) v(ioutnr) i(vdd)
tran 20u $&tstop

* ------------------------------------------------------------------------------
* Input baseline and the step's input
* ------------------------------------------------------------------------------
* The carrier current is the demodulated baseline over the body's 4.5 kohm,
* and the step's input is that current times 1 ohm.
let vin    = v(ra) - v(la)
let sign   = 2 * (v(xa.phi) gt v(half)) - 1
let vdemod = vin * sign
meas tran base_in avg vdemod from=$&fit_from to=$&tstop
let carrier_ua = base_in / 4.5k * 1e6
let step_in_uv = base_in / 4.5k * 1e6

* ------------------------------------------------------------------------------
* Step at the I output, first rig less its twin
* ------------------------------------------------------------------------------
* The two halves of the window must agree, or the difference has not settled.
let t_mid    = (fit_from + tstop) / 2
let i_step   = (v(ioutp) - v(ioutn)) - (v(ioutpr) - v(ioutnr))
meas tran step_a avg i_step from=$&fit_from to=$&t_mid
meas tran step_b avg i_step from=$&t_mid to=$&tstop
let step_out_uv   = (step_a + step_b) / 2 * 1e6
let step_drift_uv = (step_b - step_a) * 1e6
let resp_gain_db  = 20 * log10(step_out_uv / step_in_uv)

* ------------------------------------------------------------------------------
* Supply current with every path on
* ------------------------------------------------------------------------------
meas tran supply_a avg i(vdd) from=$&fit_from to=$&tstop
let supply_ua = -supply_a * 1e6

echo "resp_gain_db = $&resp_gain_db"
echo "step_out_uv = $&step_out_uv"
echo "step_drift_uv = $&step_drift_uv"
echo "supply_ua = $&supply_ua"
echo "carrier_ua = $&carrier_ua"
echo "step_in_uv = $&step_in_uv"

* ------------------------------------------------------------------------------
* ECG sine fit and the plot's waveforms
* ------------------------------------------------------------------------------
* tools/sine_gain.py averages both waveforms over 2 ms, which holds 2 PH1
* cycles, 19 carrier periods and one period of the 500 Hz product of the two,
* then fits the 20 Hz sine from ecg_from to the end. The fit starts after the
* ECG output's settling from the code and PRECHARGE (near 2 mV at 12 ms).
let f_sine_hz   = 20
let fit_from_ms = ecg_from * 1e3
echo "f_sine_hz = $&f_sine_hz"
echo "fit_from_ms = $&fit_from_ms"
linearize v(pif) v(pof) v(ecgp) v(ecgn) v(ioutp) v(ioutn) v(ioutpr) v(ioutnr)
wrdata sine_waves.txt v(pif) v(pof)
let ecg_out = v(ecgp) - v(ecgn)
let i_out   = v(ioutp) - v(ioutn)
wrdata chain_waves.txt ecg_out i_out
* The step's response alone, first rig less its twin, for the choice of windows
let i_twin  = i_out - (v(ioutpr) - v(ioutnr))
wrdata step_waves.txt i_twin
.endc
.end
