startup: whole DEVLA circuit from a supply ramp, carrier at full code
* ==============================================================================
* startup.sp  power-up to every stage output settled
* ==============================================================================
* RST_N is held low for 200 us after the ramp, as a power-on reset would.
* An output counts as settled once it stays within its band of the value
* it holds over the last 5 ms.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/devla.spice
.include $ROOT/benches/body_model.spice

.param tcar    = {1/9.5k}

* ------------------------------------------------------------------------------
* Supply ramp and references
* ------------------------------------------------------------------------------
vdd     vdd     0       pwl(0 0 100u {vdd})
vbench  vbench  0       pwl(0 0 100u {vdd})
ibias   vbench  ibias   {ibias}
vcmsrc  vcmsrc  0       pwl(0 0 100u {vcm})
rvcm    vcmsrc  vcm     100

* ------------------------------------------------------------------------------
* Body, no ECG
* ------------------------------------------------------------------------------
xbody   ra la vcm ea eb body_model
vecg    ea      eb      0

* ------------------------------------------------------------------------------
* Phases and controls through kit inverters
* ------------------------------------------------------------------------------
vphc    phcin   0  pulse({vdd} 0 0 5n 5n {tcar/2-5n} {tcar})
vphi    phiin   0  pulse({vdd} 0 0 5n 5n {tcar/2-5n} {tcar})
vphq    phqin   0  pulse({vdd} 0 {tcar/4} 5n 5n {tcar/2-5n} {tcar})
vph1    ph1in   0  pulse({vdd} 0 10u 5n 5n 480u 1m)
vph2    ph2in   0  pulse({vdd} 0 510u 5n 5n 480u 1m)
vrst    rstin   0  pwl(0 0 100u {vdd} 300u {vdd} 300.01u 0)
vtest   testin  0  {vdd}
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
save v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(ecgp) v(ecgn) v(ioutp) v(ioutn)
tran 20u 60m

* watched outputs and their final values
let s1_cm   = (v(xdut.s1p) + v(xdut.s1n)) / 2
let s2_cm   = (v(xdut.s2p) + v(xdut.s2n)) / 2
let ecg_cm  = (v(ecgp) + v(ecgn)) / 2
let i_cm    = (v(ioutp) + v(ioutn)) / 2
let i_dm    = v(ioutp) - v(ioutn)
meas tran f_s1_cm  avg s1_cm  from=55m to=60m
meas tran f_s2_cm  avg s2_cm  from=55m to=60m
meas tran f_ecg_cm avg ecg_cm from=55m to=60m
meas tran f_i_cm   avg i_cm   from=55m to=60m
meas tran f_i_dm   avg i_dm   from=55m to=60m

* drift over the last 10 ms
* An output still moving by more than half its band between the last two
* 5 ms windows has not settled in this run, and no figure is printed.
meas tran g_s1_cm  avg s1_cm  from=50m to=55m
meas tran g_s2_cm  avg s2_cm  from=50m to=55m
meas tran g_ecg_cm avg ecg_cm from=50m to=55m
meas tran g_i_cm   avg i_cm   from=50m to=55m
meas tran g_i_dm   avg i_dm   from=50m to=55m
let d_s1_cm  = abs(f_s1_cm - g_s1_cm)
let d_s2_cm  = abs(f_s2_cm - g_s2_cm)
let d_ecg_cm = abs(f_ecg_cm - g_ecg_cm)
let d_i_cm   = abs(f_i_cm - g_i_cm)
compose drifts values $&d_s1_cm $&d_s2_cm $&d_ecg_cm $&d_i_cm
let drift_cm_mv = vecmax(drifts) * 1e3
let drift_i_mv  = abs(f_i_dm - g_i_dm) * 1e3

* last exit from each band: 10 mV, or 2 mV on the I baseline
let e_s1_cm  = abs(s1_cm - f_s1_cm)
let e_s2_cm  = abs(s2_cm - f_s2_cm)
let e_ecg_cm = abs(ecg_cm - f_ecg_cm)
let e_i_cm   = abs(i_cm - f_i_cm)
let e_i_dm   = abs(i_dm - f_i_dm)
meas tran t_s1_cm  when e_s1_cm=10m  cross=last
meas tran t_s2_cm  when e_s2_cm=10m  cross=last
meas tran t_ecg_cm when e_ecg_cm=10m cross=last
meas tran t_i_cm   when e_i_cm=10m   cross=last
meas tran t_i_dm   when e_i_dm=2m    cross=last
compose settle values $&t_s1_cm $&t_s2_cm $&t_ecg_cm $&t_i_cm $&t_i_dm
let settle_ms     = vecmax(settle) * 1e3
let i_settle_ms   = t_i_dm * 1e3
let ecg_cm_v      = f_ecg_cm
let i_baseline_mv = f_i_dm * 1e3

echo "drift_cm_mv = $&drift_cm_mv"
echo "drift_i_mv = $&drift_i_mv"
echo "ecg_cm_v = $&ecg_cm_v"
echo "i_settle_ms = $&i_settle_ms"
echo "i_baseline_mv = $&i_baseline_mv"
if drift_cm_mv < 5 & drift_i_mv < 1
  echo "settle_ms = $&settle_ms"
else
  echo "not settled within the run: settle_ms is not printed"
end
.endc
.end
