carrier_codes: static carrier current at each code, both phases
* ==============================================================================
* carrier_codes.sp  carrier current over code for the datasheet
* ==============================================================================

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/body_model.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vcmsrc  vcm     0       {vcm}
ibias   vdd     ibias   {ibias}
vref    ref     vcm     0

* ------------------------------------------------------------------------------
* Bias, other sinks held at mid-supply
* ------------------------------------------------------------------------------
xbias   ibias iref_car rest rest rest rest rest vdd 0 bias
vrest   rest    0       {vcm}

* ------------------------------------------------------------------------------
* Phase and code through kit inverters
* ------------------------------------------------------------------------------
* The inverters invert, so each input is low for a bit that is set. The half
* step keeps floor() away from the sweep's integer points.
vcode   code    0       0
vphc    phcin   0       0
xinvc   phcin 0 0 vdd vdd phc sky130_fd_sc_hd__inv_1
bb3     b3in    0       v = {vdd} * (1 - (floor((v(code) + 0.5) / 8)))
bb2     b2in    0       v = {vdd} * (1 - (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)))
bb1     b1in    0       v = {vdd} * (1 - (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)))
bb0     b0in    0       v = {vdd} * (1 - (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2)))
xinv3   b3in 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_1
xinv2   b2in 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1
xinv1   b1in 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
xinv0   b0in 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Device under test and electrodes
* ------------------------------------------------------------------------------
xcar    ra_c la_c phc b3 b2 b1 b0 iref_car vdd 0 carrier_source
vra     ra_c    ra      0
vla     la_c    la      0
xbody   ra la ref ea eb body_model
vecg    ea      eb      0

.control
set num_threads=1
save i(vra) i(vref) vdd

* ------------------------------------------------------------------------------
* Each phase in turn
* ------------------------------------------------------------------------------
dc vcode 0 15 1
let ra_na  = i(vra) * 1e9
let ref_na = i(vref) * 1e9
wrdata carrier_codes_phase_low.txt ra_na ref_na
let vsup = v(vdd)[0]
set vsupply = "$&vsup"
alter vphc dc = $vsupply
dc vcode 0 15 1
let ra_na  = i(vra) * 1e9
let ref_na = i(vref) * 1e9
wrdata carrier_codes_phase_high.txt ra_na ref_na
.endc
.end
