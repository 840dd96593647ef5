* ==============================================================================
* test_network.spice  switched test load across the electrodes
* ==============================================================================

.subckt test_network RA LA VCM TEST_EN SHUNT VDD VSS

* ------------------------------------------------------------------------------
* Control complements
* ------------------------------------------------------------------------------
XMENN       ENB    TEST_EN VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENP       ENB    TEST_EN VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSHN       SHB    SHUNT  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSHP       SHB    SHUNT  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Electrode switches
* ------------------------------------------------------------------------------
XMRAN       RA     TEST_EN NA     VSS  sky130_fd_pr__nfet_01v8 w=200   l=0.15 ad=58 as=58 pd=400.6 ps=400.6  $ W 200: the NMOS alone conducts at the slow corner, where mid-rail Vsg is below the PMOS threshold
XMRAP       RA     ENB    NA     VDD  sky130_fd_pr__pfet_01v8 w=200   l=0.15 ad=58 as=58 pd=400.6 ps=400.6
XMLAN       LA     TEST_EN NB     VSS  sky130_fd_pr__nfet_01v8 w=200   l=0.15 ad=58 as=58 pd=400.6 ps=400.6
XMLAP       LA     ENB    NB     VDD  sky130_fd_pr__pfet_01v8 w=200   l=0.15 ad=58 as=58 pd=400.6 ps=400.6

* ------------------------------------------------------------------------------
* Resistors and shunt switch
* ------------------------------------------------------------------------------
* The switch sits between the two shunt halves, so both its terminals stay near VCM.
XRES       NA     NB     VCM    SA     SB     VSS    test_resistors
XMSWN       SA     SHUNT  SB     VSS  sky130_fd_pr__nfet_01v8 w=100   l=0.15 ad=29 as=29 pd=200.6 ps=200.6  $ W 100 keeps the closed switch near 0.2% of the shunt at the slow corner
XMSWP       SA     SHB    SB     VDD  sky130_fd_pr__pfet_01v8 w=100   l=0.15 ad=29 as=29 pd=200.6 ps=200.6

.ends test_network
