chain: whole DEVLA circuit, full code, ECG and a 1 ohm step
* ==============================================================================
* chain.sp  whole-chain respiration and ECG gain, supply current
* ==============================================================================

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/devla.spice
.include $ROOT/benches/body_model.spice

.param ecg_mv  = 2
.param fecg    = 20
.param tcar    = {1/9.5k}
.param tstep   = 75m
.param trelease = 8.01m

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
* Body, ECG and the 1 ohm step
* ------------------------------------------------------------------------------
* The ECG crosses zero as the sequencer releases SETTLE (8th PH1 edge after
* reset), so that Cin stores no ECG sample and the run starts in the steady
* state that the rows describe, not on a stored offset decaying at 0.6 Hz.
xbody   ra la vcm ea eb body_model rstep=1 tstep={tstep}
vecg    ea      eb      sin(0 {ecg_mv*1m} {fecg} 0 0 {-360*fecg*trelease})

* ------------------------------------------------------------------------------
* Phases and controls through kit inverters
* ------------------------------------------------------------------------------
vphc    phcin   0  pulse({vdd} 0 0 5n 5n {tcar/2-5n} {tcar})
vphi    phiin   0  pulse({vdd} 0 0 5n 5n {tcar/2-5n} {tcar})
vphq    phqin   0  pulse({vdd} 0 {tcar/4} 5n 5n {tcar/2-5n} {tcar})
vph1    ph1in   0  pulse({vdd} 0 10u 5n 5n 480u 1m)
vph2    ph2in   0  pulse({vdd} 0 510u 5n 5n 480u 1m)
vrst    rstin   0  pwl(0 {vdd} 100u {vdd} 100.01u 0)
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
save v(half) v(ra) v(la) v(phi) v(ecgp) v(ecgn) v(ioutp) v(ioutn) i(vdd)
tran 20u 125m

* input baseline, demodulated by PHI
* The carrier current is the demodulated baseline over the body's 4.5 kohm,
* and the step's input is that current times 1 ohm.
let vin    = v(ra) - v(la)
let sign   = 2 * (v(phi) gt v(half)) - 1
let vdemod = vin * sign
meas tran base_in avg vdemod from=50m to=75m
let carrier_ua = base_in / 4.5k * 1e6
let step_in    = base_in / 4.5k * 1

* respiration step at the I output
* The two windows lie one ECG period apart, so any ECG feedthrough at the I
* output is equal in both and drops out of the difference.
let vi = v(ioutp) - v(ioutn)
meas tran i_before avg vi from=50m to=75m
meas tran i_after  avg vi from=100m to=125m
let resp_gain_db = 20 * log10((i_after - i_before) / step_in)
let i_baseline_mv = i_before * 1e3

* ECG at 20 Hz, input and output, by Fourier over one period
* The I output's feedthrough is taken over the half period before the step,
* where sine and cosine stay orthogonal.
let ve   = v(ecgp) - v(ecgn)
let sinw = sin(2 * pi * 20 * time)
let cosw = cos(2 * pi * 20 * time)
let ins  = vin * sinw
let inc  = vin * cosw
let outs = ve * sinw
let outc = ve * cosw
let fts  = (vi - i_before) * sinw
let ftc  = (vi - i_before) * cosw
meas tran in_s  integ ins  from=50m to=100m
meas tran in_c  integ inc  from=50m to=100m
meas tran out_s integ outs from=50m to=100m
meas tran out_c integ outc from=50m to=100m
meas tran ft_s  integ fts  from=50m to=75m
meas tran ft_c  integ ftc  from=50m to=75m
let ecg_in_mv  = 2 / 50m * sqrt(in_s^2 + in_c^2) * 1e3
let ecg_out_mv = 2 / 50m * sqrt(out_s^2 + out_c^2) * 1e3
let ecg_gain_db = 20 * log10(ecg_out_mv / ecg_in_mv)
let ecg_feedthrough_uv = 2 / 25m * sqrt(ft_s^2 + ft_c^2) * 1e6

* supply current with every path on
meas tran supply_a avg i(vdd) from=50m to=100m
let supply_ua = -supply_a * 1e6

echo "resp_gain_db = $&resp_gain_db"
echo "ecg_gain_db = $&ecg_gain_db"
echo "supply_ua = $&supply_ua"
echo "carrier_ua = $&carrier_ua"
echo "i_baseline_mv = $&i_baseline_mv"
echo "ecg_in_mv = $&ecg_in_mv"
echo "ecg_feedthrough_uv = $&ecg_feedthrough_uv"

* waveforms for the README plot, on the 20 us output grid
linearize v(ecgp) v(ecgn) v(ioutp) v(ioutn)
let ecg_out = v(ecgp) - v(ecgn)
let i_out   = v(ioutp) - v(ioutn)
wrdata chain_waves.txt ecg_out i_out
.endc
.end
