noise: preamplifier input noise at 9.5 kHz and in the ECG band
* ==============================================================================
* noise.sp  input-referred noise estimates from .noise
* ==============================================================================
* ngspice has no periodic noise analysis, so every figure here is an estimate.
* The SC switches are held with PH1 high. In that phase the SC resistors move
* no charge and .noise sees none of their noise, so their 4kT/Req current noise
* is added by hand, referred to the input through Cin, and summed in power with
* the .noise result. Body and source resistors are noiseless, so each figure is
* the circuit's own noise. The SC resistors' Req comes from a pair of spare
* cells switched in the same run, measured as the sc_resistor bench does.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/devla.spice

.param f_clock    = 1k
.param dv         = 10m
.csparam f_clock  = {f_clock}
.csparam dv       = {dv}
.csparam sc_start = 2m
.csparam sc_stop  = 4m
.csparam f_low    = 0.5
.csparam f_high   = 150
.csparam f_spot   = 9.5k

* The contributor shares name the schematic's instances, which an extracted
* stage renumbers, so they run only with --schematic --at shares=1
.param shares     = 0
.csparam shares   = {shares}

* rshunt gives the SC resistors' floating middle nodes a DC path. At 1e16 ohm it
* carries under 0.1 fA. gmin across the spare cells' switch junctions adds to
* the charge they move, which lowers Req by 0.3 to 0.5 % at 1e-14 and by 4 %
* at 1e-13. With the DC paths below, gmin leaves the stages' operating points
* where they are.
.options sparse gmin=1e-14 rshunt=1e16

* ------------------------------------------------------------------------------
* Supplies, references and temperature
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vdd1    vdd1    0       {vdd}
vcmsrc  vcm     0       {vcm}
iref1   iref1   0       200n
iref2   iref2   0       200n
irefe   irefe   0       50n
irefi   irefi   0       50n
irefq   irefq   0       50n
btemp   kelvin  0       v = temper + 273.15

* ------------------------------------------------------------------------------
* Held phases and controls through kit inverters
* ------------------------------------------------------------------------------
vph1in  ph1in   0       0
vph2in  ph2in   0       {vdd}
vsetin  setin   0       {vdd}
vphiin  phiin   0       0
vphqin  phqin   0       {vdd}
xph1    ph1in  0 0 vdd vdd ph1    sky130_fd_sc_hd__inv_1
xph2    ph2in  0 0 vdd vdd ph2    sky130_fd_sc_hd__inv_1
xset    setin  0 0 vdd vdd settle sky130_fd_sc_hd__inv_1
xphi    phiin  0 0 vdd vdd phi    sky130_fd_sc_hd__inv_1
xphq    phqin  0 0 vdd vdd phq    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Preamplifier and its loads
* ------------------------------------------------------------------------------
* body model of 2k, 250, 250 and 2k with 2k to the reference
vecg    ea      eb      dc 0 ac 1
rra     ra      ea      2k   noisy=0
rbodya  eb      mid     250  noisy=0
rbodyb  mid     c       250  noisy=0
rla     c       la      2k   noisy=0
rref    mid     vcm     2k   noisy=0

xstage1 ra la s1p s1n vcm ph1 ph2 settle iref1 vdd1 0 preamp_stage1
xstage2 s1p s1n s2p s2n vcm ph1 ph2 settle iref2 vdd 0 preamp_stage2
xecg    s2p s2n ecgp ecgn settle irefe vdd 0 ecg_lpf
xdemi   s2p s2n dip din phi vdd 0 demodulator
xdemq   s2p s2n dqp dqn phq vdd 0 demodulator
xbbi    dip din ioutp ioutn settle irefi vdd 0 baseband_lpf
xbbq    dqp dqn qoutp qoutn settle irefq vdd 0 baseband_lpf

