noise: preamplifier input noise at 9.5 kHz and in the ECG band
* ==============================================================================
* noise.sp  input-referred noise estimates from .noise
* ==============================================================================
* ngspice has no periodic noise analysis, so every figure here is an estimate.
* The SC switches are held with PH1 high. In that phase the SC resistors move
* no charge and .noise sees none of their noise, so their 4kT/Req current noise
* is added by hand, referred to the input through Cin, and summed in power with
* the .noise result. Body and source resistors are noiseless, so each figure is
* the circuit's own noise.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/devla.spice

* The sc_resistor bench measures 4.46 fC per volt per cycle at tt, 0.1675 of its
* 3.5 um unit capacitor, and the ratio is scaled here with the corner's MIM.
.param ceff_ratio = 0.1675
.param sc_w       = 3.5
.param f_clock    = 1k
.csparam req      = {1 / (f_clock * ceff_ratio * sw_cap_mim_ca * (sc_w + sw_cap_mim_dw * 1e6)^2)}
.csparam f_low    = 0.5
.csparam f_high   = 150
.csparam f_spot   = 9.5k

* rshunt gives the SC resistors' floating middle nodes a DC path. At 1e16 ohm it
* carries under 0.1 fA. With gmin at 1e-15 the slow corner finds no operating
* point; 1e-14 and 1e-13 give the same figures there within 0.1%.
.options sparse gmin=1e-14 rshunt=1e16

* ------------------------------------------------------------------------------
* Supplies, references and temperature
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vcmsrc  vcm     0       {vcm}
iref1   iref1   0       200n
iref2   iref2   0       200n
irefe   irefe   0       50n
irefi   irefi   0       50n
irefq   irefq   0       50n
btemp   kelvin  0       v = temper + 273.15

* ------------------------------------------------------------------------------
* Held phases and controls through kit inverters
* ------------------------------------------------------------------------------
vph1in  ph1in   0       0
vph2in  ph2in   0       {vdd}
vsetin  setin   0       {vdd}
vphiin  phiin   0       0
vphqin  phqin   0       {vdd}
xph1    ph1in  0 0 vdd vdd ph1    sky130_fd_sc_hd__inv_1
xph2    ph2in  0 0 vdd vdd ph2    sky130_fd_sc_hd__inv_1
xset    setin  0 0 vdd vdd settle sky130_fd_sc_hd__inv_1
xphi    phiin  0 0 vdd vdd phi    sky130_fd_sc_hd__inv_1
xphq    phqin  0 0 vdd vdd phq    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Preamplifier and its loads
* ------------------------------------------------------------------------------
* body model of 2k, 250, 250 and 2k with 2k to the reference
vecg    ea      eb      dc 0 ac 1
rra     ra      ea      2k   noisy=0
rbodya  eb      mid     250  noisy=0
rbodyb  mid     c       250  noisy=0
rla     c       la      2k   noisy=0
rref    mid     vcm     2k   noisy=0

xstage1 ra la s1p s1n vcm ph1 ph2 settle iref1 vdd 0 preamp_stage1
xstage2 s1p s1n s2p s2n vcm ph1 ph2 settle iref2 vdd 0 preamp_stage2
xecg    s2p s2n ecgp ecgn irefe vdd 0 ecg_lpf
xdemi   s2p s2n dip din phi vdd 0 demodulator
xdemq   s2p s2n dqp dqn phq vdd 0 demodulator
xbbi    dip din ioutp ioutn settle irefi vdd 0 baseband_lpf
xbbq    dqp dqn qoutp qoutn settle irefq vdd 0 baseband_lpf

xwra    ra la 0 carrier_source_wires
xws2    s2p s2n 0 preamp_stage2_wires
xwecg   ecgp ecgn 0 ecg_lpf_wires
xwdemi  dip din 0 demodulator_wires
xwdemq  dqp dqn 0 demodulator_wires
xwbbi   ioutp ioutn 0 baseband_lpf_wires
xwbbq   qoutp qoutn 0 baseband_lpf_wires

