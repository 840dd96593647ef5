testmode: whole DEVLA circuit in test mode, shunt step at the I output
* ==============================================================================
* testmode.sp  test-mode I amplitude against the resistor prediction
* ==============================================================================
* RA and LA see only the on-chip test network and a tester's probe. The
* prediction takes delta R from the test network's resistors alone, biased at
* VCM, so a resistive switch shows up as an error instead of cancelling.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/devla.spice

.param tcar    = {1/9.5k}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* The IP has its own supply source, so i(vdd) is the IP's current alone.
vdd     vdd     0       {vdd}
vbench  vbench  0       {vdd}
ibias   vbench  ibias   {ibias}
vcmsrc  vcmsrc  0       {vcm}
rvcm    vcmsrc  vcm     100
vhalf   half    0       {vdd/2}

* ------------------------------------------------------------------------------
* Tester probe
* ------------------------------------------------------------------------------
cprobea ra      0       5p
cprobeb la      0       5p

* ------------------------------------------------------------------------------
* Test-network resistors alone, as drawn in the cell
* ------------------------------------------------------------------------------
xrbase  rbase   vcm  0  sky130_fd_pr__res_high_po w=1.41 l=8.5
xrshunt rshunt  vcm  0  sky130_fd_pr__res_high_po w=0.35 l=224
ibase   vcm     rbase   1u
ishunt  vcm     rshunt  1u

* ------------------------------------------------------------------------------
* Phases and controls through kit inverters
* ------------------------------------------------------------------------------
vphc    phcin   0  pulse({vdd} 0 0 5n 5n {tcar/2-5n} {tcar})
vphi    phiin   0  pulse({vdd} 0 0 5n 5n {tcar/2-5n} {tcar})
vphq    phqin   0  pulse({vdd} 0 {tcar/4} 5n 5n {tcar/2-5n} {tcar})
vph1    ph1in   0  pulse({vdd} 0 10u 5n 5n 480u 1m)
vph2    ph2in   0  pulse({vdd} 0 510u 5n 5n 480u 1m)
vrst    rstin   0  pwl(0 {vdd} 100u {vdd} 100.01u 0)
vtest   testin  0  0
vcode   codein  0  0
xphc    phcin  0 0 vbench vbench phc   sky130_fd_sc_hd__inv_1
xphi    phiin  0 0 vbench vbench phi   sky130_fd_sc_hd__inv_1
xphq    phqin  0 0 vbench vbench phq   sky130_fd_sc_hd__inv_1
xph1    ph1in  0 0 vbench vbench ph1   sky130_fd_sc_hd__inv_1
xph2    ph2in  0 0 vbench vbench ph2   sky130_fd_sc_hd__inv_1
xrst    rstin  0 0 vbench vbench rstn  sky130_fd_sc_hd__inv_1
xtest   testin 0 0 vbench vbench test  sky130_fd_sc_hd__inv_1
xcode3  codein 0 0 vbench vbench code3 sky130_fd_sc_hd__inv_1
xcode2  codein 0 0 vbench vbench code2 sky130_fd_sc_hd__inv_1
xcode1  codein 0 0 vbench vbench code1 sky130_fd_sc_hd__inv_1
xcode0  codein 0 0 vbench vbench code0 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* DEVLA and its output loads
* ------------------------------------------------------------------------------
xdut    vdd 0 ibias vcm ra la phc phi phq ph1 ph2 code3 code2 code1 code0
+       test rstn ecgp ecgn ioutp ioutn qoutp qoutn devla
cecgp   ecgp    0  2p
cecgn   ecgn    0  2p
cioutp  ioutp   0  2p
cioutn  ioutn   0  2p
cqoutp  qoutp   0  2p
cqoutn  qoutn   0  2p

* The SC cells' middle nodes float between phases, so every node gets
* 1e18 ohm to ground for the operating point.
.option rshunt=1e18

.control
set num_threads=1
* A charge tolerance of 1 pC cuts the time points at each carrier edge by
* three, and the trapezoidal rule keeps charge conserved at any step.
option reltol=1e-4 chgtol=1e-12
save v(half) v(ra) v(la) v(phi) v(ioutp) v(ioutn) v(xdut.shunt) v(rbase) v(rshunt) v(vcm)
tran 20u 115m

* SHUNT closes 64 PH1 cycles after the code is applied
meas tran t_close when v(xdut.shunt)=v(half) rise=1
let t_open_from  = t_close - 10m
let t_open_to    = t_close
let t_close_from = t_close + 25m
let t_close_to   = t_close + 35m

* predicted step from the resistors alone, 1.5 uA and 37 dB
meas tran r_half  avg v(rbase)  from=10m to=20m
meas tran r_shunt avg v(rshunt) from=10m to=20m
meas tran v_ref   avg v(vcm)    from=10m to=20m
let base_ohm   = 2 * (r_half - v_ref) / 1u
let shunt_ohm  = 2 * (r_shunt - v_ref) / 1u
let delta_ohm  = base_ohm - base_ohm * shunt_ohm / (base_ohm + shunt_ohm)
let predicted  = 1.5u * delta_ohm * 70.795

* I output step
let vi = v(ioutp) - v(ioutn)
meas tran i_open   avg vi from=$&t_open_from  to=$&t_open_to
meas tran i_closed avg vi from=$&t_close_from to=$&t_close_to
let amplitude_uv        = (i_open - i_closed) * 1e6
let predicted_uv        = predicted * 1e6
let amplitude_error_pct = ((i_open - i_closed) / predicted - 1) * 100

* RA to LA step with the switches, diagnostic only
let vin    = v(ra) - v(la)
let sign   = 2 * (v(phi) gt v(half)) - 1
let vdemod = vin * sign
meas tran ra_open   avg vdemod from=$&t_open_from  to=$&t_open_to
meas tran ra_closed avg vdemod from=$&t_close_from to=$&t_close_to
let switched_step_ohm = (ra_open - ra_closed) / ra_open * base_ohm

echo "amplitude_error_pct = $&amplitude_error_pct"
echo "amplitude_uv = $&amplitude_uv"
echo "predicted_uv = $&predicted_uv"
echo "resistor_step_ohm = $&delta_ohm"
echo "switched_step_ohm = $&switched_step_ohm"
echo "shunt_close_ms = $&t_close"
.endc
.end
