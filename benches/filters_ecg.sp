filters_ecg: ECG low-pass gain at 10 Hz, corner, carrier tolerance
* ==============================================================================
* filters_ecg.sp  ECG low-pass gain and corner, with and without carrier
* ==============================================================================
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param ecg_amp = 0.1
.param car_amp = 0
.param f_low   = 10
.param f_high  = 150

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vdd     vdd     0     {vdd}
vddcell vddcell vdd   0
iref    iref    0     50n

* ------------------------------------------------------------------------------
* Stage-2 output stand-in
* ------------------------------------------------------------------------------
* Per side: VCM, the sum of two sines of ecg_amp, and a square carrier of
* car_amp with 2 us edges, through 10 kohm as the stage's output impedance.
vcar    car     0     pulse(-1 1 0 2u 2u 50.6u 105.263u)
bsp     srcp    0     v = {vcm} + {ecg_amp}*(sin(2*pi*f_low*time) + sin(2*pi*f_high*time)) + {car_amp}*v(car)
bsn     srcn    0     v = {vcm} - {ecg_amp}*(sin(2*pi*f_low*time) + sin(2*pi*f_high*time)) - {car_amp}*v(car)
vacp    srcp    acp   dc 0 ac 0.5
vacn    srcn    acn   dc 0 ac -0.5
rsp     acp     inp   10k
rsn     acn     inn   10k

xdut    inp inn outp outn 0 iref vddcell 0 ecg_lpf

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) i(vddcell)

* corner from the small-signal response at the operating point
alterparam ecg_amp = 0
reset
op
let supply_na = -i(vddcell)*1e9
echo "ecg_lpf_supply_na = $&supply_na"
ac dec 40 1 10k
let gain_ac = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac corner_hz when gain_ac=-3.0103
meas ac gain_ac_10hz find gain_ac at=10
echo "corner_hz = $&corner_hz"
echo "gain_10hz_ac_db = $&gain_ac_10hz"

* 10 Hz and 150 Hz together, without and with the full-code carrier
alterparam ecg_amp = 0.1
alterparam car_amp = 0
reset
tran 20u 0.3 0 50u
meas tran cell_ua avg i(vddcell) from=0.1 to=0.3
let avg_na = -cell_ua*1e9
echo "ecg_lpf_tran_supply_na = $&avg_na"
linearize v(inp) v(inn) v(outp) v(outn)
let t    = time
let win  = t ge 0.1
let vin  = (v(inp) - v(inn))*win
let vout = (v(outp) - v(outn))*win
let sl = sin(2*pi*10*t)
let cl = cos(2*pi*10*t)
let sh = sin(2*pi*150*t)
let ch = cos(2*pi*150*t)
let in_l   = sqrt(mean(vin*sl)^2 + mean(vin*cl)^2)
let out_l  = sqrt(mean(vout*sl)^2 + mean(vout*cl)^2)
let in_h   = sqrt(mean(vin*sh)^2 + mean(vin*ch)^2)
let out_h  = sqrt(mean(vout*sh)^2 + mean(vout*ch)^2)
let gain_10hz_db  = db(out_l/in_l)
let gain_150hz_db = db(out_h/in_h)
echo "gain_10hz_db = $&gain_10hz_db"
echo "gain_150hz_db = $&gain_150hz_db"
set gain_plain = "$&gain_10hz_db"

alterparam car_amp = 0.3375
reset
tran 20u 0.3 0 20u
linearize v(inp) v(inn) v(outp) v(outn)
let t    = time
let win  = t ge 0.1
let vin  = (v(inp) - v(inn))*win
let vout = (v(outp) - v(outn))*win
let sl = sin(2*pi*10*t)
let cl = cos(2*pi*10*t)
let sh = sin(2*pi*150*t)
let ch = cos(2*pi*150*t)
let in_l   = sqrt(mean(vin*sl)^2 + mean(vin*cl)^2)
let out_l  = sqrt(mean(vout*sl)^2 + mean(vout*cl)^2)
let in_h   = sqrt(mean(vin*sh)^2 + mean(vin*ch)^2)
let out_h  = sqrt(mean(vout*sh)^2 + mean(vout*ch)^2)
let gain_10hz_carrier_db  = db(out_l/in_l)
let gain_150hz_carrier_db = db(out_h/in_h)
let shift_10hz_db = gain_10hz_carrier_db - $gain_plain
echo "gain_10hz_carrier_db = $&gain_10hz_carrier_db"
echo "gain_150hz_carrier_db = $&gain_150hz_carrier_db"
echo "carrier_gain_shift_db = $&shift_10hz_db"
.endc
.end
