* ==============================================================================
* baseband_lpf.spice  30 Hz unity-gain gm-C low-pass, respiration path
* ==============================================================================
* Each side is a follower whose OTA compares 1:8 capacitive copies of its input
* and output, each copy held at the DC level of its own undivided node by a
* pseudo-resistor. While SETTLE is high 29 more tail units are switched in, so
* the follower runs thirty times faster and precharges to the baseline.
.subckt baseband_lpf INP INN OUTP OUTN SETTLE IREF VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* gm/ID 20, L 8: five units hold the 50 nA reference (pfet_01v8 tt table)
xpref0    IREF    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpref1    IREF    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpref2    IREF    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpref3    IREF    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpref4    IREF    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one unit, 10 nA
xpcopy    nbias   IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four units, so each tail unit carries 2.5 nA
xnbias0   nbias   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbias1   nbias   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbias2   nbias   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbias3   nbias   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 24, L 16: cascode bias diode, one 5 nA mirror unit (pfet_01v8 tt table)
xpcasd    pcas    pcas    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcasi    pcas    nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* P side
* ------------------------------------------------------------------------------
* 1:8 attenuators, 0.5 pF over 3.5 pF
xcinp     INP     ainp    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcinpb    ainp    VSS     sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8
xcoutp    OUTP    aoutp   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcoutpb   aoutp   VSS     sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8

* pseudo-resistors, wells at the midpoint so the attenuated node's junctions sit at zero bias
xrinp1    INP     minp    minp    minp  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinp2    ainp    minp    minp    minp  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xroutp1   OUTP    moutp   moutp   moutp sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xroutp2   aoutp   moutp   moutp   moutp sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gm/ID 24, L 8: one mirror unit (nfet_01v8 tt table)
xtailp    tailp   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* settle boost units, each switched in by SETTLE
xboostp0  bswp0   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp0    tailp   SETTLE  bswp0   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp1  bswp1   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp1    tailp   SETTLE  bswp1   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp2  bswp2   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp2    tailp   SETTLE  bswp2   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp3  bswp3   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp3    tailp   SETTLE  bswp3   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp4  bswp4   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp4    tailp   SETTLE  bswp4   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp5  bswp5   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp5    tailp   SETTLE  bswp5   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp6  bswp6   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp6    tailp   SETTLE  bswp6   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp7  bswp7   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp7    tailp   SETTLE  bswp7   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp8  bswp8   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp8    tailp   SETTLE  bswp8   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp9  bswp9   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp9    tailp   SETTLE  bswp9   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp10 bswp10  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp10   tailp   SETTLE  bswp10  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp11 bswp11  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp11   tailp   SETTLE  bswp11  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp12 bswp12  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp12   tailp   SETTLE  bswp12  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp13 bswp13  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp13   tailp   SETTLE  bswp13  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp14 bswp14  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp14   tailp   SETTLE  bswp14  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp15 bswp15  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp15   tailp   SETTLE  bswp15  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp16 bswp16  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp16   tailp   SETTLE  bswp16  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp17 bswp17  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp17   tailp   SETTLE  bswp17  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp18 bswp18  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp18   tailp   SETTLE  bswp18  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp19 bswp19  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp19   tailp   SETTLE  bswp19  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp20 bswp20  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp20   tailp   SETTLE  bswp20  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp21 bswp21  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp21   tailp   SETTLE  bswp21  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp22 bswp22  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp22   tailp   SETTLE  bswp22  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp23 bswp23  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp23   tailp   SETTLE  bswp23  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp24 bswp24  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp24   tailp   SETTLE  bswp24  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp25 bswp25  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp25   tailp   SETTLE  bswp25  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp26 bswp26  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp26   tailp   SETTLE  bswp26  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp27 bswp27  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp27   tailp   SETTLE  bswp27  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp28 bswp28  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp28   tailp   SETTLE  bswp28  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 25, L 1: weak inversion, VGS near 0.45 V for input headroom (nfet_01v8 tt table)
xinp1     cp1     ainp    tailp   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp2     cp2     aoutp   tailp   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes, 32 times the pair's W/L so it keeps about 0.1 V of VDS. Each is split in two halves gated by both inputs, so the gate-drain coupling from OUT reaches both attenuators equally and the divider ratios stay matched.
xcasp1a   dp1     ainp    cp1     VSS   sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasp1b   dp1     aoutp   cp1     VSS   sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasp2a   OUTP    ainp    cp2     VSS   sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasp2b   OUTP    aoutp   cp2     VSS   sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bump arm at twice the outer W/L, beta = 2 cancels the cubic term
xbumpp1   bumpp   ainp    tailp   VSS   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbumpp2   VDD     aoutp   bumpp   VSS   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 20, L 8: mirror load (pfet_01v8 tt table)
xloadp1   dp1     dp1     VDD     VDD   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadp2   pcp     dp1     VDD     VDD   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output cascode, 600 times the bias diode's W/L so the load keeps about 0.2 V
xpcasp    OUTP    pcas    pcp     VDD   sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* integrating capacitor, corner = gm / (8 C)
xcloadp   OUTP    VSS     sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7

