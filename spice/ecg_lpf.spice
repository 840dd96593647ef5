* ==============================================================================
* ecg_lpf.spice  150 Hz unity-gain gm-C low-pass, ECG path
* ==============================================================================
* Each side is a follower whose OTA compares 1:4 capacitive copies of its input
* and output, so the carrier reaching the OTA is divided by four. Each copy is
* held at the DC level of its own undivided node by a pseudo-resistor, so DC
* passes at unity. The two attenuators of a side must stay identical, because
* between the pseudo-resistor corner and the filter corner the gain is their ratio.
.subckt ecg_lpf INP INN OUTP OUTN SETTLE IREF VDD VSS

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
* two units, so each tail unit carries 5 nA
xnbias0   nbias   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbias1   nbias   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 24, L 16: cascode bias diode, one 5 nA mirror unit (pfet_01v8 tt table)
xpcasd    pcas    pcas    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcasi    pcas    nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* settle complement
xsinvn    settleb SETTLE  VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsinvp    settleb SETTLE  VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* P side
* ------------------------------------------------------------------------------
* 1:4 attenuators, 0.5 pF over 1.5 pF
xcinp     INP     ainp    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcinpb    ainp    VSS     sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcoutp    OUTP    aoutp   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcoutpb   aoutp   VSS     sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* pseudo-resistors, wells at the midpoint so the attenuated node's junctions sit at zero bias
xrinp1    INP     minp    minp    minp  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinp2    ainp    minp    minp    minp  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xroutp1   OUTP    moutp   moutp   moutp sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xroutp2   aoutp   moutp   moutp   moutp sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SETTLE ties each attenuated node to its undivided node. From power-up the
* pseudo-resistors alone would take seconds to bring them to their DC level.
xsainpn   ainp    SETTLE  INP     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsainpp   ainp    settleb INP     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaoutpn  aoutp   SETTLE  OUTP    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaoutpp  aoutp   settleb OUTP    VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gm/ID 24, L 8: one mirror unit (nfet_01v8 tt table)
xtailp    tailp   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

* integrating capacitor, corner = gm / (4 C)
xcloadp   OUTP    VSS     sky130_fd_pr__cap_mim_m3_1 w=73 l=73

* ------------------------------------------------------------------------------
* N side
* ------------------------------------------------------------------------------
xcinn     INN     ainn    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcinnb    ainn    VSS     sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcoutn    OUTN    aoutn   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcoutnb   aoutn   VSS     sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

xrinn1    INN     minn    minn    minn  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinn2    ainn    minn    minn    minn  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xroutn1   OUTN    moutn   moutn   moutn sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xroutn2   aoutn   moutn   moutn   moutn sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xsainnn   ainn    SETTLE  INN     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsainnp   ainn    settleb INN     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaoutnn  aoutn   SETTLE  OUTN    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaoutnp  aoutn   settleb OUTN    VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xtailn    tailn   nbias   VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

xcloadn   OUTN    VSS     sky130_fd_pr__cap_mim_m3_1 w=73 l=73

.ends ecg_lpf
