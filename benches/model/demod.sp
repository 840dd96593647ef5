model demod: ECG offset through the I demodulator and baseband low-pass
* ==============================================================================
* demod.sp  model fit, ECG-to-respiration leak of the demodulator
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/devla.spice

* car_amp and ecg_amp are set per side by the model from the fitted gain.
.param car_amp  = 0.3375
.param ecg_amp  = 0.1
.param period   = {1/9.5k}
.param t_step   = 10m
.param t_pre    = 1m
.csparam t_step = {t_step}
.csparam ecg_amp_v = {ecg_amp}

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vbench  vbench  0     {vdd}
ibias   vbench  ibias {ibias}
xbias   ibias rest rest rest rest irefbb rest vdd 0 bias
vrest   rest    0     {vcm}

* ------------------------------------------------------------------------------
* Stage-2 output stand-in
* ------------------------------------------------------------------------------
* Square carrier of car_amp per side and a differential offset of +ecg_amp
* from t_step and -ecg_amp from twice t_step, each side through 10 kohm into
* 400 pF, a 40 kHz pole like the stage's closed loop.
vcar    car     0     pulse(-1 1 0 2u 2u {period/2 - 2u} {period})
bsp     srcp    0     v = {vcm} + {car_amp}*v(car) + {ecg_amp}*((time > {t_step}) - 2*(time > 2*{t_step}))
bsn     srcn    0     v = {vcm} - {car_amp}*v(car) - {ecg_amp}*((time > {t_step}) - 2*(time > 2*{t_step}))
rsp     srcp    s2p   10k
rsn     srcn    s2n   10k
csp     s2p     0     400p
csn     s2n     0     400p

* ------------------------------------------------------------------------------
* Phase and precharge through kit inverters
* ------------------------------------------------------------------------------
* PRECHARGE is released after 1 ms, and each window starts at least 7 ms after a
* change, about four time constants of the baseband low-pass.
vphb    phb     0     pulse({vdd} 0 0 3n 3n {period/2 - 3n} {period})
xinvph  phb 0 0 vbench vbench phi sky130_fd_sc_hd__inv_1
vpreb   preb    0     pwl(0 0 {t_pre} 0 {t_pre + 3n} {vdd})
xinvpre preb 0 0 vbench vbench pre sky130_fd_sc_hd__inv_1

xdem    s2p s2n dp dn phi vdd 0 demodulator
xbb     dp dn ioutp ioutn pre irefbb vdd 0 baseband_lpf
xwdem   dp dn 0 demodulator_wires
xwbb    ioutp ioutn 0 baseband_lpf_wires

.control
set num_threads=1
save v(ioutp) v(ioutn) v(s2p) v(s2n)
tran 1u 30m
let tcar    = 1/9.5k
let a_from  = t_step - 19 * tcar
let b_from  = 2 * t_step - 19 * tcar
let b_to    = 2 * t_step
let c_from  = 3 * t_step - 19 * tcar
let c_to    = 3 * t_step
let dout    = v(ioutp) - v(ioutn)
meas tran out_base avg dout from=$&a_from to=$&t_step
meas tran out_pos  avg dout from=$&b_from to=$&b_to
meas tran out_neg  avg dout from=$&c_from to=$&c_to

* odd part per volt and even part per volt squared of the differential offset
let ecg_leak        = (out_pos - out_neg) / (4 * ecg_amp_v)
let ecg_leak_square = (out_pos + out_neg - 2 * out_base) / 2 / (2 * ecg_amp_v)^2
echo "out_base_v = $&out_base"
echo "ecg_leak = $&ecg_leak"
echo "ecg_leak_square = $&ecg_leak_square"
.endc
.end
