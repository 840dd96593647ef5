* ==============================================================================
* bias.spice  reference current distribution, cascoded sinks
* ==============================================================================

.subckt bias IBIAS IREF_CAR IREF_S1 IREF_S2 IREF_ECG IREF_BBI IREF_BBQ VDD VSS

* ------------------------------------------------------------------------------
* Input diode, 4 units of 50 nA
* ------------------------------------------------------------------------------
* IBIAS flows through the resistor, so the cascode gate sits 0.15 V above the mirror
* gate and every unit drain is held near 0.15 V with no extra branch.
XRCAS      IBIAS  GB     VSS  sky130_fd_pr__res_high_po w=0.35 l=750  $ about 750 kohm, 0.15 V at 200 nA
XMCIN0      GB     IBIAS  BT     VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gm/ID 23, L 1: weak-inversion cascode, 50 nA (nfet_01v8 tt table)
XMCIN1      GB     IBIAS  BT     VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCIN2      GB     IBIAS  BT     VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCIN3      GB     IBIAS  BT     VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN0       BT     GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ gm/ID 21: two carrier units a 50 nA unit, 80 um2 against the carrier's flicker noise
XMIN1       BT     GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMIN2       BT     GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMIN3       BT     GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* ------------------------------------------------------------------------------
* Output sinks
* ------------------------------------------------------------------------------
XMOCAR0     DCAR   GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOCAR1     DCAR   GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOCAR2     DCAR   GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOCAR3     DCAR   GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOCCAR0    IREF_CAR IBIAS  DCAR   VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOCCAR1    IREF_CAR IBIAS  DCAR   VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOCCAR2    IREF_CAR IBIAS  DCAR   VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOCCAR3    IREF_CAR IBIAS  DCAR   VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

XMOS10      DS1    GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOS11      DS1    GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOS12      DS1    GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOS13      DS1    GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOCS10     IREF_S1 IBIAS  DS1    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOCS11     IREF_S1 IBIAS  DS1    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOCS12     IREF_S1 IBIAS  DS1    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOCS13     IREF_S1 IBIAS  DS1    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

XMOS20      DS2    GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOS21      DS2    GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOS22      DS2    GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOS23      DS2    GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOCS20     IREF_S2 IBIAS  DS2    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOCS21     IREF_S2 IBIAS  DS2    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOCS22     IREF_S2 IBIAS  DS2    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOCS23     IREF_S2 IBIAS  DS2    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

XMOECG0     DECG   GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOCECG0    IREF_ECG IBIAS  DECG   VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

XMOBBI0     DBBI   GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOCBBI0    IREF_BBI IBIAS  DBBI   VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

XMOBBQ0     DBBQ   GB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMOCBBQ0    IREF_BBQ IBIAS  DBBQ   VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
