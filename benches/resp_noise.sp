resp_noise: carrier amplitude noise and baseband low-pass noise, 0.05 to 2 Hz
* ==============================================================================
* resp_noise.sp  respiration-band noise of the carrier and the baseband filter
* ==============================================================================
* Both figures are .noise estimates. The carrier bridge only commutates, so the
* carrier's amplitude noise is the mirrors' own low-frequency noise, seen here
* with PHC held. Body and source resistors are noiseless, so each figure is the
* block's own noise.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam f_low  = 0.05
.csparam f_high = 2
.csparam i_full = 1.5u

.options sparse

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vcmsrc  vcm     0       {vcm}
ibias   vdd     ibias   {ibias}
irefb   irefb   0       50n

* ------------------------------------------------------------------------------
* Held phase, full code and SETTLE low through kit inverters
* ------------------------------------------------------------------------------
vphcin  phcin   0       0
vcodein codein  0       0
vsetin  setin   0       {vdd}
xphc    phcin  0 0 vdd vdd phc    sky130_fd_sc_hd__inv_1
xcode3  codein 0 0 vdd vdd b3     sky130_fd_sc_hd__inv_1
xcode2  codein 0 0 vdd vdd b2     sky130_fd_sc_hd__inv_1
xcode1  codein 0 0 vdd vdd b1     sky130_fd_sc_hd__inv_1
xcode0  codein 0 0 vdd vdd b0     sky130_fd_sc_hd__inv_1
xset    setin  0 0 vdd vdd settle sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Bias and carrier source into the body model
* ------------------------------------------------------------------------------
xbias   ibias iref_car rest rest rest rest rest vdd 0 bias
vrest   rest    0       {vcm}
xcar    ra la phc b3 b2 b1 b0 iref_car vdd 0 carrier_source
vecg    ea      eb      dc 0 ac 1
rra     ra      ea      2k   noisy=0
rbodya  eb      mid     250  noisy=0
rbodyb  mid     c       250  noisy=0
rla     c       la      2k   noisy=0
rref    mid     vcm     2k   noisy=0
xcinp   ra      vcm     sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcinn   la      vcm     sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ------------------------------------------------------------------------------
* Baseband low-pass at the demodulated full-code baseline
* ------------------------------------------------------------------------------
* 10 kohm per side stands for the demodulator and the stage-2 output.
vbbp    bsp     0       dc {vcm + 0.25} ac 0.5
vbbn    bsn     bsp     dc -0.5 ac -1
rbbp    bsp     binp    10k  noisy=0
rbbn    bsn     binn    10k  noisy=0
xbb     binp binn boutp boutn settle irefb vdd 0 baseband_lpf

.control
set num_threads=1
save v(ra) v(la) v(binp) v(binn) v(boutp) v(boutn)

op
let carrier_ua = (v(ra) - v(la)) / 4.5k * 1e6
echo "carrier_ua = $&carrier_ua"
set carrier = "$&carrier_ua"

* ------------------------------------------------------------------------------
* Carrier amplitude noise
* ------------------------------------------------------------------------------
* RA - LA over the 4.5 kohm body is the current the amplifier sees.
delete all
noise v(ra, la) vecg dec 20 $&f_low $&f_high
let carrier_noise_na = onoise_total / 4.5k * 1e9
let carrier_noise_ppm = carrier_noise_na * 1e-9 / i_full * 1e6
echo "carrier_noise_na = $&carrier_noise_na"
echo "carrier_noise_ppm = $&carrier_noise_ppm"

* ------------------------------------------------------------------------------
* Baseband noise referred to its input
* ------------------------------------------------------------------------------
save v(binp) v(binn) v(boutp) v(boutn)
ac lin 1 0.25 0.25
let bb_gain = mag((v(boutp) - v(boutn)) / (v(binp) - v(binn)))
set bb_gain = "$&bb_gain"
echo "baseband_gain_0p25hz = $&bb_gain"
delete all
noise v(boutp, boutn) vbbn dec 20 $&f_low $&f_high
let baseband_noise_uv = onoise_total / $bb_gain * 1e6
echo "baseband_noise_uv = $&baseband_noise_uv"
.endc
.end
