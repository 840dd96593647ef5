* ==============================================================================
* carrier_source.spice  4-bit commutated carrier current source
* ==============================================================================

.subckt carrier_source RA LA PHC B3 B2 B1 B0 IREF VDD VSS

* ------------------------------------------------------------------------------
* Reference receiver
* ------------------------------------------------------------------------------
* The receiver runs in weak inversion so that IREF sits near 0.5 V at 1.6 V and the
* bias sink stays cascoded. It only scales both polarities, so it takes no part in I+ - I-.
XMREC0      IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 17, L 8: weak inversion, 50 nA each (pfet_01v8 tt table)
XMREC1      IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREC2      IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREC3      IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCOPY0     CN     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of the receiver, 100 nA into the NMOS reference; L 8 keeps gds/ID near 0.004
XMCOPY1     CN     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* NMOS reference, 9 units
* ------------------------------------------------------------------------------
* The resistor drop sets the cascode gate above the mirror gate so the unit drains sit
* near 0.3 V, with margin over Vdsat at every corner.
XRCN       CN     GN     VSS  sky130_fd_pr__res_high_po w=0.35 l=1000  $ about 1 Mohm, 0.1 V at 100 nA
XMNCREF     GN     CN     NREFT  VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gm/ID 22, L 1: weak-inversion cascode at 100 nA (nfet_01v8 tt table)
XMNREF0_0   NREFT  GN     MNREF0_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ unit of three 0.8/16.67 in series, 40 um2, gm/ID 8 at 100 nA (nfet_01v8 tt table, L 16 row scaled to 50)
XMNREF0_1   MNREF0_1 GN     MNREF0_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF0_2   MNREF0_2 GN     MNREF0_3 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF0_3   MNREF0_3 GN     MNREF0_4 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF0_4   MNREF0_4 GN     MNREF0_5 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF0_5   MNREF0_5 GN     MNREF0_6 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF0_6   MNREF0_6 GN     MNREF0_7 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF0_7   MNREF0_7 GN     MNREF0_8 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF0_8   MNREF0_8 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF1_0   NREFT  GN     MNREF1_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF1_1   MNREF1_1 GN     MNREF1_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF1_2   MNREF1_2 GN     MNREF1_3 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF1_3   MNREF1_3 GN     MNREF1_4 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF1_4   MNREF1_4 GN     MNREF1_5 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF1_5   MNREF1_5 GN     MNREF1_6 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF1_6   MNREF1_6 GN     MNREF1_7 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF1_7   MNREF1_7 GN     MNREF1_8 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF1_8   MNREF1_8 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF2_0   NREFT  GN     MNREF2_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF2_1   MNREF2_1 GN     MNREF2_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF2_2   MNREF2_2 GN     MNREF2_3 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF2_3   MNREF2_3 GN     MNREF2_4 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF2_4   MNREF2_4 GN     MNREF2_5 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF2_5   MNREF2_5 GN     MNREF2_6 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF2_6   MNREF2_6 GN     MNREF2_7 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF2_7   MNREF2_7 GN     MNREF2_8 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNREF2_8   MNREF2_8 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18

