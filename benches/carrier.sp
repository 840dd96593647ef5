* carrier imbalance at full code into the body model
* ==============================================================================
* carrier.sp  full-code carrier imbalance and step size
* ==============================================================================

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/body_model.spice

.param period = {1/9.5k}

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
* Carrier phase and code through kit inverters
* ------------------------------------------------------------------------------
vphc    phcin   0       pulse(0 {vdd} 0 5n 5n {period/2 - 5n} {period})
xinvc   phcin 0 0 vdd vdd phc sky130_fd_sc_hd__inv_1
vb3     b3in    0       0
vb2     b2in    0       0
vb1     b1in    0       0
vb0     b0in    0       0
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

* The input capacitors of the first preamplifier stage load each electrode.
xcinp   ra  vcm sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcinn   la  vcm sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.control
set num_threads=1
save i(vref) i(vra) i(vdd) vdd
tran 0.5u 1m

* whole periods from the second to the ninth
let tstart = 2 * 1/9.5k
let tstop  = 9 * 1/9.5k
let ira    = abs(i(vra))
meas tran imb_a     avg i(vref) from=$&tstart to=$&tstop
meas tran carrier_a avg ira     from=$&tstart to=$&tstop
meas tran supply_a  avg i(vdd)  from=$&tstart to=$&tstop
let imbalance_na = imb_a * 1e9
let carrier_ua   = carrier_a * 1e6
let supply_ua    = -supply_a * 1e6
echo "imbalance_na = $&imbalance_na"
echo "carrier_ua = $&carrier_ua"
echo "supply_ua = $&supply_ua"

* single bits, static phase
let vsup = v(vdd)[0]
set vsupply = "$&vsup"
alter vb3 dc = $vsupply
alter vb2 dc = $vsupply
alter vb1 dc = $vsupply
op
let code1_na = abs(i(vra)) * 1e9
set code1 = "$&code1_na"
alter vb3 dc = 0
alter vb0 dc = $vsupply
op
let code8_na = abs(i(vra)) * 1e9
echo "code1_na = $code1"
echo "code8_na = $&code8_na"
.endc
.end
