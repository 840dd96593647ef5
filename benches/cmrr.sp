cmrr: preamplifier and ECG low-pass, 50 Hz common mode under mismatch
* ==============================================================================
* cmrr.sp  ECG CMRR at 50 Hz
* ==============================================================================
* A 1 mV differential ECG at 25 Hz and 50 mV of 50 Hz common mode on the body
* run together. Both sines cross zero as SETTLE is released, so that Cin
* stores neither. The output offset stored at release still decays through
* the high-pass for seconds, so tools/cmrr_fit.py fits both sines and a
* quadratic over one 40 ms window that starts 8 ms after release. Shorter
* windows leave the 25 Hz sine too close to the quadratic.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/body_model.spice

.param trelease = 2m
.param fit_from = {trelease + 8m}
.param tstop    = {fit_from + 40m}
.csparam fit_from = {fit_from}
.csparam tstop    = {tstop}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vbench  vbench  0       {vdd}
ibias   vbench  ibias   {ibias}
vcmsrc  vcmsrc  0       {vcm}
rvcm    vcmsrc  vcm     100

* unused bias outputs
vircar  ircar   0       {vcm}
viri    iri     0       {vcm}
virq    irq     0       {vcm}

* ------------------------------------------------------------------------------
* Body with common mode and ECG
* ------------------------------------------------------------------------------
vmains  ref     vcm     sin(0 50m 50 0 0 {-360*50*trelease})
xbody   ra la ref ea eb body_model
vecg    ea      eb      sin(0 1m 25 0 0 {-360*25*trelease})

* ------------------------------------------------------------------------------
* Phases and SETTLE through kit inverters
* ------------------------------------------------------------------------------
vph1    ph1in   0  pulse({vdd} 0 10u 5n 5n 480u 1m)
vph2    ph2in   0  pulse({vdd} 0 510u 5n 5n 480u 1m)
vset    setin   0  pwl(0 0 {trelease - 10u} 0 {trelease} {vdd})
xph1    ph1in  0 0 vbench vbench ph1    sky130_fd_sc_hd__inv_1
xph2    ph2in  0 0 vbench vbench ph2    sky130_fd_sc_hd__inv_1
xset    setin  0 0 vbench vbench settle sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Preamplifier and ECG low-pass
* ------------------------------------------------------------------------------
xbias   ibias ircar irs1 irs2 irecg iri irq vdd 0 bias
xstage1 ra la s1p s1n vcm ph1 ph2 settle irs1 vdd 0 preamp_stage1
xstage2 s1p s1n s2p s2n vcm ph1 ph2 settle irs2 vdd 0 preamp_stage2
xecglpf s2p s2n ecgp ecgn settle irecg vdd 0 ecg_lpf

* demodulated low-pass inputs on stage 2
xloadp  s2p     vcm  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xloadn  s2n     vcm  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cecgp   ecgp    0    2p
cecgn   ecgn    0    2p

* The SC cells' middle nodes float between phases, so every node gets
* 1e18 ohm to ground for the operating point.
.option rshunt=1e18

* KLU, the sparse direct solver, in place of ngspice's default Sparse 1.3:
* the same waveforms to 1e-5 and about 40 % less CPU with the carrier on
* (DEVLA design notes, note 6.16).
.option klu

.control
set num_threads=1
option reltol=1e-4
save v(ra) v(la) v(ecgp) v(ecgn)
tran 20u $&tstop

* ------------------------------------------------------------------------------
* Waveforms for the fit
* ------------------------------------------------------------------------------
let fit_from_ms = fit_from*1e3
echo "f_dm_hz = 25"
echo "f_cm_hz = 50"
echo "fit_from_ms = $&fit_from_ms"
linearize v(ra) v(la) v(ecgp) v(ecgn)
let vdm  = v(ra) - v(la)
let vcmi = (v(ra) + v(la))/2
let vout = v(ecgp) - v(ecgn)
wrdata cmrr_waves.txt vdm vcmi vout
.endc
.end
