.. ==============================================================================
.. datasheet.rst  DEVLA datasheet
.. ==============================================================================

DEVLA single-lead ECG and impedance-respiration front end
==========================================================

1. Description
--------------

DEVLA acquires one ECG lead and the thoracic impedance of a wearable chest
patch through the same two electrodes (RA, LA). A 9.5 kHz square carrier of
up to 1.5 uA is driven through the electrodes by a 4-bit commutated current
source. A two-stage capacitive-feedback preamplifier gains the ECG and the
carrier by 40 dB. The ECG path low-passes the preamplifier output at 150 Hz
without load. The respiration path demodulates it with passive I and Q
switches and low-passes each product at 100 Hz without load, so that a
breathing change of 0.1 to 1 ohm on the 4.5 kohm electrode baseline
appears at the I output with about 37 dB of gain.

Each preamplifier stage is biased by a four-capacitor switched-capacitor
(SC) resistor clocked at 1 kHz, which sets a sub-hertz high-pass without a
pseudo-resistor. A test pin places an on-chip res_high_po network across
the inputs and a SystemVerilog sequencer steps it, so that a tester can
check the respiration gain without electrodes. DEVLA is built from the
1.8 V devices of SKY130 and runs from 1.6 to 2.0 V over 0 to 70 C.

The block diagram below shows the signal path.

::

 RA,LA --+--> preamp_stage1 --> preamp_stage2 --+--> ecg_lpf ----------------------> ECGP/N
         |    x10, SC bias      x10, 40 kHz,    +--> demodulator(PHI) --> baseband_lpf --> IOUTP/N
         |    drawn             two-stage OTA   |                         100 Hz
         |                                      +--> demodulator(PHQ) --> baseband_lpf --> QOUTP/N
         +<-- carrier_source (4-bit P and N mirrors, PHC bridge)
         +<-- test_network (res_high_po, shunt) <-- sequencer (PH1 clock)
 bias: 200 nA in, one reference current out to each block

2. Pins
-------

The top cell devla has the following pins. Logic inputs swing between VSS
and VDD.

============  =========  ===========================================================
Pin           Direction  Function
============  =========  ===========================================================
VDD, VSS      supply     1.6 to 2.0 V
IBIAS         input      200 nA reference current, sourced into the pin
VCM           input      common-mode reference, VDD/2
RA, LA        analog     electrodes: preamplifier inputs and carrier outputs
PHC           input      carrier phase, 9.5 kHz square
PHI, PHQ      input      demodulation phases, 0 and 90 degrees from PHC
PH1, PH2      input      1 kHz non-overlapping phases, SC resistors and sequencer clock
CODE3..CODE0  input      carrier code, 100 nA per step
TEST          input      production test mode, active high
RST_N         input      sequencer reset, active low
ECGP, ECGN    output     ECG output, differential
IOUTP, IOUTN  output     respiration I output, differential
QOUTP, QOUTN  output     respiration Q output, differential
============  =========  ===========================================================

3. Operating conditions
-----------------------

The figures of this datasheet hold over the conditions below. The three
sign-off corners combine them as follows: tt (typical devices, 1.8 V,
27 C), slow (ss devices, 1.6 V, 0 C, resistors and capacitors high) and
fast (ff devices, 2.0 V, 70 C, resistors and capacitors low). Four crossing
corners outside these three are reported in DEVLA design notes, section 9.

=====================================  =====================  =======
Condition                              Range                  Unit
=====================================  =====================  =======
Supply VDD                             1.6 to 2.0             V
Ambient temperature                    0 to 70                C
Bias current into IBIAS                200                    nA
Common-mode reference VCM              VDD/2                  V
Carrier and demodulation phases        9.5                    kHz
PH1, PH2                               1, non-overlapping     kHz
Electrode baseline (RA to LA)          4.5                    kohm
ECG at the electrodes                  0.5 to 4               mV peak
Load on each output                    2                      pF
=====================================  =====================  =======