* ------------------------------------------------------------------------------
* NMOS to PMOS transfer, 12 units and tail of 4 units
* ------------------------------------------------------------------------------
XMNCTR      XP     CN     NTRT   VSS  sky130_fd_pr__nfet_01v8 w=0.75  l=1    ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ cascode at the unit density, 75 nA
XMNTR0_0    NTRT   GN     MNTR0_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ three strings of four units, 75 nA
XMNTR0_1    MNTR0_1 GN     MNTR0_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR0_2    MNTR0_2 GN     MNTR0_3 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR0_3    MNTR0_3 GN     MNTR0_4 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR0_4    MNTR0_4 GN     MNTR0_5 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR0_5    MNTR0_5 GN     MNTR0_6 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR0_6    MNTR0_6 GN     MNTR0_7 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR0_7    MNTR0_7 GN     MNTR0_8 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR0_8    MNTR0_8 GN     MNTR0_9 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR0_9    MNTR0_9 GN     MNTR0_10 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR0_10   MNTR0_10 GN     MNTR0_11 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR0_11   MNTR0_11 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR1_0    NTRT   GN     MNTR1_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR1_1    MNTR1_1 GN     MNTR1_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR1_2    MNTR1_2 GN     MNTR1_3 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR1_3    MNTR1_3 GN     MNTR1_4 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR1_4    MNTR1_4 GN     MNTR1_5 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR1_5    MNTR1_5 GN     MNTR1_6 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR1_6    MNTR1_6 GN     MNTR1_7 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR1_7    MNTR1_7 GN     MNTR1_8 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR1_8    MNTR1_8 GN     MNTR1_9 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR1_9    MNTR1_9 GN     MNTR1_10 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR1_10   MNTR1_10 GN     MNTR1_11 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR1_11   MNTR1_11 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR2_0    NTRT   GN     MNTR2_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR2_1    MNTR2_1 GN     MNTR2_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR2_2    MNTR2_2 GN     MNTR2_3 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR2_3    MNTR2_3 GN     MNTR2_4 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR2_4    MNTR2_4 GN     MNTR2_5 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR2_5    MNTR2_5 GN     MNTR2_6 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR2_6    MNTR2_6 GN     MNTR2_7 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR2_7    MNTR2_7 GN     MNTR2_8 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR2_8    MNTR2_8 GN     MNTR2_9 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR2_9    MNTR2_9 GN     MNTR2_10 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR2_10   MNTR2_10 GN     MNTR2_11 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTR2_11   MNTR2_11 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
* The level-shift tail flows through the PMOS reference as well, so it is a unit
* string like the transfer and the PMOS reference takes exactly 75 + 25 nA.
XMNTAIL_0   GP     GN     MNTAIL_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ one string of four units, 25 nA, drain at GP
XMNTAIL_1   MNTAIL_1 GN     MNTAIL_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTAIL_2   MNTAIL_2 GN     MNTAIL_3 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTAIL_3   MNTAIL_3 GN     MNTAIL_4 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTAIL_4   MNTAIL_4 GN     MNTAIL_5 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTAIL_5   MNTAIL_5 GN     MNTAIL_6 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTAIL_6   MNTAIL_6 GN     MNTAIL_7 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTAIL_7   MNTAIL_7 GN     MNTAIL_8 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTAIL_8   MNTAIL_8 GN     MNTAIL_9 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTAIL_9   MNTAIL_9 GN     MNTAIL_10 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTAIL_10  MNTAIL_10 GN     MNTAIL_11 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNTAIL_11  MNTAIL_11 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNLS       XP     XP     GP     VSS  sky130_fd_pr__nfet_01v8 w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 22, L 2: level shift lifts XP about 0.6 V above GP

* ------------------------------------------------------------------------------
* PMOS reference, 9 units
* ------------------------------------------------------------------------------
XMPCREF     XP     CP     PREFT  VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 16, L 1: weak-inversion cascode at 100 nA (pfet_01v8 tt table)
XMPREF0_0   MPREF0_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18  $ unit of two 1.3/16 in series, 42 um2, gm/ID 7 at 100 nA (pfet_01v8 tt table, L 16 row scaled to 32)
XMPREF0_1   MPREF0_2 GP     MPREF0_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF0_2   MPREF0_3 GP     MPREF0_2 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF0_3   MPREF0_4 GP     MPREF0_3 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF0_4   MPREF0_5 GP     MPREF0_4 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF0_5   PREFT  GP     MPREF0_5 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF1_0   MPREF1_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF1_1   MPREF1_2 GP     MPREF1_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF1_2   MPREF1_3 GP     MPREF1_2 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF1_3   MPREF1_4 GP     MPREF1_3 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF1_4   MPREF1_5 GP     MPREF1_4 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF1_5   PREFT  GP     MPREF1_5 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF2_0   MPREF2_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF2_1   MPREF2_2 GP     MPREF2_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF2_2   MPREF2_3 GP     MPREF2_2 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF2_3   MPREF2_4 GP     MPREF2_3 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF2_4   MPREF2_5 GP     MPREF2_4 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPREF2_5   PREFT  GP     MPREF2_5 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18

