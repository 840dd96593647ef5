stage1_gain: first preamplifier stage closed-loop gain and bandwidth
* ==============================================================================
* stage1_gain.sp  stage-1 gain at 10 Hz and -3 dB bandwidth, stage 2 as load
* ==============================================================================
* The SC resistors are held with PH1 high, and each held stage takes the DC
* paths of its SC resistors and sense pseudo-resistors from dc_path. The stage
* is driven from the body model's 2 kohm electrodes and loaded by the second
* stage's input.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sc_resistor.spice
.include $ROOT/spice/preamp_stage2.spice

* rshunt gives the held SC resistors' middle nodes a DC path, as in the noise bench
.options sparse gmin=1e-14 rshunt=1e16

* ------------------------------------------------------------------------------
* Supplies, references and held controls
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vcmsrc  vcm     0       {vcm}
iref1   iref1   0       {ibias}
iref2   iref2   0       {ibias}
vph1in  ph1in   0       0
vph2in  ph2in   0       {vdd}
vsetin  setin   0       {vdd}
xph1    ph1in  0 0 vdd vdd ph1    sky130_fd_sc_hd__inv_1
xph2    ph2in  0 0 vdd vdd ph2    sky130_fd_sc_hd__inv_1
xset    setin  0 0 vdd vdd settle sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Body model, stage 1 and its load
* ------------------------------------------------------------------------------
vecg    ea      eb      dc 0 ac 1
rra     ra      ea      2k
rbodya  eb      mid     250
rbodyb  mid     c       250
rla     c       la      2k
rref    mid     vcm     2k

xdut    ra la s1p s1n vcm ph1 ph2 settle iref1 vdd 0 preamp_stage1
xload   s1p s1n s2p s2n vcm ph1 ph2 settle iref2 vdd 0 preamp_stage2

* ------------------------------------------------------------------------------
* DC paths of the held stages
* ------------------------------------------------------------------------------
.include $ROOT/benches/dc_path.spice
xdcs1   xdut.ga xdut.gb xdut.cms s1p s1n held_stage_dc_paths
xdcs2   xload.ga xload.gb xload.cms s2p s2n held_stage_dc_paths

.control
set num_threads=1
save v(ra) v(la) v(s1p) v(s1n) v(xdut.ga) v(xdut.gb)
op
let output_cm_v = (v(s1p) + v(s1n)) / 2
let gate_v = v(xdut.ga)
echo "output_cm_v = $&output_cm_v"
echo "gate_v = $&gate_v"
ac dec 20 10 10meg
let gain = mag((v(s1p) - v(s1n)) / (v(ra) - v(la)))
let gain_db_all = db(gain)
let gain_db = gain_db_all[0]
let corner_db = gain_db - 3
meas ac bandwidth_hz when gain_db_all = corner_db fall = 1
let bandwidth_khz = bandwidth_hz / 1000
echo "gain_db = $&gain_db"
echo "bandwidth_khz = $&bandwidth_khz"
.endc
.end
