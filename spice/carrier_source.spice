* ==============================================================================
* carrier_source.spice  4-bit commutated carrier current source
* ==============================================================================

* Every mirror unit is one 2 by 20 um device (40 um2) at 100 nA, so a unit, a
* reference and a transfer are the same device and their ratio is a count. The
* model has no bin above L = 20 um, which sets the unit's shape.
*
* Parallel units on the same nets are one instance with m and mult both set to
* the count. m multiplies the device, and the kit divides its threshold
* mismatch by sqrt(mult), so the instance keeps the spread of its separate
* units (one shared draw with m alone would be sqrt(count) too wide).
.subckt carrier_source RA LA PHC B3 B2 B1 B0 IREF VDD VSS

* ------------------------------------------------------------------------------
* Reference receiver
* ------------------------------------------------------------------------------
* The receiver only scales both polarities, so it takes no part in I+ - I-.
XMREC       IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4  mult=4   $ gm/ID 15, L 20: weak inversion, 50 nA a unit, 80 um2 against the carrier's flicker noise
XMCOPY      CN     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16  $ sixteen receiver units, 800 nA into the NMOS reference; a wider device falls in another model bin

* ------------------------------------------------------------------------------
* NMOS reference, 8 units
* ------------------------------------------------------------------------------
* The resistor drop sets the cascode gates 0.2 V above the mirror gate, so every
* unit drain sits near 0.2 V, above Vdsat at every corner.
XRCN       CN     GN     VSS  sky130_fd_pr__res_high_po w=0.35 l=250  $ about 250 kohm, 0.2 V at 800 nA
XMNCREF     GN     CN     NREFT  VSS  sky130_fd_pr__nfet_01v8 w=8     l=1     ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 22, L 1: weak-inversion cascode, eight unit cascodes (nfet_01v8 tt table)
XMNREF      NREFT  GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8  mult=8   $ unit: 2/20, 40 um2, gm/ID 15 at 100 nA (nfet_01v8 tt table, L 16 row)

* ------------------------------------------------------------------------------
* NMOS to PMOS transfer, 7 units and a tail of 1
* ------------------------------------------------------------------------------
* The PMOS reference carries the transfer and the tail, 8 units in all. The
* level shift lifts XP about 0.6 V above GP, so the transfer cascode keeps its
* VDS at 1.6 V, and the tail's drop across XRCP sets the PMOS cascode gate.
XMNCTR      XP     CN     NTRT   VSS  sky130_fd_pr__nfet_01v8 w=7     l=1     ad=2.03 as=2.03 pd=14.58 ps=14.58  $ seven unit cascodes
XMNTR       NTRT   GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7  mult=7
XMNLS       XP     XP     GP     VSS  sky130_fd_pr__nfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 22, L 2: level shift
XRCP       GP     CP     VSS  sky130_fd_pr__res_high_po w=0.35 l=1000  $ about 1 Mohm, 0.1 V at 100 nA
XMNTAIL     CP     GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit; its drain sits at CP, 0.25 V or more

* ------------------------------------------------------------------------------
* PMOS reference, 8 units
* ------------------------------------------------------------------------------
XMPCREF     XP     CP     PREFT  VDD  sky130_fd_pr__pfet_01v8 w=16    l=1     ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 16, L 1: weak-inversion cascode, eight unit cascodes (pfet_01v8 tt table)
XMPREF      PREFT  GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=20    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8  mult=8   $ unit: 2/20, 40 um2, gm/ID 10 at 100 nA (pfet_01v8 tt table, L 16 row)

* ------------------------------------------------------------------------------
* PMOS output units
* ------------------------------------------------------------------------------
* The units of the four bits are drawn in a common-centroid row: 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3
XMPO3       PD3    GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=20    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8  mult=8
XMPO2       PD2    GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=20    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4  mult=4
XMPO1       PD1    GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=20    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2  mult=2
XMPO0       PD0    GP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=20    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  mult=1
XMPOC3      PB     CP3    PD3    VDD  sky130_fd_pr__pfet_01v8 w=16    l=1     ad=4.64 as=4.64 pd=32.58 ps=32.58  $ one 2/1 unit cascode per output unit
XMPOC2      PB     CP2    PD2    VDD  sky130_fd_pr__pfet_01v8 w=8     l=1     ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPOC1      PB     CP1    PD1    VDD  sky130_fd_pr__pfet_01v8 w=4     l=1     ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOC0      PB     CP0    PD0    VDD  sky130_fd_pr__pfet_01v8 w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* NMOS output units
* ------------------------------------------------------------------------------
XMNO3       ND3    GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8  mult=8
XMNO2       ND2    GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4  mult=4
XMNO1       ND1    GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2  mult=2
XMNO0       ND0    GN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=20    ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  mult=1
XMNOC3      NB     CN3    ND3    VSS  sky130_fd_pr__nfet_01v8 w=8     l=1     ad=2.32 as=2.32 pd=16.58 ps=16.58  $ one 1/1 unit cascode per output unit
XMNOC2      NB     CN2    ND2    VSS  sky130_fd_pr__nfet_01v8 w=4     l=1     ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNOC1      NB     CN1    ND1    VSS  sky130_fd_pr__nfet_01v8 w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNOC0      NB     CN0    ND0    VSS  sky130_fd_pr__nfet_01v8 w=1     l=1     ad=0.29 as=0.29 pd=2.58 ps=2.58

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
