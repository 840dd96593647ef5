* test network resistance and shunt step at DC
* ==============================================================================
* testnet_check.sp  test-network switches and shunt step
* ==============================================================================

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies and controls through kit inverters
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vcmsrc  vcm     0       {vcm}
vtestin testin  0       0
vshin   shin    0       {vdd}
xinvt   testin 0 0 vdd vdd test_en sky130_fd_sc_hd__inv_1
xinvs   shin 0 0 vdd vdd shunt sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Network driven by the full-code carrier current
* ------------------------------------------------------------------------------
xnet    ra la vcm test_en shunt vdd 0 test_network
itest   la      ra      1.5u

* ------------------------------------------------------------------------------
* Resistors alone, same sizes as in the cell
* ------------------------------------------------------------------------------
xrbase  rb1 vcm 0 sky130_fd_pr__res_high_po w=1.41 l=8.5
xrsh    rs1 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=224
ibase   vcm     rb1     1u
ish     vcm     rs1     1u

.control
set num_threads=1
save all @m.xnet.xmswn.msky130_fd_pr__nfet_01v8[id] @m.xnet.xmswp.msky130_fd_pr__pfet_01v8[id]
let current = 1.5e-6

* shunt open
op
let r_open = (v(ra) - v(la)) / current
let r_half = (v(rb1) - v(vcm)) / 1e-6
let r_shunt_half = (v(rs1) - v(vcm)) / 1e-6
let r_switch_ra = (v(ra) - v(xnet.na)) / current
let r_switch_la = (v(xnet.nb) - v(la)) / current
set ropen = "$&r_open"
set rhalf = "$&r_half"
set rshhalf = "$&r_shunt_half"
set rswra = "$&r_switch_ra"
set rswla = "$&r_switch_la"

* shunt closed
alter vshin dc = 0
op
let r_closed = (v(ra) - v(la)) / current
let ishunt = abs(@m.xnet.xmswn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xnet.xmswp.msky130_fd_pr__pfet_01v8[id])
let r_switch_shunt = (v(xnet.sa) - v(xnet.sb)) / ishunt
let r_step = $ropen - r_closed
let r_base = 2 * $rhalf
let r_shunt = 2 * $rshhalf
let r_step_resistors = r_base - r_base * r_shunt / (r_base + r_shunt)
let switch_shunt_pct = 100 * r_switch_shunt / r_shunt
echo "r_open_ohm = $ropen"
echo "r_closed_ohm = $&r_closed"
echo "r_step_ohm = $&r_step"
echo "r_step_resistors_ohm = $&r_step_resistors"
echo "r_base_ohm = $&r_base"
let r_shunt_kohm = r_shunt / 1000
echo "r_shunt_kohm = $&r_shunt_kohm"
echo "r_switch_ra_ohm = $rswra"
echo "r_switch_la_ohm = $rswla"
echo "r_switch_shunt_ohm = $&r_switch_shunt"
echo "switch_shunt_pct = $&switch_shunt_pct"

.endc
.end
