* ==============================================================================
* phases.spice  carrier, demodulation and SC phases for benches
* ==============================================================================
* The including deck sets t_phases, the start of the carrier and
* demodulation phases, before it includes this file.

.param tcar = {1/9.5k}

* ------------------------------------------------------------------------------
* Phase sources
* ------------------------------------------------------------------------------
vphc    phcin   0  pulse({vdd} 0 {t_phases} 5n 5n {tcar/2-5n} {tcar})
vphi    phiin   0  pulse({vdd} 0 {t_phases} 5n 5n {tcar/2-5n} {tcar})
vphq    phqin   0  pulse({vdd} 0 {t_phases+tcar/4} 5n 5n {tcar/2-5n} {tcar})
vph1    ph1in   0  pulse({vdd} 0 10u 5n 5n 480u 1m)
vph2    ph2in   0  pulse({vdd} 0 510u 5n 5n 480u 1m)

* ------------------------------------------------------------------------------
* Kit inverters that give the phases real edges
* ------------------------------------------------------------------------------
.subckt phase_drivers PHCIN PHIIN PHQIN PH1IN PH2IN PHC PHI PHQ PH1 PH2 VBENCH
xphc    PHCIN  0 0 VBENCH VBENCH PHC   sky130_fd_sc_hd__inv_1
xphi    PHIIN  0 0 VBENCH VBENCH PHI   sky130_fd_sc_hd__inv_1
xphq    PHQIN  0 0 VBENCH VBENCH PHQ   sky130_fd_sc_hd__inv_1
xph1    PH1IN  0 0 VBENCH VBENCH PH1   sky130_fd_sc_hd__inv_1
xph2    PH2IN  0 0 VBENCH VBENCH PH2   sky130_fd_sc_hd__inv_1
.ends phase_drivers