The load on each output adds to the low-pass's integrating capacitor, so
the 2 pF load lowers both low-pass corners.

4. Electrical characteristics
-----------------------------

The table below gives each row of DEVLA specification at the three
corners, with the least and greatest figure over them. It was written by
tools/results_table.py from the spec/values.csv and run logs of a whole
sign-off run, named below the table. Every bench that holds the first stage
runs on its netlist extracted from the drawn layout, and every other block
is a schematic with estimated wire loads. The Source column gives signoff's
name for the netlist, which reads "schematic" whenever any block of a
bench is a schematic, the extracted first stage included. A row whose
figure comes from the Python model reads "model", and the sequencer's
rows, from its command benches, read "configured". "n/a" marks a corner
that the row does not state.

.. results: generated by tools/results_table.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - slow
     - tt
     - fast
     - Min
     - Max
     - Source
   * - ecg_gain
     - 39 to 41
     - dB
     - 39.86
     - 39.87
     - 39.88
     - 39.86
     - 39.88
     - schematic
   * - resp_gain
     - 34 to 40
     - dB
     - 36.75
     - 37.17
     - 37.45
     - 36.75
     - 37.45
     - schematic
   * - highpass_corner
     - at most 1
     - Hz
     - 0.713
     - 0.6982
     - 0.6414
     - 0.6414
     - 0.713
     - schematic
   * - input_noise_9k5
     - at most 60
     - nV/rtHz
     - 50.55
     - 49.08
     - 48.36
     - 48.36
     - 50.55
     - schematic
   * - carrier_imbalance
     - -50 to 50
     - nA
     - n/a
     - -22.69 to 30.92 (3sigma of 30 samples)
     - n/a
     - -22.69
     - 30.92
     - schematic
   * - input_dc_shift
     - at most 20
     - mV
     - 3.475 (temp=70)
     - n/a
     - 0.3761 (temp=70)
     - 0.3761
     - 3.475
     - schematic
   * - testmode_amplitude
     - -15 to 15
     - %
     - -6.673
     - 0.7497
     - 5.505
     - -6.673
     - 5.505
     - schematic
   * - supply_current
     - at most 30
     - uA
     - n/a
     - 24.67
     - n/a
     - 24.67
     - 24.67
     - schematic
   * - function_ecg_with_carrier
     - 39 to 41
     - dB
     - 39.72
     - 39.76
     - 39.82
     - 39.72
     - 39.82
     - schematic
   * - function_largest_ecg
     - 34 to 40
     - dB
     - n/a
     - 37.17 (ecg_mv=4)
     - n/a
     - 37.17
     - 37.17
     - schematic
   * - stability_signal
     - at least 45
     - deg
     - 70.75
     - 75.94
     - 75.6
     - 70.75
     - 75.94
     - schematic
   * - stability_common_mode
     - at least 45
     - deg
     - 56.48
     - 54.65
     - 52.6
     - 52.6
     - 56.48
     - schematic
   * - startup
     - at most 100
     - ms
     - 11.72
     - 11.68
     - 11.6
     - 11.6
     - 11.72
     - schematic
   * - model_agreement
     - -1 to 1
     - dB
     - 0.4623
     - 0.2659
     - 0.1294
     - 0.1294
     - 0.4623
     - model
   * - logic_bench
     - at most 0
     - none
     - n/a
     - 0
     - n/a
     - 0
     - 0
     - configured
   * - logic_reset
     - at most 0
     - none
     - n/a
     - 0
     - n/a
     - 0
     - 0
     - configured
   * - logic_slack
     - at least 0
     - ns
     - n/a
     - 0.2134
     - n/a
     - 0.2134
     - 0.2134
     - configured
   * - logic_routing
     - at most 0
     - none
     - n/a
     - 0
     - n/a
     - 0
     - 0
     - configured
   * - ecg_band_noise (stretch)
     - at most 6
     - uVrms
     - 7.043
     - 7
     - 6.922
     - 6.922
     - 7.043
     - schematic
   * - ecg_cmrr (stretch)
     - at least 70
     - dB
     - n/a
     - 76.61 to 102.7 (30 samples)
     - n/a
     - 76.61
     - 102.7
     - schematic
   * - resp_resolution (stretch)
     - at most 0.1
     - ohm
     - 0.2813
     - 0.2693
     - 0.2582
     - 0.2582
     - 0.2813
     - model
   * - carrier_crosstalk (stretch)
     - none
     - dB
     - -32.4
     - -17.6
     - -17.3
     - -32.4
     - -17.3
     - model
   * - stage2_loaded_gain
     - 19.5 to 20.5
     - dB
     - 19.97
     - 19.98
     - 19.97
     - 19.97
     - 19.98
     - schematic
   * - stage2_cm_recovery
     - at most 5
     - mV
     - 0.1754
     - 0.1903
     - 0.2011
     - 0.1754
     - 0.2011
     - schematic
   * - model_preamp_gain
     - 39 to 41
     - dB
     - 39.97
     - 39.97
     - 39.96
     - 39.96
     - 39.97
     - model

