model swing: stage-2 output range into its loads
* ==============================================================================
* swing.sp  model sweeps, stage-2 linear output range
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/devla.spice

.param ramp_v  = 0.2
.param release = 0.2m
.param t_ramp  = 2m

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vbench  vbench  0     {vdd}
vcmsrc  vcm     0     {vcm}
ibias   vbench  ibias {ibias}
xbias   ibias rest irefs1 irefs2 irefecg irefbbi irefbbq vdd 0 bias
vrest   rest    0     {vcm}

* ------------------------------------------------------------------------------
* Stage-1 output stand-in
* ------------------------------------------------------------------------------
* A differential triangle from 0 to +ramp_v, down to -ramp_v and back, through
* 10 kohm a side for stage 1's closed-loop output. It drives stage 2 past both
* ends of its output range.
bsp     srcp    0     v = {vcm} + {ramp_v/2}*(time > {release})*(
+                         (time - {release} < {t_ramp}) ? (time - {release})/{t_ramp} :
+                         (time - {release} < 3*{t_ramp}) ? 2 - (time - {release})/{t_ramp} :
+                         (time - {release})/{t_ramp} - 4)
bsn     srcn    0     v = 2*{vcm} - v(srcp)
rsp     srcp    s1p   10k
rsn     srcn    s1n   10k

* ------------------------------------------------------------------------------
* Held phases, SETTLE released through kit inverters
* ------------------------------------------------------------------------------
vph1b   ph1b    0     0
vph2b   ph2b    0     {vdd}
vphib   phib    0     0
vphqb   phqb    0     {vdd}
vsetb   setb    0     pwl(0 0 {release} 0 {release + 3n} {vdd})
vpreb   preb    0     {vdd}
xinv1   ph1b 0 0 vbench vbench ph1 sky130_fd_sc_hd__inv_1
xinv2   ph2b 0 0 vbench vbench ph2 sky130_fd_sc_hd__inv_1
xinvi   phib 0 0 vbench vbench phi sky130_fd_sc_hd__inv_1
xinvq   phqb 0 0 vbench vbench phq sky130_fd_sc_hd__inv_1
xinvs   setb 0 0 vbench vbench settle sky130_fd_sc_hd__inv_1
xinvp   preb 0 0 vbench vbench pre sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Stage 2 and its loads
* ------------------------------------------------------------------------------
xs2     s1p s1n o2p o2n vcm ph1 ph2 settle irefs2 vdd 0 preamp_stage2
xecg    o2p o2n ecgp ecgn settle irefecg vdd 0 ecg_lpf
xdemi   o2p o2n dip din phi vdd 0 demodulator
xdemq   o2p o2n dqp dqn phq vdd 0 demodulator
xbbi    dip din iop ion pre irefbbi vdd 0 baseband_lpf
xbbq    dqp dqn qop qon pre irefbbq vdd 0 baseband_lpf
xws2    o2p o2n 0 preamp_stage2_wires

.option rshunt=1e18

* KLU, the sparse direct solver, in place of ngspice's default Sparse 1.3:
* the same waveforms to 1e-5 and about 40 % less CPU with the carrier on
* (DEVLA design notes, note 6.16).
.option klu

.control
set num_threads=1
save v(s1p) v(s1n) v(o2p) v(o2n)
tran 2u 6.4m 0 5u
linearize v(s1p) v(s1n) v(o2p) v(o2n)
let vin = v(s1p) - v(s1n)
wrdata $SIGNOFF_DIR/model_swing.txt vin v(o2p) v(o2n)
let swing_points = length(vin)
echo "swing_points = $&swing_points"
.endc
.end