* ------------------------------------------------------------------------------
* PMOS cascode bias
* ------------------------------------------------------------------------------
XMPCB_0     PCB_1  CP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.55  l=20   ad=0.1595 as=0.1595 pd=1.68 ps=1.68  $ four 0.55/20 in series, gm/ID 5 at 25 nA: Vsg is a cascode Vsg plus about 0.3 V
XMPCB_1     PCB_2  CP     PCB_1  VDD  sky130_fd_pr__pfet_01v8 w=0.55  l=20   ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMPCB_2     PCB_3  CP     PCB_2  VDD  sky130_fd_pr__pfet_01v8 w=0.55  l=20   ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMPCB_3     CP     CP     PCB_3  VDD  sky130_fd_pr__pfet_01v8 w=0.55  l=20   ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMNCB_0     CP     GN     MNCB_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 25 nA sink
XMNCB_1     MNCB_1 GN     MNCB_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNCB_2     MNCB_2 GN     MNCB_3 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNCB_3     MNCB_3 GN     MNCB_4 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNCB_4     MNCB_4 GN     MNCB_5 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNCB_5     MNCB_5 GN     MNCB_6 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNCB_6     MNCB_6 GN     MNCB_7 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNCB_7     MNCB_7 GN     MNCB_8 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNCB_8     MNCB_8 GN     MNCB_9 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNCB_9     MNCB_9 GN     MNCB_10 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNCB_10    MNCB_10 GN     MNCB_11 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNCB_11    MNCB_11 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18

