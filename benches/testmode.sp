testmode: whole DEVLA circuit in test mode, shunt step at the I output
* ==============================================================================
* testmode.sp  test-mode I amplitude against the resistor prediction
* ==============================================================================
* RA and LA see only the on-chip test network and a tester's probe. The
* prediction takes delta R from the test network's own resistor cell, biased
* at VCM, so a resistive switch shows up as an error instead of cancelling.

.param supply_start = 1
.param t_ramp       = 100u
.param test_mode    = 1
.param t_reset      = 110u
* Test entry restarts SETTLE, so the code comes near 12 ms. The carrier and
* demodulation phases start 104 carrier periods (10.9 ms) in, and each edge
* before that would cost about 20 time points with nothing carried.
.param t_phases     = {104/9.5k}
.include $ROOT/benches/whole_chain.spice

.param tstop = 42.5m
.csparam tstop = {tstop}

vdd     vdd     0       pwl(0 {vdd*supply_start} {t_ramp} {vdd})

* ------------------------------------------------------------------------------
* DEVLA and the tester probe
* ------------------------------------------------------------------------------
xa      vdd vcm ra la ecgp ecgn ioutp ioutn qoutp qoutn
+       phcin phiin phqin ph1in ph2in rstin testin codein chain_rig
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
save v(half) v(ra) v(la) v(xa.phi) v(ioutp) v(ioutn) v(xa.xdut.shunt) v(pna) v(pnb) v(psa) v(psb) v(vcm)
tran 20u $&tstop

* ------------------------------------------------------------------------------
* Predicted step from the resistors alone, 1.5 uA and 37 dB
* ------------------------------------------------------------------------------
meas tran r_a   avg v(pna) from=10m to=20m
meas tran r_b   avg v(pnb) from=10m to=20m
meas tran r_sa  avg v(psa) from=10m to=20m
meas tran r_sb  avg v(psb) from=10m to=20m
meas tran v_ref avg v(vcm) from=10m to=20m
let base_ohm     = ((r_a - v_ref) + (v_ref - r_b)) / 1u
let shunt_ohm    = ((r_sa - r_a) + (r_b - r_sb)) / 1u
let delta_ohm    = base_ohm - base_ohm * shunt_ohm / (base_ohm + shunt_ohm)
let predicted    = 1.5u * delta_ohm * 10^(37 / 20)

* ------------------------------------------------------------------------------
* I output step
* ------------------------------------------------------------------------------
* SHUNT closes 16 PH1 cycles after the code is applied, near 28 ms, and the
* closed window runs from 8 to 14 ms after it, so that the baseband has
* settled at slow.
meas tran t_close when v(xa.xdut.shunt)=v(half) rise=1
let t_open_from   = t_close - 4m
let t_closed_from = t_close + 8m
let t_closed_to   = t_close + 14m
let vi = v(ioutp) - v(ioutn)
meas tran i_open   avg vi from=$&t_open_from   to=$&t_close
meas tran i_closed avg vi from=$&t_closed_from to=$&t_closed_to
let amplitude_uv        = (i_open - i_closed) * 1e6
let predicted_uv        = predicted * 1e6
let amplitude_error_pct = ((i_open - i_closed) / predicted - 1) * 100

* ------------------------------------------------------------------------------
* RA to LA step with the switches, diagnostic only
* ------------------------------------------------------------------------------
let vin    = v(ra) - v(la)
let sign   = 2 * (v(xa.phi) gt v(half)) - 1
let vdemod = vin * sign
meas tran ra_open   avg vdemod from=$&t_open_from   to=$&t_close
meas tran ra_closed avg vdemod from=$&t_closed_from to=$&t_closed_to
let switched_step_ohm = (ra_open - ra_closed) / ra_open * base_ohm

echo "amplitude_error_pct = $&amplitude_error_pct"
echo "amplitude_uv = $&amplitude_uv"
echo "predicted_uv = $&predicted_uv"
echo "resistor_step_ohm = $&delta_ohm"
echo "switched_step_ohm = $&switched_step_ohm"
let shunt_close_ms = t_close * 1e3
echo "shunt_close_ms = $&shunt_close_ms"

* ------------------------------------------------------------------------------
* I output for the datasheet plot
* ------------------------------------------------------------------------------
linearize v(ioutp) v(ioutn)
let i_out = v(ioutp) - v(ioutn)
wrdata testmode_waves.txt i_out
.endc
.end
