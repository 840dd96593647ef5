testmode: whole DEVLA circuit in test mode, shunt step at the I output
* ==============================================================================
* testmode.sp  test-mode I amplitude against the resistor prediction
* ==============================================================================
* RA and LA see only the on-chip test network and a tester's probe. The
* prediction takes delta R from the test network's own resistor cell, biased
* at VCM, so a resistive switch shows up as an error instead of cancelling.

.param supply_start = 1
.param test_mode    = 1
.param t_reset      = 110u
.include $ROOT/benches/whole_chain.spice

.param fit_from = 20m
.param t_after  = 22m
.csparam fit_from = {fit_from}
.csparam t_after  = {t_after}

* ------------------------------------------------------------------------------
* Tester probe
* ------------------------------------------------------------------------------
cprobea ra      0       5p
cprobeb la      0       5p

* ------------------------------------------------------------------------------
* Test-network resistors alone
* ------------------------------------------------------------------------------
* 1 uA into each terminal returns through VCM, so each half reads alone.
xpred   pna pnb vcm psa psb 0 test_resistors
ina     vcm     pna     1u
inb     pnb     vcm     1u
isa     pna     psa     1u
isb     psb     pnb     1u

.control
set num_threads=1
option reltol=1e-4 chgtol=1e-12
save v(half) v(ra) v(la) v(phi) v(ioutp) v(ioutn) v(xdut.shunt) v(pna) v(pnb) v(psa) v(psb) v(vcm)

* SHUNT closes 32 PH1 cycles after the code is applied, near 42 ms
let t_stop = 42m + t_after
tran 20u $&t_stop
meas tran t_close when v(xdut.shunt)=v(half) rise=1

* ------------------------------------------------------------------------------
* Predicted step from the resistors alone, 1.5 uA and 37 dB
* ------------------------------------------------------------------------------
meas tran r_a  avg v(pna) from=10m to=20m
meas tran r_b  avg v(pnb) from=10m to=20m
meas tran r_sa avg v(psa) from=10m to=20m
meas tran r_sb avg v(psb) from=10m to=20m
meas tran v_ref avg v(vcm) from=10m to=20m
let base_ohm     = ((r_a - v_ref) + (v_ref - r_b)) / 1u
let shunt_ohm    = ((r_sa - r_a) + (r_b - r_sb)) / 1u
let delta_ohm    = base_ohm - base_ohm * shunt_ohm / (base_ohm + shunt_ohm)
let predicted_uv = 1.5u * delta_ohm * 10^(37 / 20) * 1e6

* ------------------------------------------------------------------------------
* RA to LA step with the switches, diagnostic only
* ------------------------------------------------------------------------------
let vin    = v(ra) - v(la)
let sign   = 2 * (v(phi) gt v(half)) - 1
let vdemod = vin * sign
let t_open_from = t_close - 10m
let t_closed_from = t_close + 10m
meas tran ra_open   avg vdemod from=$&t_open_from   to=$&t_close
meas tran ra_closed avg vdemod from=$&t_closed_from to=$&t_stop
let switched_step_ohm = (ra_open - ra_closed) / ra_open * base_ohm

* ------------------------------------------------------------------------------
* Figures, and the I output for the step fit
* ------------------------------------------------------------------------------
* tools/step_fit.py fits the falling step at the I output after this run,
* with no ECG terms (f_ecg_hz = 0) because test mode has no ECG.
let t_step_ms   = t_close * 1e3
let fit_from_ms = fit_from * 1e3
let f_ecg_hz    = 0
echo "predicted_uv = $&predicted_uv"
echo "resistor_step_ohm = $&delta_ohm"
echo "switched_step_ohm = $&switched_step_ohm"
echo "t_step_ms = $&t_step_ms"
echo "fit_from_ms = $&fit_from_ms"
echo "f_ecg_hz = $&f_ecg_hz"

linearize v(ioutp) v(ioutn)
let i_out = v(ioutp) - v(ioutn)
wrdata i_waves.txt i_out
.endc
.end