* ------------------------------------------------------------------------------
* PMOS output units
* ------------------------------------------------------------------------------
XMPO3_0_0   MPO3_0_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_0_1   PD3    GP     MPO3_0_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO2_0_0   MPO2_0_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO2_0_1   PD2    GP     MPO2_0_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_1_0   MPO3_1_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_1_1   PD3    GP     MPO3_1_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO1_0_0   MPO1_0_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO1_0_1   PD1    GP     MPO1_0_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_2_0   MPO3_2_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_2_1   PD3    GP     MPO3_2_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO2_1_0   MPO2_1_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO2_1_1   PD2    GP     MPO2_1_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_3_0   MPO3_3_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_3_1   PD3    GP     MPO3_3_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO0_0_0   MPO0_0_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO0_0_1   PD0    GP     MPO0_0_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_4_0   MPO3_4_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_4_1   PD3    GP     MPO3_4_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO2_2_0   MPO2_2_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO2_2_1   PD2    GP     MPO2_2_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_5_0   MPO3_5_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_5_1   PD3    GP     MPO3_5_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO1_1_0   MPO1_1_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO1_1_1   PD1    GP     MPO1_1_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_6_0   MPO3_6_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_6_1   PD3    GP     MPO3_6_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO2_3_0   MPO2_3_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO2_3_1   PD2    GP     MPO2_3_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_7_0   MPO3_7_1 GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPO3_7_1   PD3    GP     MPO3_7_1 VDD  sky130_fd_pr__pfet_01v8 w=1.3   l=16   ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPOC3_0    PB     CP3    PD3    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC2_0    PB     CP2    PD2    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC3_1    PB     CP3    PD3    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC1_0    PB     CP1    PD1    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC3_2    PB     CP3    PD3    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC2_1    PB     CP2    PD2    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC3_3    PB     CP3    PD3    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC0_0    PB     CP0    PD0    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC3_4    PB     CP3    PD3    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC2_2    PB     CP2    PD2    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC3_5    PB     CP3    PD3    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC1_1    PB     CP1    PD1    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC3_6    PB     CP3    PD3    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC2_3    PB     CP2    PD2    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOC3_7    PB     CP3    PD3    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* NMOS output units
* ------------------------------------------------------------------------------
XMNO3_0_0   ND3    GN     MNO3_0_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_0_1   MNO3_0_1 GN     MNO3_0_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_0_2   MNO3_0_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO2_0_0   ND2    GN     MNO2_0_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO2_0_1   MNO2_0_1 GN     MNO2_0_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO2_0_2   MNO2_0_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_1_0   ND3    GN     MNO3_1_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_1_1   MNO3_1_1 GN     MNO3_1_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_1_2   MNO3_1_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO1_0_0   ND1    GN     MNO1_0_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO1_0_1   MNO1_0_1 GN     MNO1_0_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO1_0_2   MNO1_0_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_2_0   ND3    GN     MNO3_2_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_2_1   MNO3_2_1 GN     MNO3_2_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_2_2   MNO3_2_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO2_1_0   ND2    GN     MNO2_1_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO2_1_1   MNO2_1_1 GN     MNO2_1_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO2_1_2   MNO2_1_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_3_0   ND3    GN     MNO3_3_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_3_1   MNO3_3_1 GN     MNO3_3_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_3_2   MNO3_3_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO0_0_0   ND0    GN     MNO0_0_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO0_0_1   MNO0_0_1 GN     MNO0_0_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO0_0_2   MNO0_0_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_4_0   ND3    GN     MNO3_4_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_4_1   MNO3_4_1 GN     MNO3_4_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_4_2   MNO3_4_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO2_2_0   ND2    GN     MNO2_2_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO2_2_1   MNO2_2_1 GN     MNO2_2_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO2_2_2   MNO2_2_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_5_0   ND3    GN     MNO3_5_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_5_1   MNO3_5_1 GN     MNO3_5_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_5_2   MNO3_5_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO1_1_0   ND1    GN     MNO1_1_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO1_1_1   MNO1_1_1 GN     MNO1_1_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO1_1_2   MNO1_1_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_6_0   ND3    GN     MNO3_6_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_6_1   MNO3_6_1 GN     MNO3_6_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_6_2   MNO3_6_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO2_3_0   ND2    GN     MNO2_3_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO2_3_1   MNO2_3_1 GN     MNO2_3_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO2_3_2   MNO2_3_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_7_0   ND3    GN     MNO3_7_1 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_7_1   MNO3_7_1 GN     MNO3_7_2 VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNO3_7_2   MNO3_7_2 GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.8   l=16.67 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMNOC3_0    NB     CN3    ND3    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC2_0    NB     CN2    ND2    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC3_1    NB     CN3    ND3    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC1_0    NB     CN1    ND1    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC3_2    NB     CN3    ND3    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC2_1    NB     CN2    ND2    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC3_3    NB     CN3    ND3    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC0_0    NB     CN0    ND0    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC3_4    NB     CN3    ND3    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC2_2    NB     CN2    ND2    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC3_5    NB     CN3    ND3    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC1_1    NB     CN1    ND1    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC3_6    NB     CN3    ND3    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC2_3    NB     CN2    ND2    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOC3_7    NB     CN3    ND3    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bit switches on the cascode gates
* ------------------------------------------------------------------------------
* A bit is turned off at its cascode gates, so no switch sits in the output path and
* an off bit draws no current.
XMBI0N      BB0    B0     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI0P      BB0    B0     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSP0       CP0    B0     CP     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUP0       CP0    B0     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0N      CN0    B0     CN     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0P      CN0    BB0    CN     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN0       CN0    BB0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI1N      BB1    B1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI1P      BB1    B1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSP1       CP1    B1     CP     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUP1       CP1    B1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1N      CN1    B1     CN     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1P      CN1    BB1    CN     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN1       CN1    BB1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI2N      BB2    B2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI2P      BB2    B2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSP2       CP2    B2     CP     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUP2       CP2    B2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2N      CN2    B2     CN     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2P      CN2    BB2    CN     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN2       CN2    BB2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI3N      BB3    B3     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI3P      BB3    B3     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSP3       CP3    B3     CP     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUP3       CP3    B3     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN3N      CN3    B3     CN     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN3P      CN3    BB3    CN     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN3       CN3    BB3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Commutation bridge
* ------------------------------------------------------------------------------
XMPHIN      PHCB   PHC    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPHIP      PHCB   PHC    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTRAPN     RA     PHC    PB     VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTRAPP     RA     PHCB   PB     VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTLANN     LA     PHC    NB     VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTLANP     LA     PHCB   NB     VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTLAPN     LA     PHCB   PB     VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTLAPP     LA     PHC    PB     VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTRANN     RA     PHCB   NB     VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTRANP     RA     PHC    NB     VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends carrier_source
