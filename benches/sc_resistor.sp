sc_resistor charge per cycle and equivalent resistance
* ==============================================================================
* sc_resistor.sp  SC resistor charge per cycle and per volt
* ==============================================================================
* Two copies carry opposite 10 mV differences, so that the difference of their
* charges removes the charge injection common to both.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param dv = 10m
.param period = 1m
.param cycles = 10
.param start = 5m

* ------------------------------------------------------------------------------
* Supply and held voltages
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vap   sap   0  {vcm + dv/2}
vbp   sbp   0  {vcm - dv/2}
van   san   0  {vcm - dv/2}
vbn   sbn   0  {vcm + dv/2}
rap   sap   ap   1k
rbp   sbp   bp   1k
ran   san   an   1k
rbn   sbn   bn   1k

* ------------------------------------------------------------------------------
* Phases, 1 kHz non-overlapping
* ------------------------------------------------------------------------------
vph1  ph1in 0  pulse({vdd} 0 10u 5n 5n 480u {period})
vph2  ph2in 0  pulse({vdd} 0 510u 5n 5n 480u {period})
xdrv1 ph1in 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_1
xdrv2 ph2in 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
xpos  ap bp ph1 ph2 vdd 0 sc_resistor
xneg  an bn ph1 ph2 vdd 0 sc_resistor

.control
set num_threads=1
* abstol also bounds the phase sources' edge currents, and 1e-17 stalls the
* time step at the first edge.
option reltol=1e-6 abstol=1e-15 chgtol=1e-18 gmin=1e-15 method=gear
tran 1u 15m
meas tran qpos integ i(vap) from=5m to=15m
meas tran qneg integ i(van) from=5m to=15m
let charge_fc = -(qpos - qneg) / 2 / 10 * 1e15
let offset_fc = -(qpos + qneg) / 2 / 10 * 1e15
let charge_per_volt_ff = charge_fc / 10e-3
let req_gohm = 1e3 / charge_per_volt_ff
echo "charge_fc = $&charge_fc"
echo "charge_per_volt_ff = $&charge_per_volt_ff"
echo "offset_fc = $&offset_fc"
echo "req_gohm = $&req_gohm"
.endc
.end
