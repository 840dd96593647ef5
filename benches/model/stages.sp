model stages: closed-loop responses and input noise of the preamplifier and low-passes
* ==============================================================================
* stages.sp  model fit, preamplifier and low-pass responses and noise
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/devla.spice

.param noise_runs = 1
.param f_clock    = 1k
.param dv         = 10m
.csparam f_clock  = {f_clock}
.csparam dv       = {dv}
.csparam sc_start = 2m
.csparam sc_stop  = 4m
.csparam noise_runs = {noise_runs}

* rshunt gives the SC resistors' floating middle nodes a DC path, as in the
* noise bench.
.options sparse gmin=1e-14 rshunt=1e16

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vcmsrc  vcm     0       {vcm}
vbench  vbench  0       {vdd}
ibias   vbench  ibias   {ibias}
btemp   kelvin  0       v = temper + 273.15

* ------------------------------------------------------------------------------
* Held phases and controls through kit inverters
* ------------------------------------------------------------------------------
* PH1 high holds the SC resistors, PHI high holds the I demodulator straight.
vph1in  ph1in   0       0
vph2in  ph2in   0       {vdd}
vsetin  setin   0       {vdd}
vprein  prein   0       {vdd}
vphiin  phiin   0       0
vphqin  phqin   0       {vdd}
vcodein codein  0       {vdd}
xph1    ph1in   0 0 vbench vbench ph1     sky130_fd_sc_hd__inv_1
xph2    ph2in   0 0 vbench vbench ph2     sky130_fd_sc_hd__inv_1
xset    setin   0 0 vbench vbench settle  sky130_fd_sc_hd__inv_1
xpre    prein   0 0 vbench vbench pre     sky130_fd_sc_hd__inv_1
xphi    phiin   0 0 vbench vbench phi     sky130_fd_sc_hd__inv_1
xphq    phqin   0 0 vbench vbench phq     sky130_fd_sc_hd__inv_1
xcode   codein  0 0 vbench vbench code    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Analog core with the carrier off
* ------------------------------------------------------------------------------
* The core is split at stage 2's inputs by two ammeters, which give stage 2's
* input capacitance for its high-pass corner.
xbias   ibias irefcar irefs1 irefs2 irefecg irefbbi irefbbq vdd 0 bias
xcar    ra la phc code code code code irefcar vdd 0 carrier_source
vphc    phc     0       0
xstage1 ra la s1p s1n vcm ph1 ph2 settle irefs1 vdd 0 preamp_stage1
vs2p    s1p     s2inp   0
vs2n    s1n     s2inn   0
xstage2 s2inp s2inn s2p s2n vcm ph1 ph2 settle irefs2 vdd 0 preamp_stage2
xecg    s2p s2n ecgp ecgn settle irefecg vdd 0 ecg_lpf
xdemi   s2p s2n dip din phi vdd 0 demodulator
xdemq   s2p s2n dqp dqn phq vdd 0 demodulator
xbbi    dip din ioutp ioutn pre irefbbi vdd 0 baseband_lpf
xbbq    dqp dqn qoutp qoutn pre irefbbq vdd 0 baseband_lpf

xwra    ra la 0 carrier_source_wires
xws2    s2p s2n 0 preamp_stage2_wires
xwecg   ecgp ecgn 0 ecg_lpf_wires
xwdemi  dip din 0 demodulator_wires
xwdemq  dqp dqn 0 demodulator_wires
xwbbi   ioutp ioutn 0 baseband_lpf_wires
xwbbq   qoutp qoutn 0 baseband_lpf_wires

* DC paths of the held SC resistors and sense pseudo-resistors
.include $ROOT/benches/dc_path.spice
xdcs1   xstage1.ga xstage1.gb xstage1.cms s1p s1n held_stage_dc_paths
xdcs2   xstage2.ga xstage2.gb xstage2.cms s2p s2n held_stage_dc_paths

* body model, noiseless, so that each density is the circuit's own
vecg    ea      eb      dc 0 ac 1
rra     ra      ea      2k   noisy=0
rbodya  eb      mid     250  noisy=0
rbodyb  mid     c       250  noisy=0
rla     c       la      2k   noisy=0
rref    mid     vcm     2k   noisy=0

