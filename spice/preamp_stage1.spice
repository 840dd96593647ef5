* ==============================================================================
* preamp_stage1.spice  first preamplifier stage, gain 10
* ==============================================================================
.subckt preamp_stage1 INP INN OUTP OUTN VCM PH1 PH2 SETTLE IREF VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xpref     IREF    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ gm/ID 17, L 2, 200 nA reference diode (pfet_01v8_lvt tt table)
* every lvt mirror device is 7.5 um or wider, so all of them fall in one model bin
xpnref1   nref1   IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ stacked pair, 100 nA
xpnref2   nref    IREF    nref1   VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnref     nref    nref    VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 13, L 8 (nfet_01v8 tt table)
xncp      vcp     nref    VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcpd     vcp     vcp     VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 7, L 8: about 0.22 V across the top sources (pfet_01v8_lvt tt table)
xpcn      vcn     IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 200 nA
* W 0.42 at L 20 falls in a bin whose pclm turns negative at ss, so the diode
* is a string of 0.6 by 16 um devices
xncnd1     vcn     vcn     cnd1    VSS   sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ gm/ID 5 as a 0.6 by 64 um string at 200 nA: about 0.42 V across the series sinks (nfet_01v8 tt table)
xncnd2     cnd1    vcn     cnd2    VSS   sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
xncnd3     cnd2    vcn     cnd3    VSS   sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
xncnd4     cnd3    vcn     VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78

* settle complement
xsinvn    settleb SETTLE  VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsinvp    settleb SETTLE  VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
xptail0    tail    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ gm/ID 17, L 2, 10 uA in all (pfet_01v8_lvt tt table)
xptail1    tail    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58
xptail2    tail    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58
xptail3    tail    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58
xptail4    tail    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58
xina0      fa      ga      tail    tail  sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ gm/ID 22, L 0.5, 5 uA a side, 400 um2 a side for flicker (pfet_01v8_lvt tt table)
xina1      fa      ga      tail    tail  sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
xina2      fa      ga      tail    tail  sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
xina3      fa      ga      tail    tail  sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
xinb0      fb      gb      tail    tail  sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
xinb1      fb      gb      tail    tail  sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
xinb2      fb      gb      tail    tail  sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
xinb3      fb      gb      tail    tail  sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
* Each sink unit is two 1.2 by 16 um devices in series, which halves its gm and
* doubles its area against one device. The cascode bias leaves about 0.42 V
* across the unit, so it stays saturated.
xnsinka0_1 fa      vcmfb   ma0     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 5 as a 1.2 by 32 um unit, eight units of the CMFB diode, 5.8 uA; low gm for low noise (nfet_01v8 tt table)
xnsinka0_2 ma0     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka1_1 fa      vcmfb   ma1     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka1_2 ma1     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka2_1 fa      vcmfb   ma2     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka2_2 ma2     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka3_1 fa      vcmfb   ma3     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka3_2 ma3     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka4_1 fa      vcmfb   ma4     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka4_2 ma4     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka5_1 fa      vcmfb   ma5     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka5_2 ma5     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka6_1 fa      vcmfb   ma6     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka6_2 ma6     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka7_1 fa      vcmfb   ma7     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinka7_2 ma7     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xncasa     OUTN    vcn     fa      VSS   sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 25, L 4, 64 um2 for flicker (nfet_01v8 tt table)
xpcasa    OUTN    vcp     ta      VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ gm/ID 15, L 2 (pfet_01v8_lvt tt table)
xpsrca    ta      IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=18.75 l=2 ad=5.4375 as=5.4375 pd=38.08 ps=38.08 $ gm/ID 17, L 2, 0.5 uA (pfet_01v8_lvt tt table)
xnsinkb0_1 fb      vcmfb   mb0     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb0_2 mb0     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb1_1 fb      vcmfb   mb1     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb1_2 mb1     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb2_1 fb      vcmfb   mb2     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb2_2 mb2     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb3_1 fb      vcmfb   mb3     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb3_2 mb3     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb4_1 fb      vcmfb   mb4     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb4_2 mb4     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb5_1 fb      vcmfb   mb5     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb5_2 mb5     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb6_1 fb      vcmfb   mb6     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb6_2 mb6     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb7_1 fb      vcmfb   mb7     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsinkb7_2 mb7     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xncasb     OUTP    vcn     fb      VSS   sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpcasb    OUTP    vcp     tb      VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpsrcb    tb      IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=18.75 l=2 ad=5.4375 as=5.4375 pd=38.08 ps=38.08

* bandwidth-setting load
xcloadp   OUTP    VSS     sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.3 pF, sets the closed-loop bandwidth with the stage-2 input
xcloadn   OUTN    VSS     sky130_fd_pr__cap_mim_m3_1 w=60 l=60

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
xcmtail   cmt     IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 200 nA: half the CMFB gain, for the slower sink-gate pole
xcmsens   cmdump  cms     cmt     cmt   sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 15, L 2, keeps the tail in saturation at 1.6 V (pfet_01v8_lvt tt table)
xcmref    vcmfb   VCM     cmt     cmt   sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The diode is cascoded like the sinks, so that it sees their drain voltage and
* the pair balances at the designed current. The dump side matches it.
* A fixed 600 nA into the diode lowers its impedance, which keeps the
* sink-gate pole above the loop's crossover with long, quiet sinks.
xcmextra  vcmfb   IREF    VDD     VDD   sky130_fd_pr__pfet_01v8_lvt w=22.5 l=2 ad=6.525 as=6.525 pd=45.58 ps=45.58
xncmd_1    cmx     vcmfb   cmm     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ one 700 nA unit
xncmd_2    cmm     vcmfb   VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xncmc      vcmfb   vcn     cmx     VSS   sky130_fd_pr__nfet_01v8 w=22.4 l=4 ad=6.496 as=6.496 pd=45.38 ps=45.38
xncmdump_1 dumpx   cmdump  dumpm   VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xncmdump_2 dumpm   cmdump  VSS     VSS   sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xncmdumpc  cmdump  vcn     dumpx   VSS   sky130_fd_pr__nfet_01v8 w=22.4 l=4 ad=6.496 as=6.496 pd=45.38 ps=45.38

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------
* Cf is two 1 pF units per side: the drawn SC cells move about twice the
* schematic cell's charge per volt, and one unit left the high-pass at 1.3 Hz
* (design note 3.8). Cin is twenty units, ten times Cf, for a gain of 10.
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
xcina10   INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina11   INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina12   INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina13   INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina14   INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina15   INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina16   INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina17   INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina18   INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcina19   INP     ga      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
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
xcinb10   INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb11   INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb12   INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb13   INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb14   INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb15   INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb16   INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb17   INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb18   INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcinb19   INN     gb      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfa0     ga      OUTN    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfa1     ga      OUTN    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfb0     gb      OUTP    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfb1     gb      OUTP    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* bias resistors and settle switches
* Every switch on ga and gb is a transmission gate of equal N and P devices,
* so their junction leakage into these high-impedance nodes cancels to first order.
xsca      ga      OUTN    PH1 PH2 VDD VSS sc_resistor
xscb      gb      OUTP    PH1 PH2 VDD VSS sc_resistor
xsetan    ga      SETTLE  OUTN    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetap    ga      settleb OUTN    VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetbn    gb      SETTLE  OUTP    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetbp    gb      settleb OUTP    VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends preamp_stage1
