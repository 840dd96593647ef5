filters_baseband: demodulator and baseband low-pass, baseline, step gain, settling
* ==============================================================================
* filters_baseband.sp  I demodulator and baseband low-pass at full code
* ==============================================================================
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param car_amp  = 0.3375
.param step_rel = 0.01
.param t_step   = 30m
.param period   = 105.263u

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vdddem  vdddem  vdd   0
vddbb   vddbb   vdd   0
iref    iref    0     50n

* ------------------------------------------------------------------------------
* Stage-2 output stand-in
* ------------------------------------------------------------------------------
* Square carrier of car_amp per side, stepped by step_rel at t_step. Each side
* goes through 10 kohm into 400 pF, a 40 kHz pole like the stage's closed loop.
vcar    car     0     pulse(-1 1 0 2u 2u {period/2 - 2u} {period})
bsp     srcp    0     v = {vcm} + {car_amp}*(1 + {step_rel}*(time > {t_step}))*v(car)
bsn     srcn    0     v = {vcm} - {car_amp}*(1 + {step_rel}*(time > {t_step}))*v(car)
vstep   stepsize 0    {2*car_amp*step_rel}
vfull   fullsize 0    {2*car_amp}
rsp     srcp    s2p   10k
rsn     srcn    s2n   10k
csp     s2p     0     400p
csn     s2n     0     400p

* ------------------------------------------------------------------------------
* Phases through kit inverters
* ------------------------------------------------------------------------------
vphb    phb     0     pulse({vdd} 0 0 3n 3n {period/2 - 3n} {period})
xinvph  phb 0 0 vdd vdd phi sky130_fd_sc_hd__inv_1
vsetb   setb    0     pwl(0 0 8m 0 8.003m {vdd})
xinvset setb 0 0 vdd vdd settle sky130_fd_sc_hd__inv_1

xdem    s2p s2n dp dn phi vdddem 0 demodulator
xbb     dp dn ioutp ioutn settle iref vddbb 0 baseband_lpf

.control
set num_threads=1
save v(ioutp) v(ioutn) v(dp) v(dn) v(stepsize) v(fullsize) i(vdddem) i(vddbb)

* ------------------------------------------------------------------------------
* Reference run without the step
* ------------------------------------------------------------------------------
* The attenuated copies still creep toward their DC levels after the operating
* point, and any difference in their creep reaches the output multiplied by
* seven. The run without the step gives that drift, which the step run removes.
alterparam step_rel = 0
reset
tran 1u 80m 0 1u
let dout = v(ioutp) - v(ioutn)
meas tran ref_base    avg dout from=26m to=30m
meas tran ref_late    avg dout from=76m to=80m
let drift_mv = (ref_late - ref_base) * 1e3
echo "drift_mv = $&drift_mv"
set drift = "$&drift_mv"

* ------------------------------------------------------------------------------
* Step of 1% in the carrier at 30 ms
* ------------------------------------------------------------------------------
alterparam step_rel = 0.01
reset
tran 1u 80m 0 1u
let dout = v(ioutp) - v(ioutn)
let din  = v(dp) - v(dn)
meas tran out_end_settle avg dout from=7m to=8m
meas tran out_base       avg dout from=26m to=30m
meas tran in_base        avg din from=26m to=30m
meas tran out_stepped    avg dout from=76m to=80m
meas tran in_stepped     avg din from=76m to=80m
meas tran step_size      avg v(stepsize)              from=26m to=30m
meas tran full_size      avg v(fullsize)              from=26m to=30m
meas tran demod_ua       avg i(vdddem)                from=26m to=30m
meas tran bb_settle_ua   avg i(vddbb)                 from=2m  to=8m
meas tran bb_ua          avg i(vddbb)                 from=26m to=30m

let baseline_mv      = out_base*1e3
let settle_error_mv  = (out_end_settle - out_base)*1e3
let dc_gain          = out_base/in_base
let out_step         = out_stepped - out_base - $drift * 1e-3
let step_gain        = out_step/step_size
let step_gain_expect = out_base/full_size
let step_in_gain     = out_step/(in_stepped - in_base)
let raw_step_in_gain = (out_stepped - out_base)/(in_stepped - in_base)
let demod_supply_na  = -demod_ua*1e9
let bb_supply_na     = -bb_ua*1e9
let bb_settle_supply_na = -bb_settle_ua*1e9
echo "baseline_mv = $&baseline_mv"
echo "settle_error_mv = $&settle_error_mv"
echo "dc_gain = $&dc_gain"
echo "step_gain = $&step_gain"
echo "step_gain_expect = $&step_gain_expect"
echo "step_in_gain = $&step_in_gain"
echo "raw_step_in_gain = $&raw_step_in_gain"
echo "demodulator_supply_na = $&demod_supply_na"
echo "baseband_lpf_supply_na = $&bb_supply_na"
echo "baseband_lpf_settle_supply_na = $&bb_settle_supply_na"
.endc
.end
