* ==============================================================================
* body_model.spice  electrodes and thorax for the benches
* ==============================================================================
* The ECG source goes between EA and EB. The breathing change rstep appears
* after tstep, ramped over one millisecond so the edge stays smooth.
.subckt body_model RA LA REF EA EB rstep=0 tstep=1
rra     RA   EA   2k
rbodya  EB   mid  250
rbodyb  mid  c    r='250 + rstep*min(max((time - tstep)/1m, 0), 1)'
rla     c    LA   2k
rref    mid  REF  2k
.ends
