* ==============================================================================
* preamp_stage2.spice  second preamplifier stage, gain 10, two-stage OTA
* ==============================================================================
.subckt preamp_stage2 INP INN OUTP OUTN VCM PH1 PH2 SETTLE IREF VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xpref     IREF    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ gm/ID 17, L 2, 200 nA reference diode (pfet_01v8_lvt tt table)
* every lvt mirror device is 7.5 um or wider, so all of them fall in one model bin
xpnref1   nref1   IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ stacked pair, 100 nA
xpnref2   nref    IREF    nref1   VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnref     nref    nref    VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 13, L 8 (nfet_01v8 tt table)
xncp      vcp     nref    VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcpd     vcp     vcp     VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 9, L 4: about 0.16 V across the top sources (pfet_01v8_lvt tt table)
xpcn1     vcn1    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpcn2     vcn     IREF    vcn1    VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xncnd     vcn     vcn     VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 12, L 16: about 0.15 V across the sinks (nfet_01v8 tt table)

* settle complement
xsinvn    settleb SETTLE  VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsinvp    settleb SETTLE  VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* An lvt pair at gm/ID 8 to 10 leaves its tail no headroom at 1.6 V with VCM at
* 0.8 V, so a weak-inversion pair is degenerated instead. This keeps the 72 mV
* virtual-ground step at each carrier edge in the linear range.
xptaila0  sa      IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=56.25 l=2 ad=16.3125 as=16.3125 pd=113.08 ps=113.08 $ gm/ID 17, L 2, 1.5 uA a side (pfet_01v8_lvt tt table)
xptailb0  sb      IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=56.25 l=2 ad=16.3125 as=16.3125 pd=113.08 ps=113.08
xrdeg     sa      sb      VSS   sky130_fd_pr__res_high_po w=0.35 l=75 $ about 70 kohm, halves the pair's gm
xina0     fa      ga      sa      sa    sky130_fd_pr__pfet_01v8_lvt w=21.5 l=1 ad=6.235 as=6.235 pd=43.58 ps=43.58 $ gm/ID 19, L 1 (pfet_01v8_lvt tt table)
xina1     fa      ga      sa      sa    sky130_fd_pr__pfet_01v8_lvt w=21.5 l=1 ad=6.235 as=6.235 pd=43.58 ps=43.58
xinb0     fb      gb      sb      sb    sky130_fd_pr__pfet_01v8_lvt w=21.5 l=1 ad=6.235 as=6.235 pd=43.58 ps=43.58
xinb1     fb      gb      sb      sb    sky130_fd_pr__pfet_01v8_lvt w=21.5 l=1 ad=6.235 as=6.235 pd=43.58 ps=43.58

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
xnsinka0  fa      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ gm/ID 20, L 2: twelve units of the CMFB diode, 2.4 uA (nfet_01v8 tt table)
xnsinka1  fa      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinka2  fa      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinka3  fa      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinka4  fa      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinka5  fa      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinka6  fa      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinka7  fa      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinka8  fa      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinka9  fa      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinka10 fa      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinka11 fa      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xncasa    ya      vcn     fa      VSS   sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 23, L 1 (nfet_01v8 tt table)
xpcasa    ya      vcp     ta      VDD   sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ gm/ID 15, L 2 (pfet_01v8_lvt tt table)
xpsrca    ta      IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=33.75 l=2 ad=9.7875 as=9.7875 pd=68.08 ps=68.08 $ gm/ID 17, L 2, 0.9 uA (pfet_01v8_lvt tt table)
xnsinkb0  fb      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinkb1  fb      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinkb2  fb      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinkb3  fb      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinkb4  fb      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinkb5  fb      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinkb6  fb      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinkb7  fb      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinkb8  fb      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinkb9  fb      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinkb10 fb      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xnsinkb11 fb      vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xncasb    yb      vcn     fb      VSS   sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcasb    yb      vcp     tb      VDD   sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpsrcb    tb      IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=33.75 l=2 ad=9.7875 as=9.7875 pd=68.08 ps=68.08

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* The demodulators chop the ECG into the baseband prefilters, so each output
* carries about 5 Mohm at 20 Hz. A single stage held to 28 kHz has a loop gain
* near 5 into that load and loses 1.4 dB, so a common-source stage follows the
* cascodes. Each side crosses over: ya drives OUTP and yb drives OUTN.
xpouta    OUTP    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 1.2 uA (pfet_01v8_lvt tt table)
xnouta    OUTP    ya      VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ gm/ID 15, L 1, ya near 0.68 V (nfet_01v8 tt table)
xpoutb    OUTN    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58
xnoutb    OUTN    yb      VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* Cc returns to the cascode sources, not to ya and yb, so there is no
* right-half-plane zero near the common-mode crossover.
xccp      OUTP    fa      sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5 $ 4.7 pF, closed-loop bandwidth near 40 kHz
xccn      OUTN    fb      sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5