.. end of results

The run is the CI run of ``.ci/run`` in a fresh clone of commit 7a5fb81
with an empty HOME, whose sign-off of both configurations read SIGNOFF PASS.
The table was written by tools/results_table.py from that run's
values.csv.

5. Typical characteristics
--------------------------

The curves below were drawn by tools/plot_datasheet.py (``make
datasheet_plots``) from signoff sim runs of the DEVLA configuration, with
the first stage extracted and every other block a schematic. The ECG and
noise runs were made on the tree with the first stage's Cf of two units
(DEVLA design notes, note 3.8). The carrier and test-mode runs were made on
the tree of commit 56dc762 with the plotting benches added, before
PRECHARGE was lengthened by one cycle (note 2.4), before the carrier
reference was made quieter (note 1.9) and before that first stage, and
section 4 gives the figures of the final tree. The model's record is from
the model bench of the run named in section 4.

The ECG gain from the preamplifier input to the ECG output is shown below
at the three corners (ecg_ac bench, .ac with every phase held, so the SC
high-pass does not appear).

.. image:: ecg_gain.png

The input noise density, referred to the ECG source, is shown below at tt
(noise bench, .noise estimate, with the SC resistors' estimate added).

.. image:: input_noise.png

The carrier current over code is shown below at tt (carrier_codes bench,
DC sweep with the carrier phase held low and high).

.. image:: carrier_codes.png

The differential I output in test mode is shown below at tt (testmode
bench). The lower panel marks the two windows of the production test.

.. image:: testmode_step.png

The ECG and I outputs of the model's 60 s record at tt are shown below
(model bench, 0.25 Hz breathing of 0.1 and 1 ohm, seeded noise). At full
code the breathing moves the I output by about 7 to 70 uV on its 0.5 V
baseline, so at this scale the trace shows the baseline and its
settling.

.. image:: model_record.png

6. Production test
------------------

In test mode the sequencer forces full code, connects the on-chip test
network (4.5 kohm of res_high_po across RA and LA, with its midpoint at
VCM) and toggles SHUNT, which places about 450 kohm across the network and
steps it by about 45 ohm. The tester reads the step at the I output and
compares it with the step predicted from the network's own resistors at
the test's conditions. The electrodes must be open, with no more than a
probe's 5 pF on RA and LA, because a 4.5 kohm load in parallel halves the
step.

The procedure is as follows, with all times in PH1 cycles (1 ms each).

1. Apply VDD, IBIAS, VCM and the five phases, hold RST_N low for at least
   one PH1 cycle and hold TEST high.
2. Release RST_N. TEST passes a two-flop synchroniser, and test entry
   restarts SETTLE, so SETTLE is asserted for 8 cycles after the third PH1
   edge. The code is held at 0 through SETTLE and applied (forced to 15)
   one cycle after SETTLE falls, about 12 cycles after RST_N is released.
   PRECHARGE holds both baseband low-passes fast for 8 cycles from the
   edge that applies the code.
3. SHUNT closes 16 cycles after the code is applied (about 28 ms after
   RST_N is released) and toggles every 16 cycles after that.
4. Average the differential I output (IOUTP less IOUTN) over the 4 cycles
   before SHUNT first closes, and again from 8 to 14 cycles after it
   closes. The amplitude is the first average less the second.
5. Pass the part if the amplitude lies within 15 % of the prediction
   below.

The prediction is 1.5 uA times the network's step times 37 dB. The table
below gives it at each corner, with the 15 % window, from the testmode
bench of the run named in section 4 (whole circuit, extracted first
stage, schematic elsewhere).

======  ===============  ==============  ===================  =================
Corner  Network step     Prediction      15 % window          Amplitude (run)
        (ohm)            (uV)            (uV)                 (uV)
======  ===============  ==============  ===================  =================
slow    50.58            5371            4565 to 6176         5070 (-5.6 %)
tt      44.21            4695            3991 to 5399         4764 (+1.5 %)
fast    37.90            4025            3421 to 4629         4268 (+6.0 %)
======  ===============  ==============  ===================  =================

The step changes with the corner because res_high_po's sheet resistance
does, so a tester that cannot read the network's resistors must take the
window of its process split. In the same runs SHUNT first closed
28.01 ms after the start, 27.9 ms after RST_N was released.

The test catches a dead or low-gain stage in the respiration path (both
preamplifier stages, the I demodulator and its baseband low-pass), a
carrier bit that is stuck or drawn at the wrong weight (a missing top bit
takes 8 of the 15 units and so about half the amplitude), an open test-network switch or electrode switch
(no step), a sequencer that never applies the code or never toggles SHUNT,
and a baseband low-pass that does not settle. It does not test the ECG
path, the Q output, the carrier code pins (test mode forces full code),
the high-pass corner, the noise, the CMRR or the input node's DC shift, and
a respiration gain error below 15 % passes. Those figures rest on the
sign-off runs of section 4.

7. Model of errors and noise
----------------------------

The Python model in model/ holds the respiration path as equations: the
square carrier's conversion through both stage poles,
(8/pi^2) times the sum over odd k of Re H(jkw)/k^2, the carrier current of
each code, the high-pass and low-pass corners, and the noise of each block
as a white plus 1/f density. The model bench (benches/model.py) fits every
parameter from block simulations that it makes at the same corner in the
same run, then runs a 4.6 ms transient of the whole analog core on
transistors, whose I output over its demodulated input is the figure that
the model must match. The table below gives its figures from the run named
in section 4 (model, with the transistor comparison on the extracted first
stage and schematic elsewhere).

======================================  ========  ========  ========  ===========
Figure                                  slow      tt        fast      Source
======================================  ========  ========  ========  ===========
Preamplifier gain, dB                   39.97     39.97     39.96     model fit
Stage-1 bandwidth, kHz                  72.5      64.9      58.1      model fit
Stage-2 bandwidth, kHz                  35.2      40.3      47.5      model fit
Square-carrier conversion               0.745     0.757     0.769     model
Full-code carrier, uA                   1.499     1.505     1.504     model fit
Respiration gain, dB                    37.37     37.54     37.67     model
Respiration gain, dB                    36.91     37.28     37.54     transistors
Model less transistors, dB              +0.46     +0.27     +0.13     model_agreement
Carrier amplitude noise, ppm            66.6      63.6      59.8      model fit
ECG to respiration, uV                  67.3      48.9      52.9      model
Resolution, ohm                         0.281     0.269     0.258     model
Crosstalk, dB                           -32.4     -17.6     -17.3     model
======================================  ========  ========  ========  ===========

Resolution is the peak-to-peak breathing change whose size at the I output
equals the rms of everything else in it from 0.05 to 2 Hz (a signal-to-noise
ratio of 1), in a 60 s record of 0.25 Hz breathing at full code with a
4 mV ECG of realistic shape (QRS complex, P and T waves, 60 to 72 beats per
minute) and seeded noise drawn from the fitted densities. Crosstalk is the
rms of the full-code carrier left at the ECG output over the rms of a 1 mV
peak ECG there. The ECG-to-respiration term is the I output's shift for a
2 mV ECG held at the demodulator input, and the resolution counts it.

The budget of a 0.1 ohm change is set by the carrier source's
low-frequency amplitude noise, which takes 83 to 85 % of the noise power
at the three corners (model bench, largest_share_pct), so the stretch row
on resolution is unmet (DEVLA design notes, notes 1.9, 10.2 and 10.5).
Long records that the sign-off run cannot afford run with
``make model_sweeps``: at every code a 4 mV ECG moves the respiration gain
by at most 0.0004 dB in the model, and a phase shift of the body's
impedance of 30 and 60 degrees leaves 0.56 and 0.12 of the I output at tt
(DEVLA design notes, note 10.4).

8. Layout and area
------------------

The first stage, preamp_stage1, with its input capacitors, feedback
capacitors and both SC resistors, is drawn by layout/preamp_stage1.py and
checked in the kit's KLayout rules, Magic's full rules and netgen
(configuration preamp_stage1). Every other block is a schematic, so its
area is an estimate. tools/area_estimate.py sums a footprint for each
device (its drawn body with the diffusion, contacts and spacing that an
instance needs), reads the ratio of the drawn stage's area to its own
device footprints, and scales every other block by that ratio. The drawn
stage is one row 1532 um long, so the ratio (6.3) includes wide routing
channels, and the estimate is an upper bound for a compact floor plan.
The table below was printed by ``make area``.

==============  =====  ================  ==============  ========
Block           Count  Devices (um2)     Area (um2)      Source
==============  =====  ================  ==============  ========
bias            1      3,003             18,872          estimate
carrier_source  1      6,580             41,355          estimate
test_network    1      1,739             10,932          estimate
preamp_stage1   1      41,490            260,760         layout
preamp_stage2   1      29,649            186,342         estimate
ecg_lpf         1      17,034            107,058         estimate
demodulator     2      22                278             estimate
baseband_lpf    2      64,930            816,148         estimate
sequencer       1      logic             4,900           flow
Total                                    1,446,645
==============  =====  ================  ==============  ========

The sequencer's figure is the die of its stock OpenROAD flow (70 by
70 um, 82 cells and 1018 um2 of cells after synthesis, DEVLA design notes,
note 2.6). The baseband low-passes take 56 % of the total, most of it in
their MIM capacitors. The drawn first stage is shown below (plot by
tools/plot_layout.py).

.. image:: preamp_stage1_layout.png

9. Open items
-------------

Every row or part that is not met or not built is listed, with its
reason, in signoff/pending, which every sign-off run prints. The items
below bear on the figures of this datasheet.

================================  ===============================================================
Item                              Reason
================================  ===============================================================
ECG-band noise (stretch)          about 6.9 to 7.0 uVrms against 6, set by the stages' own noise and the SC resistors' noise through Cin
Respiration resolution (stretch)  about 0.26 to 0.28 ohm against 0.1 in the model, set by the carrier source's flicker noise and the baseband low-pass
CPU budget                        a whole CI run took 580 CPU-minutes against the 150 of the budget
High-pass at tt                   the highpass bench's operating point at tt comes from ngspice's transient fallback; how far that moves the 0.698 Hz figure was not measured
Floating drains at start-up       while the supply ramps, drains with no DC path rise above the supply in the kit's quasi-static model; the first stage's are not examined
================================  ===============================================================
