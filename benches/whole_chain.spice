* ==============================================================================
* whole_chain.spice  supplies, phases and DEVLA for whole-chain benches
* ==============================================================================
* The including deck sets supply_start (1, or 0 for a ramp from zero),
* test_mode (0 or 1) and t_reset, the release of RST_N.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/devla.spice

.param tcar = {1/9.5k}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* The IP has its own supply source, so i(vdd) is the IP's current alone.
vdd     vdd     0       pwl(0 {vdd*supply_start} 100u {vdd})
vbench  vbench  0       pwl(0 {vdd*supply_start} 100u {vdd})
ibias   vbench  ibias   {ibias}
vcmsrc  vcmsrc  0       pwl(0 {vcm*supply_start} 100u {vcm})
rvcm    vcmsrc  vcm     100
vhalf   half    0       {vdd/2}

* ------------------------------------------------------------------------------
* Phases and controls through kit inverters
* ------------------------------------------------------------------------------
vphc    phcin   0  pulse({vdd} 0 0 5n 5n {tcar/2-5n} {tcar})
vphi    phiin   0  pulse({vdd} 0 0 5n 5n {tcar/2-5n} {tcar})
vphq    phqin   0  pulse({vdd} 0 {tcar/4} 5n 5n {tcar/2-5n} {tcar})
vph1    ph1in   0  pulse({vdd} 0 10u 5n 5n 480u 1m)
vph2    ph2in   0  pulse({vdd} 0 510u 5n 5n 480u 1m)
vrst    rstin   0  pwl(0 {vdd*supply_start} 100u {vdd} {t_reset} {vdd} {t_reset+10n} 0)
vtest   testin  0  {vdd*(1-test_mode)}
vcode   codein  0  0
xphc    phcin  0 0 vbench vbench phc   sky130_fd_sc_hd__inv_1
xphi    phiin  0 0 vbench vbench phi   sky130_fd_sc_hd__inv_1
xphq    phqin  0 0 vbench vbench phq   sky130_fd_sc_hd__inv_1
xph1    ph1in  0 0 vbench vbench ph1   sky130_fd_sc_hd__inv_1
xph2    ph2in  0 0 vbench vbench ph2   sky130_fd_sc_hd__inv_1
xrst    rstin  0 0 vbench vbench rstn  sky130_fd_sc_hd__inv_1
xtest   testin 0 0 vbench vbench test  sky130_fd_sc_hd__inv_1
xcode3  codein 0 0 vbench vbench code3 sky130_fd_sc_hd__inv_1
xcode2  codein 0 0 vbench vbench code2 sky130_fd_sc_hd__inv_1
xcode1  codein 0 0 vbench vbench code1 sky130_fd_sc_hd__inv_1
xcode0  codein 0 0 vbench vbench code0 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* DEVLA and its output loads
* ------------------------------------------------------------------------------
xdut    vdd 0 ibias vcm ra la phc phi phq ph1 ph2 code3 code2 code1 code0
+       test rstn ecgp ecgn ioutp ioutn qoutp qoutn devla
cecgp   ecgp    0  2p
cecgn   ecgn    0  2p
cioutp  ioutp   0  2p
cioutn  ioutn   0  2p
cqoutp  qoutp   0  2p
cqoutn  qoutn   0  2p

* The SC cells' middle nodes float between phases, so every node gets
* 1e18 ohm to ground for the operating point.
.option rshunt=1e18