xwra    ra la 0 carrier_source_wires
xws2    s2p s2n 0 preamp_stage2_wires
xwecg   ecgp ecgn 0 ecg_lpf_wires
xwdemi  dip din 0 demodulator_wires
xwdemq  dqp dqn 0 demodulator_wires
xwbbi   ioutp ioutn 0 baseband_lpf_wires
xwbbq   qoutp qoutn 0 baseband_lpf_wires

* DC paths of the held SC resistors and sense pseudo-resistors
.include $ROOT/benches/dc_path.spice

xdcs1   xstage1.ga xstage1.gb xstage1.cms s1p s1n held_stage_dc_paths
xdcs2   xstage2.ga xstage2.gb xstage2.cms s2p s2n held_stage_dc_paths

* ------------------------------------------------------------------------------
* Spare SC resistors for Req
* ------------------------------------------------------------------------------
* Two cells carry opposite 10 mV differences from their own 1 kHz phases, so
* that the difference of their charges removes the injection common to both.
vscph1  scph1in 0       pulse({vdd} 0 10u 5n 5n 480u {1 / f_clock})
vscph2  scph2in 0       pulse({vdd} 0 510u 5n 5n 480u {1 / f_clock})
xscph1  scph1in 0 0 vdd vdd scph1 sky130_fd_sc_hd__inv_1
xscph2  scph2in 0 0 vdd vdd scph2 sky130_fd_sc_hd__inv_1
vscap   scsap   0       {vcm + dv/2}
vscbp   scsbp   0       {vcm - dv/2}
vscan   scsan   0       {vcm - dv/2}
vscbn   scsbn   0       {vcm + dv/2}
rscap   scsap   scap    1k
rscbp   scsbp   scbp    1k
rscan   scsan   scan    1k
rscbn   scsbn   scbn    1k
xscpos  scap scbp scph1 scph2 vdd 0 sc_resistor
xscneg  scan scbn scph1 scph2 vdd 0 sc_resistor

.control
set num_threads=1
save v(ra) v(la) v(s1p) v(s1n) v(s2p) v(s2n) v(kelvin) i(vecg) v(xstage1.ga) i(vdd1)

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let kt4 = 4 * 1.380649e-23 * v(kelvin)
let s1_cm = (v(s1p) + v(s1n)) / 2
let s2_cm = (v(s2p) + v(s2n)) / 2
let gate_v = v(xstage1.ga)
let stage1_supply_ua = -i(vdd1) * 1e6
set kt4 = "$&kt4"
echo "stage1_input_v = $&gate_v"
echo "stage1_supply_ua = $&stage1_supply_ua"
echo "stage1_cm_v = $&s1_cm"
echo "stage2_cm_v = $&s2_cm"

* ------------------------------------------------------------------------------
* Stage 1 gain and input capacitance
* ------------------------------------------------------------------------------
ac lin 1 10 10
let gain1 = mag((v(s1p) - v(s1n)) / (v(ra) - v(la)))
let cin_pf = mag(i(vecg)) / (2 * pi * 10 * mag(v(ra) - v(xstage1.ga))) * 1e12
let gain1_db = db(gain1)
set gain1 = "$&gain1"
set cin = "$&cin_pf"
echo "stage1_gain_db = $&gain1_db"
echo "cin_pf = $&cin_pf"

* ------------------------------------------------------------------------------
* Stage 1 closed-loop bandwidth
* ------------------------------------------------------------------------------
ac dec 40 100 10meg
let g1_db = db((v(s1p) - v(s1n)) / (v(ra) - v(la)))
meas ac g1_db_mid find g1_db at=1k
let g1_3db = g1_db - g1_db_mid + 3
meas ac stage1_bw_hz when g1_3db=0 cross=last
let stage1_bw_khz = stage1_bw_hz / 1e3
echo "stage1_bw_khz = $&stage1_bw_khz"