* ------------------------------------------------------------------------------
* N side
* ------------------------------------------------------------------------------
xcinn     INN     ainn    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcinnb    ainn    VSS     sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8
xcoutn    OUTN    aoutn   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcoutnb   aoutn   VSS     sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8

xrinn1    INN     minn    minn    minn  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinn2    ainn    minn    minn    minn  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xroutn1   OUTN    moutn   moutn   moutn sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xroutn2   aoutn   moutn   moutn   moutn sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xtailn    tailn   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn0  bswn0   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn0    tailn   SETTLE  bswn0   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn1  bswn1   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn1    tailn   SETTLE  bswn1   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn2  bswn2   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn2    tailn   SETTLE  bswn2   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn3  bswn3   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn3    tailn   SETTLE  bswn3   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn4  bswn4   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn4    tailn   SETTLE  bswn4   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn5  bswn5   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn5    tailn   SETTLE  bswn5   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn6  bswn6   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn6    tailn   SETTLE  bswn6   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn7  bswn7   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn7    tailn   SETTLE  bswn7   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn8  bswn8   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn8    tailn   SETTLE  bswn8   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn9  bswn9   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn9    tailn   SETTLE  bswn9   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn10 bswn10  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn10   tailn   SETTLE  bswn10  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn11 bswn11  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn11   tailn   SETTLE  bswn11  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn12 bswn12  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn12   tailn   SETTLE  bswn12  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn13 bswn13  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn13   tailn   SETTLE  bswn13  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn14 bswn14  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn14   tailn   SETTLE  bswn14  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn15 bswn15  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn15   tailn   SETTLE  bswn15  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn16 bswn16  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn16   tailn   SETTLE  bswn16  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn17 bswn17  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn17   tailn   SETTLE  bswn17  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn18 bswn18  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn18   tailn   SETTLE  bswn18  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn19 bswn19  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn19   tailn   SETTLE  bswn19  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn20 bswn20  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn20   tailn   SETTLE  bswn20  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn21 bswn21  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn21   tailn   SETTLE  bswn21  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn22 bswn22  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn22   tailn   SETTLE  bswn22  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn23 bswn23  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn23   tailn   SETTLE  bswn23  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn24 bswn24  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn24   tailn   SETTLE  bswn24  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn25 bswn25  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn25   tailn   SETTLE  bswn25  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn26 bswn26  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn26   tailn   SETTLE  bswn26  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn27 bswn27  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn27   tailn   SETTLE  bswn27  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn28 bswn28  nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn28   tailn   SETTLE  bswn28  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinn1     cn1     ainn    tailn   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn2     cn2     aoutn   tailn   VSS   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasn1a   dn1     ainn    cn1     VSS   sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasn1b   dn1     aoutn   cn1     VSS   sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasn2a   OUTN    ainn    cn2     VSS   sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasn2b   OUTN    aoutn   cn2     VSS   sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbumpn1   bumpn   ainn    tailn   VSS   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbumpn2   VDD     aoutn   bumpn   VSS   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn1   dn1     dn1     VDD     VDD   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn2   pcn     dn1     VDD     VDD   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcasn    OUTN    pcas    pcn     VDD   sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

xcloadn   OUTN    VSS     sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7

.ends baseband_lpf
