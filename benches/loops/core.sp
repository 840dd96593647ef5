loops core: the analog core with every amplifier's output devices broken
* ==============================================================================
* core.sp  analog core held for the loop-gain runs
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/loops_cells.spice
.include $ROOT/spice/devla.spice
.include $ROOT/benches/dc_path.spice
.include $ROOT/benches/body_model.spice

* rshunt gives the held SC resistors' middle nodes a DC path, as in the noise bench
.options sparse gmin=1e-14 rshunt=1e16

* ------------------------------------------------------------------------------
* Supplies, references and held controls
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vcmsrc  vcm     0       {vcm}
vbench  vbench  0       {vdd}
ibias   vbench  ibias   {ibias}
vphc    phc     0       0
vphi    phi     0       {vdd}
vphq    phq     0       0
vph1    ph1     0       0
vph2    ph2     0       {vdd}
vset    settle  0       0
vpre    precharge 0     0
vtest   test_en 0       0
vshunt  shunt   0       0
vcode   code    0       0

* ------------------------------------------------------------------------------
* Body model and analog core, carrier off
* ------------------------------------------------------------------------------
xbody   ra la vcm ea eb body_model
vecg    ea      eb      0

xcore   vdd 0 ibias vcm ra la phc phi phq ph1 ph2
+       settle precharge test_en shunt code code code code
+       ecgp ecgn ioutp ioutn qoutp qoutn devla_core

* 2 pF on every output
cecgp   ecgp    0       2p
cecgn   ecgn    0       2p
ciop    ioutp   0       2p
cion    ioutn   0       2p
cqop    qoutp   0       2p
cqon    qoutn   0       2p

* ------------------------------------------------------------------------------
* DC paths of the held stages
* ------------------------------------------------------------------------------
* Each CMFB sense node returns to its stage's output average, so the sense paths
* do not short the outputs together. Stage 2's input paths return through
* voff2a and voff2b, which set its differential output for the runs at the
* full-code carrier swing.
bavg1   avg1    0       v = (v(xcore.s1p) + v(xcore.s1n)) / 2
bavg2   avg2    0       v = (v(xcore.s2p) + v(xcore.s2n)) / 2
xdc1a   xcore.xstage1.ga  xcore.s1n  dc_path
xdc1b   xcore.xstage1.gb  xcore.s1p  dc_path
xdc1s   xcore.xstage1.cms avg1       dc_path
xdc2a   xcore.xstage2.ga  off2a      dc_path
xdc2b   xcore.xstage2.gb  off2b      dc_path
xdc2s   xcore.xstage2.cms avg2       dc_path
voff2a  off2a   xcore.s2n 0
voff2b  off2b   xcore.s2p 0