* ------------------------------------------------------------------------------
* Spare SC resistors for Req
* ------------------------------------------------------------------------------
* Two cells carry opposite 10 mV differences, so that the difference of their
* charges removes the injection common to both.
vscph1  scph1in 0       pulse({vdd} 0 10u 5n 5n 480u {1 / f_clock})
vscph2  scph2in 0       pulse({vdd} 0 510u 5n 5n 480u {1 / f_clock})
xscph1  scph1in 0 0 vbench vbench scph1 sky130_fd_sc_hd__inv_1
xscph2  scph2in 0 0 vbench vbench scph2 sky130_fd_sc_hd__inv_1
vscap   scsap   0       {vcm + dv/2}
vscbp   scsbp   0       {vcm - dv/2}
vscan   scsan   0       {vcm - dv/2}
vscbn   scsbn   0       {vcm + dv/2}
rscap   scsap   scap    1k
rscbp   scsbp   scbp    1k
rscan   scsan   scan    1k
rscbn   scsbn   scbn    1k
xscpos  scap scbp scph1 scph2 vdd 0 sc_resistor
xscneg  scan scbn scph1 scph2 vdd 0 sc_resistor

.control
set num_threads=1
save v(ra) v(la) v(s1p) v(s1n) v(s2p) v(s2n) v(ecgp) v(ecgn) v(dip) v(din)
+ v(ioutp) v(ioutn) v(kelvin) v(xstage1.ga) v(xstage2.ga) i(vecg) i(vs2p) v(ea) v(eb)

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let temp_k = v(kelvin)
echo "temp_k = $&temp_k"

* ------------------------------------------------------------------------------
* Input capacitances at 10 Hz
* ------------------------------------------------------------------------------
ac lin 1 10 10
let cin1_pf = mag(i(vecg)) / (2 * pi * 10 * mag(v(ra) - v(xstage1.ga))) * 1e12
let cin2_pf = mag(i(vs2p)) / (2 * pi * 10 * mag(v(s1p) - v(xstage2.ga))) * 1e12
echo "cin1_pf = $&cin1_pf"
echo "cin2_pf = $&cin2_pf"

* ------------------------------------------------------------------------------
* Closed-loop responses
* ------------------------------------------------------------------------------
ac dec 20 1 10meg
let h1   = (v(s1p) - v(s1n)) / (v(ra) - v(la))
let h2   = (v(s2p) - v(s2n)) / (v(s1p) - v(s1n))
let hecg = (v(ecgp) - v(ecgn)) / (v(s2p) - v(s2n))
let hbb  = (v(ioutp) - v(ioutn)) / (v(dip) - v(din))
let hel  = (v(ra) - v(la)) / (v(ea) - v(eb))
wrdata $SIGNOFF_DIR/model_ac.txt real(h1) imag(h1) real(h2) imag(h2) real(hecg) imag(hecg) real(hbb) imag(hbb) real(hel) imag(hel)
let ac_points = length(frequency)
echo "ac_points = $&ac_points"

if noise_runs = 0
  quit
end

* ------------------------------------------------------------------------------
* Preamplifier noise referred to the ECG source
* ------------------------------------------------------------------------------
* Two sweeps: a fine one in the ECG band and one over the carrier harmonics.
delete all
noise v(s2p, s2n) vecg dec 10 0.01 100
setplot previous
wrdata $SIGNOFF_DIR/model_noise_low.txt inoise_spectrum
delete all
noise v(s2p, s2n) vecg dec 10 100 1meg
setplot previous
wrdata $SIGNOFF_DIR/model_noise_high.txt inoise_spectrum
echo "noise_sweeps = 2"

* ------------------------------------------------------------------------------
* SC resistor charge per volt per cycle
* ------------------------------------------------------------------------------
* Gear integration and chgtol 1e-18, as in the noise bench.
delete all
save i(vscap) i(vscan)
option chgtol=1e-18 method=gear
tran 1u $&sc_stop
meas tran q_pos integ i(vscap) from=$&sc_start to=$&sc_stop
meas tran q_neg integ i(vscan) from=$&sc_start to=$&sc_stop
let ceff = -(q_pos - q_neg) / 2 / ((sc_stop - sc_start) * f_clock) / dv
let req_gohm = 1 / (f_clock * ceff) / 1e9
echo "req_gohm = $&req_gohm"
.endc
.end
