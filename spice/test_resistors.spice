* ==============================================================================
* test_resistors.spice  baseline and shunt resistors of the test load
* ==============================================================================
.subckt test_resistors NA NB VCM SA SB VSS

* ------------------------------------------------------------------------------
* Baseline, 2 x 2.25 kohm
* ------------------------------------------------------------------------------
XRA        NA     VCM    VSS  sky130_fd_pr__res_high_po w=1.41 l=8.5
XRB        VCM    NB     VSS  sky130_fd_pr__res_high_po w=1.41 l=8.5

* ------------------------------------------------------------------------------
* Shunt, 2 x 225 kohm
* ------------------------------------------------------------------------------
XRSA       NA     SA     VSS  sky130_fd_pr__res_high_po w=0.35 l=224
XRSB       SB     NB     VSS  sky130_fd_pr__res_high_po w=0.35 l=224

.ends test_resistors
