conversion: carrier conversion of the analog core at full code
* ==============================================================================
* conversion.sp  square-carrier conversion through both preamplifier stages
* ==============================================================================
* The sequencer is left out and its outputs are driven directly, so the code
* can be applied a few carrier periods after SETTLE falls. Both stage outputs
* are demodulated here by the PHI sign, which is what the I demodulator passes
* to the baseband low-pass, so the figure needs no baseband settling and the
* run covers 4.6 ms in place of the chain bench's 27 ms.

.param t_phases = {5/9.5k}
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/devla.spice
.include $ROOT/benches/phases.spice
.include $ROOT/benches/body_model.spice

.param t_settle = 0.3m
.param t_code   = 0.51m
.param t_pre    = 3m
.param fit_from = 2.5m
.param fit_to   = 4.5m
.param tstop    = 4.6m
.csparam fit_from = {fit_from}
.csparam fit_to   = {fit_to}
.csparam tstop    = {tstop}

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vbench  vbench  0       {vdd}
ibias   vbench  ibias   {ibias}
vcmsrc  vcmsrc  0       {vcm}
rvcm    vcmsrc  vcm     100
vhalf   half    0       {vdd/2}

* ------------------------------------------------------------------------------
* Phases through kit inverters
* ------------------------------------------------------------------------------
xphases phcin phiin phqin ph1in ph2in phc phi phq ph1 ph2 vbench phase_drivers

* ------------------------------------------------------------------------------
* Sequencer outputs
* ------------------------------------------------------------------------------
* SETTLE falls before the code is applied, so that Cin stores no carrier.
vsettle settle  0  pwl(0 {vdd} {t_settle} {vdd} {t_settle+5n} 0)
vpre    pre     0  pwl(0 {vdd} {t_pre} {vdd} {t_pre+5n} 0)
vtesten testen  0  0
vshunt  shunt   0  0
vcode   code    0  pwl(0 0 {t_code} 0 {t_code+5n} {vdd})

* ------------------------------------------------------------------------------
* Analog core, body and output loads
* ------------------------------------------------------------------------------
xcore   vdd 0 ibias vcm ra la phc phi phq ph1 ph2
+       settle pre testen shunt code code code code
+       ecgp ecgn ioutp ioutn qoutp qoutn devla_core
cecgp   ecgp    0  2p
cecgn   ecgn    0  2p
cioutp  ioutp   0  2p
cioutn  ioutn   0  2p
cqoutp  qoutp   0  2p
cqoutn  qoutn   0  2p
xbody   ra la vcm ea eb body_model
vecg    ea      eb      0

.option rshunt=1e18

* KLU, the sparse direct solver, in place of ngspice's default Sparse 1.3:
* the same waveforms to 1e-5 and about 40 % less CPU with the carrier on
* (DEVLA design notes, note 6.16).
.option klu

.control
set num_threads=1
save v(half) v(ra) v(la) v(phi) v(xcore.s1p) v(xcore.s1n) v(xcore.s2p) v(xcore.s2n)
tran 20u $&tstop

* ------------------------------------------------------------------------------
* Demodulated input and stage outputs
* ------------------------------------------------------------------------------
let sign = 2 * (v(phi) gt v(half)) - 1
let vin  = (v(ra) - v(la)) * sign
let vs1  = (v(xcore.s1p) - v(xcore.s1n)) * sign
let vs2  = (v(xcore.s2p) - v(xcore.s2n)) * sign
meas tran in_avg avg vin from=$&fit_from to=$&fit_to
meas tran s1_avg avg vs1 from=$&fit_from to=$&fit_to
meas tran s2_avg avg vs2 from=$&fit_from to=$&fit_to

let carrier_ua         = in_avg / 4.5k * 1e6
let stage1_demod_db    = 20 * log10(s1_avg / in_avg)
let stage2_demod_db    = 20 * log10(s2_avg / s1_avg)
let conversion_gain_db = 20 * log10(s2_avg / in_avg)
echo "carrier_ua = $&carrier_ua"
echo "stage1_demod_db = $&stage1_demod_db"
echo "stage2_demod_db = $&stage2_demod_db"
echo "conversion_gain_db = $&conversion_gain_db"
.endc
.end