* ------------------------------------------------------------------------------
* ECG band, 0.5 to 150 Hz
* ------------------------------------------------------------------------------
delete all
noise v(s2p, s2n) vecg dec 50 $&f_low $&f_high
setplot previous
let freq = real(frequency)
let npts = length(freq)
let psd = inoise_spectrum^2
let flo = freq[0, npts - 2]
let fhi = freq[1, npts - 1]
let plo = psd[0, npts - 2]
let phi = psd[1, npts - 1]
let amp_band_v2 = mean((plo + phi) / 2 * (fhi - flo)) * (npts - 1) + psd[npts - 1] * (f_high - freq[npts - 1])
set amp_band_v2 = "$&amp_band_v2"

* ------------------------------------------------------------------------------
* Density at 9.5 kHz
* ------------------------------------------------------------------------------
* .noise refers to the ECG source, which differs from RA - LA by the drop
* across the electrodes, so the density is scaled by the ratio of the two.
save v(ra) v(la) v(ea) v(eb)
ac lin 1 $&f_spot $&f_spot
let electrode_ratio = mag((v(ea) - v(eb)) / (v(ra) - v(la)))
set electrode_ratio = "$&electrode_ratio"
echo "electrode_ratio = $&electrode_ratio"
delete all
noise v(s2p, s2n) vecg lin 3 9.4k 9.6k 1
setplot previous
let amp_spot = inoise_spectrum[1] * $electrode_ratio
set amp_spot = "$&amp_spot"

