startup: whole DEVLA circuit from a supply ramp, carrier at full code
* ==============================================================================
* startup.sp  power-up to every stage output settled
* ==============================================================================
* RST_N is held low until 300 us, well after the ramp, as a power-on reset
* would.
* An output counts as settled once it stays within its band of the value
* it holds over the last 5 ms.

.param supply_start = 0
* The supply rises in 10 us. With a 100 us ramp the run at fast took 71
* minutes against 27 at tt (CI run of 5d91ecc), in steps near 0.26 ns once
* the supply passed 0.48 V, while the carrier's NMOS reference cascode node
* (NREFT) turned back and forth within 50 uV every few steps, where the kit
* model's drain capacitance folds at 0 V on a drain with no DC path (DEVLA
* design notes, notes 6.17 and 6.19). The settle time, near 11.6 ms, is set
* by SETTLE, PRECHARGE and the baseband, not by the ramp.
.param t_ramp       = 10u
.param test_mode    = 0
.param t_reset      = 300u
.param t_phases     = 0
.include $ROOT/benches/whole_chain.spice
.include $ROOT/benches/body_model.spice

.param tstop = 24m
.csparam tstop = {tstop}

vdd     vdd     0       pwl(0 {vdd*supply_start} {t_ramp} {vdd})

* ------------------------------------------------------------------------------
* DEVLA and the body, no ECG
* ------------------------------------------------------------------------------
xa      vdd vcm ra la ecgp ecgn ioutp ioutn qoutp qoutn
+       phcin phiin phqin ph1in ph2in rstin testin codein chain_rig
xbody   ra la vcm ea eb body_model
vecg    ea      eb      0

* ------------------------------------------------------------------------------
* Watched outputs through probe filters
* ------------------------------------------------------------------------------
* Each stage's common mode moves at every carrier edge, and on the raw
* waveforms the band test found its last exit at the end of every run. Each
* watched signal passes two 1 kHz RC sections before the band test.
bs1cm   s1cm    0  v = (v(xa.xdut.xcore.s1p) + v(xa.xdut.xcore.s1n)) / 2
bs2cm   s2cm    0  v = (v(xa.xdut.xcore.s2p) + v(xa.xdut.xcore.s2n)) / 2
becgcm  ecgcm   0  v = (v(ecgp) + v(ecgn)) / 2
bicm    icm     0  v = (v(ioutp) + v(ioutn)) / 2
bidm    idm     0  v = v(ioutp) - v(ioutn)
.subckt probe_filter IN OUT
r1      IN      mid     1k
c1      mid     0       159n
r2      mid     OUT     1k
c2      OUT     0       159n
.ends probe_filter
xfs1cm  s1cm    fs1cm   probe_filter
xfs2cm  s2cm    fs2cm   probe_filter
xfecgcm ecgcm   fecgcm  probe_filter
xficm   icm     ficm    probe_filter
xfidm   idm     fidm    probe_filter

.control
set num_threads=1
save v(fs1cm) v(fs2cm) v(fecgcm) v(ficm) v(fidm)
tran 20u $&tstop
let t_last = tstop - 5m
let t_prev = tstop - 10m

* watched outputs and their final values
let s1_cm   = v(fs1cm)
let s2_cm   = v(fs2cm)
let ecg_cm  = v(fecgcm)
let i_cm    = v(ficm)
let i_dm    = v(fidm)
meas tran f_s1_cm  avg s1_cm  from=$&t_last to=$&tstop
meas tran f_s2_cm  avg s2_cm  from=$&t_last to=$&tstop
meas tran f_ecg_cm avg ecg_cm from=$&t_last to=$&tstop
meas tran f_i_cm   avg i_cm   from=$&t_last to=$&tstop
meas tran f_i_dm   avg i_dm   from=$&t_last to=$&tstop

* drift over the last 10 ms
* An output still moving by more than half its band between the last two
* 5 ms windows has not settled in this run, and no figure is printed.
meas tran g_s1_cm  avg s1_cm  from=$&t_prev to=$&t_last
meas tran g_s2_cm  avg s2_cm  from=$&t_prev to=$&t_last
meas tran g_ecg_cm avg ecg_cm from=$&t_prev to=$&t_last
meas tran g_i_cm   avg i_cm   from=$&t_prev to=$&t_last
meas tran g_i_dm   avg i_dm   from=$&t_prev to=$&t_last
let d_s1_cm  = abs(f_s1_cm - g_s1_cm)
let d_s2_cm  = abs(f_s2_cm - g_s2_cm)
let d_ecg_cm = abs(f_ecg_cm - g_ecg_cm)
let d_i_cm   = abs(f_i_cm - g_i_cm)
compose drifts values $&d_s1_cm $&d_s2_cm $&d_ecg_cm $&d_i_cm
let drift_cm_mv = vecmax(drifts) * 1e3
let drift_i_mv  = abs(f_i_dm - g_i_dm) * 1e3

* last exit from each band: 10 mV, or 2 mV on the I baseline
let e_s1_cm  = abs(s1_cm - f_s1_cm)
let e_s2_cm  = abs(s2_cm - f_s2_cm)
let e_ecg_cm = abs(ecg_cm - f_ecg_cm)
let e_i_cm   = abs(i_cm - f_i_cm)
let e_i_dm   = abs(i_dm - f_i_dm)
meas tran t_s1_cm  when e_s1_cm=10m  cross=last
meas tran t_s2_cm  when e_s2_cm=10m  cross=last
meas tran t_ecg_cm when e_ecg_cm=10m cross=last
meas tran t_i_cm   when e_i_cm=10m   cross=last
meas tran t_i_dm   when e_i_dm=2m    cross=last
compose settle values $&t_s1_cm $&t_s2_cm $&t_ecg_cm $&t_i_cm $&t_i_dm
let settle_ms     = vecmax(settle) * 1e3
let i_settle_ms   = t_i_dm * 1e3
let ecg_cm_v      = f_ecg_cm
let i_baseline_mv = f_i_dm * 1e3

echo "drift_cm_mv = $&drift_cm_mv"
echo "drift_i_mv = $&drift_i_mv"
echo "ecg_cm_v = $&ecg_cm_v"
echo "i_settle_ms = $&i_settle_ms"
echo "i_baseline_mv = $&i_baseline_mv"
if drift_cm_mv < 5 & drift_i_mv < 1
  echo "settle_ms = $&settle_ms"
else
  echo "not settled within the run: settle_ms is not printed"
end
.endc
.end