.control
set num_threads=1
save v(ra) v(la) v(s1p) v(s1n) v(s2p) v(s2n) v(kelvin) i(vecg) v(xstage1.ga)

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The input nodes have no DC path with the switches held, so they sit where
* their junction leakages balance rather than at the output level.
op
let kt4 = 4 * 1.380649e-23 * v(kelvin)
let s1_cm = (v(s1p) + v(s1n)) / 2
let s2_cm = (v(s2p) + v(s2n)) / 2
let gate_v = v(xstage1.ga)
set kt4 = "$&kt4"
echo "stage1_input_v = $&gate_v"
echo "stage1_cm_v = $&s1_cm"
echo "stage2_cm_v = $&s2_cm"

* ------------------------------------------------------------------------------
* Stage 1 gain and input capacitance
* ------------------------------------------------------------------------------
ac lin 1 10 10
let gain1 = mag((v(s1p) - v(s1n)) / (v(ra) - v(la)))
let cin_pf = mag(i(vecg)) / (2 * pi * 10 * mag(v(ra) - v(xstage1.ga))) * 1e12
let gain1_db = db(gain1)
set gain1 = "$&gain1"
set cin = "$&cin_pf"
echo "stage1_gain_db = $&gain1_db"
let req_gohm = req / 1e9
echo "req_gohm = $&req_gohm"
echo "cin_pf = $&cin_pf"

* Two SC resistors per stage. Stage 2 has the same Cin as stage 1, and its
* noise is divided by stage 1's gain. The sum is an estimate.
let sc_coeff = 2 * $kt4 / req / (2 * pi * $cin * 1e-12)^2 * (1 + 1 / $gain1^2)
set sc_coeff = "$&sc_coeff"

* ------------------------------------------------------------------------------
* ECG band, 0.5 to 150 Hz
* ------------------------------------------------------------------------------
delete all
noise v(s2p, s2n) vecg dec 50 $&f_low $&f_high
setplot previous
let freq = real(frequency)
let npts = length(freq)
let psd = inoise_spectrum^2
let flo = freq[0, npts - 2]
let fhi = freq[1, npts - 1]
let plo = psd[0, npts - 2]
let phi = psd[1, npts - 1]
let amp_band_v2 = mean((plo + phi) / 2 * (fhi - flo)) * (npts - 1) + psd[npts - 1] * (f_high - freq[npts - 1])
let sc_band_v2 = $sc_coeff * (1 / f_low - 1 / f_high)
let amp_band_uv = sqrt(amp_band_v2) * 1e6
let sc_band_uv = sqrt(sc_band_v2) * 1e6
let ecg_band_uv = sqrt(amp_band_v2 + sc_band_v2) * 1e6
echo "amp_band_uv = $&amp_band_uv"
echo "sc_band_uv = $&sc_band_uv"
echo "ecg_band_uv = $&ecg_band_uv"

* ------------------------------------------------------------------------------
* Density at 9.5 kHz
* ------------------------------------------------------------------------------
* .noise refers to the ECG source, which differs from RA - LA by the drop
* across the electrodes, so the density is scaled by the ratio of the two.
save v(ra) v(la) v(ea) v(eb)
ac lin 1 $&f_spot $&f_spot
let electrode_ratio = mag((v(ea) - v(eb)) / (v(ra) - v(la)))
set electrode_ratio = "$&electrode_ratio"
echo "electrode_ratio = $&electrode_ratio"
delete all
noise v(s2p, s2n) vecg lin 3 9.4k 9.6k
setplot previous
let amp_spot = inoise_spectrum[1] * $electrode_ratio
let amp_density_9k5_nv = amp_spot * 1e9
let density_9k5_nv = sqrt(amp_spot^2 + $sc_coeff / f_spot^2) * 1e9
echo "amp_density_9k5_nv = $&amp_density_9k5_nv"
echo "density_9k5_nv = $&density_9k5_nv"
.endc
.end
