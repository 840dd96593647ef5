* ==============================================================================
* whole_chain.spice  phases and a DEVLA rig for whole-chain benches
* ==============================================================================
* The including deck sets supply_start (1, or 0 for a ramp from zero),
* t_ramp, the supply's rise time,
* test_mode (0 or 1), t_reset, the release of RST_N, and t_phases, the start
* of the carrier and demodulation phases, and places one or more chain_rig
* instances.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/devla.spice
.include $ROOT/benches/phases.spice

* ------------------------------------------------------------------------------
* Control sources
* ------------------------------------------------------------------------------
vrst    rstin   0  pwl(0 {vdd*supply_start} {t_ramp} {vdd} {t_reset} {vdd} {t_reset+10n} 0)
vtest   testin  0  {vdd*(1-test_mode)}
vcode   codein  0  0
vhalf   half    0  {vdd/2}

* ------------------------------------------------------------------------------
* One DEVLA with its own references, drivers and output loads
* ------------------------------------------------------------------------------
* VDD is the IP's supply alone, so its current is the IP's. Every rig has its
* own bias, VCM and kit inverters, so two rigs share only the ideal sources.
.subckt chain_rig VDD VCM RA LA ECGP ECGN IOUTP IOUTN QOUTP QOUTN
+ PHCIN PHIIN PHQIN PH1IN PH2IN RSTIN TESTIN CODEIN
vbench  vbench  0       pwl(0 {vdd*supply_start} {t_ramp} {vdd})
ibias   vbench  ibias   {ibias}
vcmsrc  vcmsrc  0       pwl(0 {vcm*supply_start} {t_ramp} {vcm})
rvcm    vcmsrc  VCM     100

xphases PHCIN PHIIN PHQIN PH1IN PH2IN phc phi phq ph1 ph2 vbench phase_drivers
xrst    RSTIN  0 0 vbench vbench rstn  sky130_fd_sc_hd__inv_1
xtest   TESTIN 0 0 vbench vbench test  sky130_fd_sc_hd__inv_1
xcode3  CODEIN 0 0 vbench vbench code3 sky130_fd_sc_hd__inv_1
xcode2  CODEIN 0 0 vbench vbench code2 sky130_fd_sc_hd__inv_1
xcode1  CODEIN 0 0 vbench vbench code1 sky130_fd_sc_hd__inv_1
xcode0  CODEIN 0 0 vbench vbench code0 sky130_fd_sc_hd__inv_1

xdut    VDD 0 ibias VCM RA LA phc phi phq ph1 ph2 code3 code2 code1 code0
+       test rstn ECGP ECGN IOUTP IOUTN QOUTP QOUTN devla
cecgp   ECGP    0  2p
cecgn   ECGN    0  2p
cioutp  IOUTP   0  2p
cioutn  IOUTN   0  2p
cqoutp  QOUTP   0  2p
cqoutn  QOUTN   0  2p
.ends chain_rig

* ------------------------------------------------------------------------------
* A twin of the analog core, driven by another rig's sequencer
* ------------------------------------------------------------------------------
* A second d_cosim instance of the sequencer does not start in the same run,
* so the twin takes its control nets from the first rig's drivers.
.subckt chain_twin VDD VCM RA LA ECGP ECGN IOUTP IOUTN QOUTP QOUTN
+ PHCIN PHIIN PHQIN PH1IN PH2IN SETTLE PRECHARGE TEST_EN SHUNT B3 B2 B1 B0
vbench  vbench  0       pwl(0 {vdd*supply_start} {t_ramp} {vdd})
ibias   vbench  ibias   {ibias}
vcmsrc  vcmsrc  0       pwl(0 {vcm*supply_start} {t_ramp} {vcm})
rvcm    vcmsrc  VCM     100

xphases PHCIN PHIIN PHQIN PH1IN PH2IN phc phi phq ph1 ph2 vbench phase_drivers

xcore   VDD 0 ibias VCM RA LA phc phi phq ph1 ph2
+       SETTLE PRECHARGE TEST_EN SHUNT B3 B2 B1 B0
+       ECGP ECGN IOUTP IOUTN QOUTP QOUTN devla_core
cecgp   ECGP    0  2p
cecgn   ECGN    0  2p
cioutp  IOUTP   0  2p
cioutn  IOUTN   0  2p
cqoutp  QOUTP   0  2p
cqoutn  QOUTN   0  2p
.ends chain_twin

* The SC cells' middle nodes float between phases, so every node gets
* 1e18 ohm to ground for the operating point.
.option rshunt=1e18

* KLU, the sparse direct solver, in place of ngspice's default Sparse 1.3:
* the same waveforms to 1e-5 and about 40 % less CPU with the carrier on
* (DEVLA design notes, note 6.16).
.option klu
