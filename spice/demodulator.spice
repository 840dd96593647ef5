* ==============================================================================
* demodulator.spice  double-balanced passive switching mixer
* ==============================================================================
.subckt demodulator INP INN OUTP OUTN PH VDD VSS

* ------------------------------------------------------------------------------
* Phase complement
* ------------------------------------------------------------------------------
xinvn   phb  PH   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp   phb  PH   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Straight pair, PH high
* ------------------------------------------------------------------------------
* about 10 kohm on at mid-rail: with 0.5 pF of load the time constant is 5 ns
* against a 53 us half period, and the small gates keep injection near 1 fC
xsp_n   INP  PH   OUTP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_p   INP  phb  OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn_n   INN  PH   OUTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn_p   INN  phb  OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Crossed pair, PH low
* ------------------------------------------------------------------------------
xcp_n   INN  phb  OUTP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp_p   INN  PH   OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn_n   INP  phb  OUTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn_p   INP  PH   OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends demodulator
