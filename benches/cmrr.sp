cmrr: preamplifier and ECG low-pass, 50 Hz common mode under mismatch
* ==============================================================================
* cmrr.sp  ECG CMRR at 50 Hz
* ==============================================================================
* A 1 mV differential ECG at 25 Hz and 50 mV of 50 Hz common mode on the body
* run together, and one 40 ms window separates them by Fourier. SETTLE is
* released at 20 ms, where both sines cross zero, so that no ECG sample is
* stored on Cin and the high-pass tail stays out of the window.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/body_model.spice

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
vmains  ref     vcm     sin(0 50m 50)
xbody   ra la ref ea eb body_model
vecg    ea      eb      sin(0 1m 25)

* ------------------------------------------------------------------------------
* Phases and SETTLE through kit inverters
* ------------------------------------------------------------------------------
vph1    ph1in   0  pulse({vdd} 0 10u 5n 5n 480u 1m)
vph2    ph2in   0  pulse({vdd} 0 510u 5n 5n 480u 1m)
vset    setin   0  pwl(0 0 19.99m 0 20m {vdd})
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

.control
set num_threads=1
* A charge tolerance of 1 pC cuts the time points at each carrier edge by
* three, and the trapezoidal rule keeps charge conserved at any step.
option reltol=1e-4 chgtol=1e-12
save v(ra) v(la) v(ecgp) v(ecgn)
tran 20u 70m

let vdm  = v(ra) - v(la)
let vcmi = (v(ra) + v(la)) / 2
let vraw = v(ecgp) - v(ecgn)
let vout = vraw
let s25  = sin(2 * pi * 25 * time)
let c25  = cos(2 * pi * 25 * time)
let s50  = sin(2 * pi * 50 * time)
let c50  = cos(2 * pi * 50 * time)
let dm_s  = vdm * s25
let dm_c  = vdm * c25
let od_s  = vout * s25
let od_c  = vout * c25
let cm_s  = vcmi * s50
let cm_c  = vcmi * c50
let oc_s  = vout * s50
let oc_c  = vout * c50
meas tran a_dm_s integ dm_s from=30m to=70m
meas tran a_dm_c integ dm_c from=30m to=70m
meas tran a_od_s integ od_s from=30m to=70m
meas tran a_od_c integ od_c from=30m to=70m
meas tran a_cm_s integ cm_s from=30m to=70m
meas tran a_cm_c integ cm_c from=30m to=70m
meas tran a_oc_s integ oc_s from=30m to=70m
meas tran a_oc_c integ oc_c from=30m to=70m
let gain_dm = sqrt(a_od_s^2 + a_od_c^2) / sqrt(a_dm_s^2 + a_dm_c^2)
let gain_cm = sqrt(a_oc_s^2 + a_oc_c^2) / sqrt(a_cm_s^2 + a_cm_c^2)
let cmrr_50hz_db = 20 * log10(gain_dm / gain_cm)
let gain_dm_db   = 20 * log10(gain_dm)
echo "cmrr_50hz_db = $&cmrr_50hz_db"
echo "gain_dm_db = $&gain_dm_db"
.endc
.end
