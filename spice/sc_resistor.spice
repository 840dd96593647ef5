* ==============================================================================
* sc_resistor.spice  four-capacitor switched-capacitor resistor
* ==============================================================================
* PH2 puts C1 and C2 in series from A to B (0.5C) and shorts C3 and C4. PH1
* opens A and B and shares the series pair with C3 and C4 in parallel (2.5C in
* all). The pair loses 0.4C(VA - VB) each cycle, so Req = 2.5/(f C).
* Every switch is a transmission gate. The PMOS are 0.5 um wide against 0.42 um
* NMOS, so that the charge the cell draws from A and B at 70 C (junction
* leakage of its floating nodes plus injection) nearly cancels.

.subckt sc_resistor A B PH1 PH2 VDD VSS

* ------------------------------------------------------------------------------
* Phase complements
* ------------------------------------------------------------------------------
xinv1n ph1b PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p ph1b PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2n ph2b PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p ph2b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
* 2 x 2 um MIM units, about 9.5 fF each
xc1 n1 mid sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2 mid n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3 p  q3  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4 p  q4  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ------------------------------------------------------------------------------
* PH2 switches
* ------------------------------------------------------------------------------
xsan A  PH2  n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsap A  ph2b n1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsbn B  PH2  n4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbp B  ph2b n4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr3n p  PH2  q3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3p p  ph2b q3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr4n p  PH2  q4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4p p  ph2b q4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* PH1 switches
* ------------------------------------------------------------------------------
xs1n n1 PH1  p  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p n1 ph1b p  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4n n4 PH1  q3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4p n4 ph1b q3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3n q3 PH1  q4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3p q3 ph1b q4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends sc_resistor
