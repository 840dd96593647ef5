* ==============================================================================
* baseband_lpf.spice  100 Hz unity-gain gm-C low-pass, respiration path
* ==============================================================================
* Each side is a passive 1.6 kHz RC followed by a gm-C follower built on a
* wide-linear-range OTA (bump arm). The RC takes out the demodulator's dips at
* each carrier edge and most of the chopped ECG, so the OTA compares its
* filtered input and its output directly, with no attenuators and no
* pseudo-resistors. While SETTLE is high two 10 nA units join each 1.7 nA tail,
* so the follower runs about twelve times faster and precharges to the baseline.
* The demodulated baseline puts the two sides up to 0.25 V either side of VCM,
* so an input can sit at 0.55 V at 1.6 V and 0 C. The pair is therefore PMOS
* lvt, which reaches below that with its tail still in saturation.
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
* one unit, 10 nA, into the cascode bias diode
xpcopy    ncas    IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 24, L 16: NMOS cascode bias diode (nfet_01v8 tt table)
xncasd    ncas    ncas    VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* settle complement
xsinvn    settleb SETTLE  VSS     VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsinvp    settleb SETTLE  VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* P side
* ------------------------------------------------------------------------------
* input low-pass, ten segments of about 1 Mohm into 10 pF
xrfp0     INP     rfp1    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp1     rfp1    rfp2    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp2     rfp2    rfp3    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp3     rfp3    rfp4    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp4     rfp4    rfp5    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp5     rfp5    rfp6    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp6     rfp6    rfp7    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp7     rfp7    rfp8    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp8     rfp8    rfp9    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfp9     rfp9    fp      VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xcfp      fp      VSS     sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* gm/ID 20, L 8: tail of six units in series, 1.7 nA (pfet_01v8 tt table)
xtailp0   tp1     IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailp1   tp2     IREF    tp1     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailp2   tp3     IREF    tp2     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailp3   tp4     IREF    tp3     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailp4   tp5     IREF    tp4     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailp5   tailp   IREF    tp5     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* settle boost, two 10 nA units switched in by SETTLE
xboostp0  bp0     IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp0    tailp   settleb bp0     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostp1  bp1     IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswp1    tailp   settleb bp1     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 25, L 4: weak inversion, VSG near 0.37 V at slow so the input reaches 1.1 V
* at 1.6 V; 32 um2 a device for flicker noise (pfet_01v8_lvt slow table)
xinp1     cp1     fp      tailp   VDD   sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp2     cp2     OUTP    tailp   VDD   sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascodes, 16 times the pair's W/L so it keeps about 0.1 V of VDS, each split in
* two halves gated by both inputs so that both inputs carry the same load
xcasp1a   dp1     fp      cp1     VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasp1b   dp1     OUTP    cp1     VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasp2a   OUTP    fp      cp2     VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasp2b   OUTP    OUTP    cp2     VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bump arm at twice the outer W/L, beta = 2 cancels the cubic term
xbumpp1   bumpp   fp      tailp   VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbumpp2   VSS     OUTP    bumpp   VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gm/ID 24, L 16: mirror load, 32 um2 a device for flicker noise (nfet_01v8 tt table)
xloadp1   dp1     dp1     VSS     VSS   sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadp2   ncp     dp1     VSS     VSS   sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output cascode, 600 times the bias diode's W/L
xncasp    OUTP    ncas    ncp     VSS   sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* integrating capacitor, corner = gm / C, two 14 pF units
xcloadp0  OUTP    VSS     sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7
xcloadp1  OUTP    VSS     sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7

* ------------------------------------------------------------------------------
* N side
* ------------------------------------------------------------------------------
xrfn0     INN     rfn1    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn1     rfn1    rfn2    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn2     rfn2    rfn3    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn3     rfn3    rfn4    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn4     rfn4    rfn5    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn5     rfn5    rfn6    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn6     rfn6    rfn7    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn7     rfn7    rfn8    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn8     rfn8    rfn9    VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn9     rfn9    fn      VSS   sky130_fd_pr__res_high_po w=0.35 l=1000
xcfn      fn      VSS     sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

xtailn0   tn1     IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailn1   tn2     IREF    tn1     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailn2   tn3     IREF    tn2     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailn3   tn4     IREF    tn3     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailn4   tn5     IREF    tn4     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailn5   tailn   IREF    tn5     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn0  bn0     IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn0    tailn   settleb bn0     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboostn1  bn1     IREF    VDD     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbswn1    tailn   settleb bn1     VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinn1     cn1     fn      tailn   VDD   sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn2     cn2     OUTN    tailn   VDD   sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasn1a   dn1     fn      cn1     VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasn1b   dn1     OUTN    cn1     VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasn2a   OUTN    fn      cn2     VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasn2b   OUTN    OUTN    cn2     VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbumpn1   bumpn   fn      tailn   VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbumpn2   VSS     OUTN    bumpn   VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xloadn1   dn1     dn1     VSS     VSS   sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadn2   ncn     dn1     VSS     VSS   sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasn    OUTN    ncas    ncn     VSS   sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

xcloadn0  OUTN    VSS     sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7
xcloadn1  OUTN    VSS     sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7

.ends baseband_lpf