* ------------------------------------------------------------------------------
* Largest contributors at 9.5 kHz
* ------------------------------------------------------------------------------
* Shares of the output noise power, by device group of the two stages. The
* groups follow the cells' instance names and must be edited with them. The
* listed share shows that no device outside the list is large.
if shares > 0
let total_power = onoise_spectrum[1]^2
let share = vector(24)
let share[0] = (onoise.m.xstage1.xptail0.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage1.xptail1.msky130_fd_pr__pfet_01v8_lvt[1]^2
+ + onoise.m.xstage1.xptail2.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage1.xptail3.msky130_fd_pr__pfet_01v8_lvt[1]^2
+ + onoise.m.xstage1.xptail4.msky130_fd_pr__pfet_01v8_lvt[1]^2
+ ) / total_power
let share[1] = (onoise.m.xstage1.xina0.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage1.xina1.msky130_fd_pr__pfet_01v8_lvt[1]^2
+ + onoise.m.xstage1.xina2.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage1.xina3.msky130_fd_pr__pfet_01v8_lvt[1]^2
+ + onoise.m.xstage1.xinb0.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage1.xinb1.msky130_fd_pr__pfet_01v8_lvt[1]^2
+ + onoise.m.xstage1.xinb2.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage1.xinb3.msky130_fd_pr__pfet_01v8_lvt[1]^2
+ ) / total_power
let share[2] = (onoise.m.xstage1.xnsinka0_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinka0_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinka1_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinka1_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinka2_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinka2_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinka3_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinka3_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinka4_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinka4_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinka5_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinka5_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinka6_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinka6_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinka7_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinka7_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinkb0_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinkb0_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinkb1_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinkb1_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinkb2_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinkb2_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinkb3_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinkb3_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinkb4_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinkb4_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinkb5_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinkb5_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinkb6_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinkb6_2.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage1.xnsinkb7_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xnsinkb7_2.msky130_fd_pr__nfet_01v8[1]^2
+ ) / total_power
let share[3] = (onoise.m.xstage1.xncasa.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xncasb.msky130_fd_pr__nfet_01v8[1]^2) / total_power
let share[4] = (onoise.m.xstage1.xpcasa.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage1.xpcasb.msky130_fd_pr__pfet_01v8_lvt[1]^2) / total_power
let share[5] = (onoise.m.xstage1.xpsrca.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage1.xpsrcb.msky130_fd_pr__pfet_01v8_lvt[1]^2) / total_power
let share[6] = (onoise.m.xstage1.xcmtail.msky130_fd_pr__pfet_01v8_lvt[1]^2) / total_power
let share[7] = (onoise.m.xstage1.xcmsens.msky130_fd_pr__pfet_01v8_lvt[1]^2) / total_power
let share[8] = (onoise.m.xstage1.xcmref.msky130_fd_pr__pfet_01v8_lvt[1]^2) / total_power
let share[9] = (onoise.m.xstage1.xcmextra.msky130_fd_pr__pfet_01v8_lvt[1]^2) / total_power
let share[10] = (onoise.m.xstage1.xncmd_1.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage1.xncmd_2.msky130_fd_pr__nfet_01v8[1]^2) / total_power
let share[11] = (onoise.m.xstage1.xncmc.msky130_fd_pr__nfet_01v8[1]^2) / total_power
let share[12] = (onoise.m.xstage2.xptaila0.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage2.xptailb0.msky130_fd_pr__pfet_01v8_lvt[1]^2) / total_power
let share[13] = (onoise.m.xstage2.xina0.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage2.xina1.msky130_fd_pr__pfet_01v8_lvt[1]^2
+ + onoise.m.xstage2.xinb0.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage2.xinb1.msky130_fd_pr__pfet_01v8_lvt[1]^2
+ ) / total_power
let share[14] = (onoise.m.xstage2.xnsinka0.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xnsinka1.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage2.xnsinka2.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xnsinka3.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage2.xnsinka4.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xnsinka5.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage2.xnsinka6.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xnsinka7.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage2.xnsinka8.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xnsinka9.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage2.xnsinka10.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xnsinka11.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage2.xnsinkb0.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xnsinkb1.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage2.xnsinkb2.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xnsinkb3.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage2.xnsinkb4.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xnsinkb5.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage2.xnsinkb6.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xnsinkb7.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage2.xnsinkb8.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xnsinkb9.msky130_fd_pr__nfet_01v8[1]^2
+ + onoise.m.xstage2.xnsinkb10.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xnsinkb11.msky130_fd_pr__nfet_01v8[1]^2
+ ) / total_power
let share[15] = (onoise.m.xstage2.xncasa.msky130_fd_pr__nfet_01v8[1]^2 + onoise.m.xstage2.xncasb.msky130_fd_pr__nfet_01v8[1]^2) / total_power
let share[16] = (onoise.m.xstage2.xpcasa.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage2.xpcasb.msky130_fd_pr__pfet_01v8_lvt[1]^2) / total_power
let share[17] = (onoise.m.xstage2.xpsrca.msky130_fd_pr__pfet_01v8_lvt[1]^2 + onoise.m.xstage2.xpsrcb.msky130_fd_pr__pfet_01v8_lvt[1]^2) / total_power
let share[18] = (onoise.m.xstage2.xcmtail.msky130_fd_pr__pfet_01v8_lvt[1]^2) / total_power
let share[19] = (onoise.m.xstage2.xcmsens.msky130_fd_pr__pfet_01v8_lvt[1]^2) / total_power
let share[20] = (onoise.m.xstage2.xcmref.msky130_fd_pr__pfet_01v8_lvt[1]^2) / total_power
let share[21] = (onoise.m.xstage2.xncmd.msky130_fd_pr__nfet_01v8[1]^2) / total_power
let share[22] = (onoise.m.xstage2.xncmc.msky130_fd_pr__nfet_01v8[1]^2) / total_power
let share[23] = (onoise_r.xstage2.xrdeg.rbody[1]^2 + onoise_r.xstage2.xrdeg.rhead[1]^2) / total_power
set contributors = ( xstage1.xptail0-4 xstage1.xina0-3,xinb0-3 xstage1.xnsinka0-7,xnsinkb0-7 xstage1.xncasa,xncasb xstage1.xpcasa,xpcasb xstage1.xpsrca,xpsrcb xstage1.xcmtail xstage1.xcmsens xstage1.xcmref xstage1.xcmextra xstage1.xncmd xstage1.xncmc xstage2.xptaila0,xptailb0 xstage2.xina0-1,xinb0-1 xstage2.xnsinka0-11,xnsinkb0-11 xstage2.xncasa,xncasb xstage2.xpcasa,xpcasb xstage2.xpsrca,xpsrcb xstage2.xcmtail xstage2.xcmsens xstage2.xcmref xstage2.xncmd xstage2.xncmc xstage2.xrdeg )
let listed_share_pct = 100 * mean(share) * length(share)
echo "listed_share_pct = $&listed_share_pct"
let work = share
let rank = 1
while rank <= 5
  let best = 0
  let best_share = -1
  let index = 0
  while index < length(work)
    if work[index] > best_share
      let best_share = work[index]
      let best = index
    end
    let index = index + 1
  end
  let index = 0
  foreach name $contributors
    if index = best
      set best_name = $name
    end
    let index = index + 1
  end
  let share_pct = 100 * best_share
  let share_nv = sqrt(best_share) * $amp_spot * 1e9
  echo "noise contributor $&rank is $best_name"
  echo "contributor_pct_$&rank = $&share_pct"
  echo "contributor_nv_$&rank = $&share_nv"
  let work[best] = -1
  let rank = rank + 1
