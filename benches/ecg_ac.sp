ecg_ac: ECG gain over frequency, preamplifier input to ECG output
* ==============================================================================
* ecg_ac.sp  small-signal ECG response for the datasheet
* ==============================================================================
* The cells and loads are those of the ecg bench, with every phase held. With
* PH1 high the SC resistors move no charge, so the curve has no high-pass
* corner of theirs, and the input nodes sit where their junction leakages
* balance. The in-band gain and the ECG low-pass are what the curve shows.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/body_model.spice

* rshunt gives the SC resistors' floating middle nodes a DC path, as in the
* noise bench. With gmin at 1e-14 the fast corner finds no operating point and
* ngspice falls back to a transient one, which gives a wrong curve.
.options gmin=1e-13 rshunt=1e16

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vcmsrc  vcm     0     {vcm}
i1      iref1   0     200n
i2      iref2   0     200n
ie      irefe   0     50n
ibi     irefi   0     50n
ibq     irefq   0     50n

* ------------------------------------------------------------------------------
* Body and ECG
* ------------------------------------------------------------------------------
vecg    ea      eb    dc 0 ac 1
xbody   ra la vcm ea eb body_model

* ------------------------------------------------------------------------------
* Held phases through kit inverters
* ------------------------------------------------------------------------------
vph1b   ph1b    0     0
vph2b   ph2b    0     {vdd}
vsetb   setb    0     {vdd}
vphib   phib    0     0
vphqb   phqb    0     {vdd}
xinv1   ph1b 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_1
xinv2   ph2b 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_1
xinvs   setb 0 0 vdd vdd settle sky130_fd_sc_hd__inv_1
xinvi   phib 0 0 vdd vdd phi sky130_fd_sc_hd__inv_1
xinvq   phqb 0 0 vdd vdd phq sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Chain and loads
* ------------------------------------------------------------------------------
xs1     ra la o1p o1n vcm ph1 ph2 settle iref1 vdd 0 preamp_stage1
xs2     o1p o1n o2p o2n vcm ph1 ph2 settle iref2 vdd 0 preamp_stage2
xecg    o2p o2n ecgp ecgn settle irefe vdd 0 ecg_lpf
xdemi   o2p o2n dip din phi vdd 0 demodulator
xdemq   o2p o2n dqp dqn phq vdd 0 demodulator
xbbi    dip din iop ion settle irefi vdd 0 baseband_lpf
xbbq    dqp dqn qop qon settle irefq vdd 0 baseband_lpf

.control
set num_threads=1
save v(ra) v(la) v(ecgp) v(ecgn)
ac dec 20 1 10k
let gain_db = db((v(ecgp) - v(ecgn)) / (v(ra) - v(la)))
wrdata ecg_ac.txt gain_db
.endc
.end