* Above gm_cas/Cc (about 0.65 MHz) Cc ties fa to the output, so the cascode
* current follows the output and a purely capacitive ya would integrate it a
* second time. The RC network makes ya resistive from about 80 kHz, so the
* loop through Cc, the cascode and the output device integrates once through
* its crossover near 10 MHz. R sets that crossover, gm_cas gm_out R / Cout,
* and with ya's own 60 fF a pole near 8 MHz.
xrza      ya      za      VSS   sky130_fd_pr__res_high_po w=0.35 l=330 $ about 330 kohm
xcza      za      VSS     sky130_fd_pr__cap_mim_m3_1 w=54.4 l=54.4 $ 6 pF, RC zero near 80 kHz
xrzb      yb      zb      VSS   sky130_fd_pr__res_high_po w=0.35 l=330
xczb      zb      VSS     sky130_fd_pr__cap_mim_m3_1 w=54.4 l=54.4

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* The output common mode is sensed by two 0.2 pF capacitors, which stay linear at any
* differential swing. Back-to-back pseudo-resistors set the sense node's DC level.
xcsensp   OUTP    cms     sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xcsensn   OUTN    cms     sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xrcmp1    OUTP    mcp     mcp     mcp   sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrcmp2    cms     mcp     mcp     mcp   sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrcmn1    OUTN    mcn     mcn     mcn   sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrcmn2    cms     mcn     mcn     mcn   sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SETTLE clears both sense capacitors, so the sense node starts at the output level
xcmsetpn  cms     SETTLE  OUTP    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmsetpp  cms     settleb OUTP    VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmsetnn  cms     SETTLE  OUTN    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmsetnp  cms     settleb OUTN    VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Each CMFB device has its own 200 nA tail and the two sources are joined by
* 1 Mohm, so the pair stays linear over about 0.2 V of common-mode error. A pair
* that steers fully within 0.1 V let a common-mode kick grow into a limit cycle
* through the cascode nodes' RC networks.
xcmtaila  cmta    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 200 nA
xcmtailb  cmtb    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrcmdeg   cmta    cmtb    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 Mohm, gm R/2 near 1.5
* The output stage inverts, so the sensed side drives the diode.
xcmsens   vcmfb   cms     cmta    cmta  sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 15, L 2, keeps the tail in saturation at 1.6 V (pfet_01v8_lvt tt table)
xcmref    cmdump  VCM     cmtb    cmtb  sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The diode is cascoded like the sinks, so that it sees their drain voltage and
* the pair balances at the designed current. The dump side matches it.
xncmd     cmx     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ one 200 nA unit
xncmc     vcmfb   vcn     cmx     VSS   sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xncmdump  dumpx   cmdump  VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.04 l=2 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xncmdumpc cmdump  vcn     dumpx   VSS   sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------
* Cin is ten Cf units per side
xcina0    INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit
xcina1    INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina2    INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina3    INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina4    INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina5    INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina6    INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina7    INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina8    INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina9    INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb0    INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb1    INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb2    INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb3    INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb4    INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb5    INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb6    INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb7    INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb8    INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb9    INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfa      ga      OUTN    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfb      gb      OUTP    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* bias resistors and settle switches
* Every switch on ga and gb is a transmission gate of equal N and P devices,
* so their junction leakage into these high-impedance nodes cancels to first order.
xsca      ga      OUTN    PH1 PH2 VDD VSS sc_resistor
xscb      gb      OUTP    PH1 PH2 VDD VSS sc_resistor
xsetan    ga      SETTLE  OUTN    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetap    ga      settleb OUTN    VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetbn    gb      SETTLE  OUTP    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetbp    gb      settleb OUTP    VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends preamp_stage2