end
end

* ------------------------------------------------------------------------------
* SC resistor charge per volt per cycle
* ------------------------------------------------------------------------------
* Gear integration as in the sc_resistor bench. The charge tolerance sets the
* accuracy: at fast the default reads 23% high, and chgtol 1e-18 alone reads
* within 0.5% of the sc_resistor bench's tolerances (abstol 1e-15 and reltol
* 1e-6 as well), which stall at a phase edge with the whole chain in the matrix.
delete all
save i(vscap) i(vscan)
option chgtol=1e-18 method=gear
tran 1u $&sc_stop
meas tran q_pos integ i(vscap) from=$&sc_start to=$&sc_stop
meas tran q_neg integ i(vscan) from=$&sc_start to=$&sc_stop
let ceff = -(q_pos - q_neg) / 2 / ((sc_stop - sc_start) * f_clock) / dv
let req = 1 / (f_clock * ceff)
let ceff_ff = ceff * 1e15
let req_gohm = req / 1e9
echo "sc_charge_per_volt_ff = $&ceff_ff"
echo "req_gohm = $&req_gohm"

* ------------------------------------------------------------------------------
* Totals
* ------------------------------------------------------------------------------
* Two SC resistors per stage. Stage 2 has the same Cin as stage 1, and its
* noise is divided by stage 1's gain. The sum is an estimate.
let sc_coeff = 2 * $kt4 / req / (2 * pi * $cin * 1e-12)^2 * (1 + 1 / $gain1^2)
let sc_band_v2 = sc_coeff * (1 / f_low - 1 / f_high)
let amp_band_uv = sqrt($amp_band_v2) * 1e6
let sc_band_uv = sqrt(sc_band_v2) * 1e6
let ecg_band_uv = sqrt($amp_band_v2 + sc_band_v2) * 1e6
echo "amp_band_uv = $&amp_band_uv"
echo "sc_band_uv = $&sc_band_uv"
echo "ecg_band_uv = $&ecg_band_uv"
let amp_density_9k5_nv = $amp_spot * 1e9
let density_9k5_nv = sqrt($amp_spot^2 + sc_coeff / f_spot^2) * 1e9
echo "amp_density_9k5_nv = $&amp_density_9k5_nv"
echo "density_9k5_nv = $&density_9k5_nv"

* ------------------------------------------------------------------------------
* Density over frequency for the datasheet
* ------------------------------------------------------------------------------
* The curve is referred to the ECG source, as .noise gives it, with the SC
* resistors' estimate added as in the totals.
set sc_coeff = "$&sc_coeff"
delete all
noise v(s2p, s2n) vecg dec 10 $&f_low 20k
setplot previous
let freq = real(frequency)
let amplifier_nv = inoise_spectrum * 1e9
let density_nv = sqrt(inoise_spectrum^2 + $sc_coeff / freq^2) * 1e9
wrdata noise_density.txt density_nv amplifier_nv
.endc
.end
