stage2_recovery: stage-2 common mode after power-up and common-mode kicks
* ==============================================================================
* stage2_recovery.sp  stage-2 common mode after power-up and kicks
* ==============================================================================
* The run starts from zero with the supply ramped in 10 us and SETTLE asserted,
* so the stage powers up as a follower. Common-mode kicks of 5 uA for 1 us
* (about 0.5 V) go into both outputs, up and then down, once in SETTLE and once
* after its release at 2 ms. Each window's peak-to-peak common mode shows
* whether the stage came back to rest or fell into a limit cycle.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param kick = 5u
.csparam vcm_v = {vcm}

.option klu

* ------------------------------------------------------------------------------
* Supply ramp and references
* ------------------------------------------------------------------------------
vdd     vdd     0       pwl(0 0 10u {vdd})
vcmsrc  vcm     0       pwl(0 0 10u {vcm})
i2      iref2   0       pwl(0 0 10u 0 11u 200n)
ie      irefe   0       pwl(0 0 10u 0 11u 50n)
ibi     irefi   0       pwl(0 0 10u 0 11u 50n)
ibq     irefq   0       pwl(0 0 10u 0 11u 50n)

* ------------------------------------------------------------------------------
* Phases through kit inverters
* ------------------------------------------------------------------------------
vph1b   ph1b    0       pulse({vdd} 0 10u 3n 3n 480u 1m)
vph2b   ph2b    0       pulse({vdd} 0 510u 3n 3n 480u 1m)
vsetb   setb    0       pwl(0 0 2m 0 2.000003m {vdd})
xinv1   ph1b 0 0 vdd vdd ph1    sky130_fd_sc_hd__inv_1
xinv2   ph2b 0 0 vdd vdd ph2    sky130_fd_sc_hd__inv_1
xinvs   setb 0 0 vdd vdd settle sky130_fd_sc_hd__inv_1
vphi    phi     0       {vdd}
vphq    phq     0       0

* ------------------------------------------------------------------------------
* Stage 2 and its loads, fed at VCM through 1 kohm
* ------------------------------------------------------------------------------
rsp     vcm     s1p     1k
rsn     vcm     s1n     1k
xs2     s1p s1n s2p s2n vcm ph1 ph2 settle iref2 vdd 0 preamp_stage2
xecg    s2p s2n ecgp ecgn settle irefe vdd 0 ecg_lpf
xdemi   s2p s2n dip din phi vdd 0 demodulator
xdemq   s2p s2n dqp dqn phq vdd 0 demodulator
xbbi    dip din iop ion settle irefi vdd 0 baseband_lpf
xbbq    dqp dqn qop qon settle irefq vdd 0 baseband_lpf

* ------------------------------------------------------------------------------
* Common-mode kicks
* ------------------------------------------------------------------------------
ikickp  0  s2p  pwl(0 0 1m 0 1.0001m {kick} 1.001m {kick} 1.0011m 0
+                   1.4m 0 1.4001m {-kick} 1.401m {-kick} 1.4011m 0
+                   2.6m 0 2.6001m {kick} 2.601m {kick} 2.6011m 0
+                   3.0m 0 3.0001m {-kick} 3.001m {-kick} 3.0011m 0)
ikickn  0  s2n  pwl(0 0 1m 0 1.0001m {kick} 1.001m {kick} 1.0011m 0
+                   1.4m 0 1.4001m {-kick} 1.401m {-kick} 1.4011m 0
+                   2.6m 0 2.6001m {kick} 2.601m {kick} 2.6011m 0
+                   3.0m 0 3.0001m {-kick} 3.001m {-kick} 3.0011m 0)
bcm     cm      0       v = (v(s2p) + v(s2n)) / 2

.control
set num_threads=1
save v(cm)
tran 1u 3.4m 0 1u uic

* peak-to-peak common mode before and after each pair of kicks
meas tran powerup_pp   pp v(cm) from=0.8m to=1.0m
meas tran settle_up_pp pp v(cm) from=1.2m to=1.4m
meas tran settle_dn_pp pp v(cm) from=1.7m to=2.0m
meas tran release_pp   pp v(cm) from=2.4m to=2.6m
meas tran run_pp       pp v(cm) from=3.2m to=3.4m
meas tran run_cm       avg v(cm) from=3.2m to=3.4m
let worst = max(max(max(powerup_pp, settle_up_pp), max(settle_dn_pp, release_pp)), run_pp)
let cm_ripple_mv = worst * 1e3
let cm_offset_mv = (run_cm - vcm_v) * 1e3
echo "cm_ripple_mv = $&cm_ripple_mv"
echo "cm_offset_mv = $&cm_offset_mv"
.endc
.end
