model carrier: carrier current per code, carrier and baseband noise
* ==============================================================================
* carrier.sp  model fit, carrier source and baseband low-pass
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam vsupply  = {vdd}

* The sparse solver, because KLU breaks .noise.
.options sparse

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vcmsrc  vcm     0       {vcm}
vbench  vbench  0       {vdd}
ibias   vbench  ibias   {ibias}

* ------------------------------------------------------------------------------
* Held carrier phase and code bits through kit inverters
* ------------------------------------------------------------------------------
vphcin  phcin   0       0
vb3in   b3in    0       0
vb2in   b2in    0       0
vb1in   b1in    0       0
vb0in   b0in    0       0
vprein  prein   0       {vdd}
xphc    phcin   0 0 vbench vbench phc    sky130_fd_sc_hd__inv_1
xb3     b3in    0 0 vbench vbench b3     sky130_fd_sc_hd__inv_1
xb2     b2in    0 0 vbench vbench b2     sky130_fd_sc_hd__inv_1
xb1     b1in    0 0 vbench vbench b1     sky130_fd_sc_hd__inv_1
xb0     b0in    0 0 vbench vbench b0     sky130_fd_sc_hd__inv_1
xpre    prein   0 0 vbench vbench pre    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Bias and carrier source into the body model
* ------------------------------------------------------------------------------
* Body and electrodes are noiseless, so the amplitude noise is the source's
* own with its reference. The stage-1 input capacitors load each electrode.
xbias   ibias irefcar rest rest rest rest irefbb vdd 0 bias
vrest   rest    0       {vcm}
xcar    rac la phc b3 b2 b1 b0 irefcar vdd 0 carrier_source
vra     rac     ra      0
vecg    ea      eb      dc 0 ac 1
rra     ra      ea      2k   noisy=0
rbodya  eb      mid     250  noisy=0
rbodyb  mid     c       250  noisy=0
rla     c       la      2k   noisy=0
rref    mid     vcm     2k   noisy=0
xcinp   ra      vcm     sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcinn   la      vcm     sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ------------------------------------------------------------------------------
* Baseband low-pass at a demodulated full-code baseline
* ------------------------------------------------------------------------------
* 10 kohm per side stands for the demodulator and the stage-2 output.
vbbp    bsp     0       dc {vcm + 0.25} ac 0.5
vbbn    bsn     bsp     dc -0.5 ac -1
rbbp    bsp     binp    10k  noisy=0
rbbn    bsn     binn    10k  noisy=0
xbb     binp binn boutp boutn pre irefbb vdd 0 baseband_lpf

.control
set num_threads=1
save i(vra) v(ra) v(la) v(binp) v(binn) v(boutp) v(boutn)

* ------------------------------------------------------------------------------
* Carrier current at every code
* ------------------------------------------------------------------------------
* A code bit is set by a low inverter input.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code / 8)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b0 = $code - 2 * floor($code / 2)
  let l3 = (1 - b3) * vsupply
  let l2 = (1 - b2) * vsupply
  let l1 = (1 - b1) * vsupply
  let l0 = (1 - b0) * vsupply
  alter vb3in dc = $&l3
  alter vb2in dc = $&l2
  alter vb1in dc = $&l1
  alter vb0in dc = $&l0
  op
  let carrier_na = abs(i(vra)) * 1e9
  echo "carrier_na_$code = $&carrier_na"
end

* full code stays applied from here on
let body_v = v(ra) - v(la)
let body_ohm = body_v / abs(i(vra))
echo "body_v = $&body_v"
echo "body_ohm = $&body_ohm"

* ------------------------------------------------------------------------------
* Carrier amplitude noise
* ------------------------------------------------------------------------------
delete all
noise v(ra, la) vecg dec 10 0.01 100
setplot previous
wrdata $SIGNOFF_DIR/model_carrier_noise.txt onoise_spectrum

* ------------------------------------------------------------------------------
* Baseband noise referred to its input
* ------------------------------------------------------------------------------
* The .ac run first gives the noise run's operating point a start that converges.
save v(binp) v(binn) v(boutp) v(boutn)
ac dec 10 0.01 100
let hbbn = (v(boutp) - v(boutn)) / (v(binp) - v(binn))
wrdata $SIGNOFF_DIR/model_baseband_gain.txt real(hbbn) imag(hbbn)
delete all
noise v(boutp, boutn) vbbn dec 10 0.01 100
setplot previous
wrdata $SIGNOFF_DIR/model_baseband_noise.txt onoise_spectrum

.endc
.end
