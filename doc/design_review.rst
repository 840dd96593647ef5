.. ==============================================================================
.. design_review.rst  plan review findings and their coverage
.. ==============================================================================

DEVLA plan review
=================

1. Plan review
--------------

The plan, DEVLA architecture, was read against DEVLA specification for faults that can be shown by a
concrete case: headroom, range, stability and start-up at the worst corner,
sequences of the logic, and the CPU time of the longest run. The table below
gives each finding, its severity, the fix taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The SC resistor may move 0.4 C dV per cycle instead of 0.1 C dV, which
       puts each stage's high-pass near 3 Hz and the ECG gain below 39 dB.
     - blocks ecg_gain
     - The cell's charge per cycle and per volt is measured first, and Cf is
       chosen from it for a high-pass at or below 0.8 Hz.
     - sc_resistor bench, highpass and ecg benches
   * - 2
     - SETTLE released while the full-code carrier runs stores 6.75 mV on Cin,
       and stage 2 clips for about 0.1 s.
     - blocks chain, testmode
     - The sequencer holds the code at 0 through SETTLE and applies it one PH1
       cycle after release.
     - chain, testmode and startup benches with the RTL in the loop; the
       logic bench checks the order cycle by cycle against a reference
       model
   * - 3
     - With one pole the respiration budget is 1 dB optimistic, and a 20 kHz
       stage 2 starts test mode at -13%.
     - blocks testmode_amplitude
     - Stage 2 near 28 kHz with its pair at gm/ID 8 to 10, baseband corner
       30 Hz.
     - chain (resp_gain), testmode
   * - 4
     - The baseband follower rectifies the chopped ECG into about 1 mV at the I
       output.
     - blocks function rows
     - Both low-passes compare 1:4 to 1:8 capacitively attenuated copies of
       input and output.
     - chain prints the I output's ECG feedthrough; function_largest_ecg
   * - 5
     - The carrier cuts the ECG low-pass's average gm to 29 to 46%.
     - minor
     - The same attenuation keeps the gm within a few percent.
     - chain (ECG gain with the carrier at 20 Hz)
   * - 6
     - The chain run is too long for CI and too short for a 10 Hz baseband;
       a 10 uV step is near the default reltol.
     - blocks runs
     - Baseband at 30 Hz with a boosted precharge, chain and testmode near
       0.15 s at reltol 1e-4, minutes = 45 on the long benches.
     - CI wall time in the README; the check of the step at reltol 1e-6 is
       not run yet
   * - 7
     - The body model in parallel with the test network halves the baseline
       and cuts the test step by 75%.
     - blocks testmode_amplitude
     - RA and LA are open in the testmode bench but for a probe capacitance.
     - testmode bench
   * - 8
     - Junction leakage at 70 C is seven times the plan's budget, and the
       default tolerances cannot resolve 0.1 fC per cycle.
     - risks input_dc_shift
     - Balanced N and P junctions on each input node, tight tolerances, and a
       known-answer case of the charge measure.
     - injection bench and its known-answer case
   * - 9
     - Carrier imbalance near the limit with 40 um2 units.
     - risks carrier_imbalance
     - References and the N-to-P transfer from at least 8 units, no lvt
       devices in the mirrors.
     - carrier bench, 30 samples
   * - 10
     - Two SC resistors give 7.3 uVrms from 0.5 to 150 Hz at Cin 10 pF.
     - minor (stretch)
     - Recorded as expected unmet unless Cin grows.
     - noise bench

A further claim, that off switches across Cf conduct picoamperes at the fast
corner, was not upheld. Every switch at these nodes is off with its gate at a
rail, so its channel current is negligible and only its junction leakage
counts (finding 8).

2. Second review
----------------

A second reading of the plan, with nothing simulated, raised the cases below.
Each was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 1
     - A differential-difference CMFB pair in stage 2 is fully steered by the
       carrier (0.34 V per side) and the ECG, so its loop gain vanishes and a
       small mismatch current walks the common mode into the rails.
     - Each stage senses its output common mode on two MIM capacitors whose
       DC level is set by pseudo-resistors and cleared during SETTLE, so the
       sense stays linear at any differential swing. The pair compares the
       sense node with VCM.
     - loops bench, which also breaks the stage-2 common-mode loop with the
       outputs held 0.34 V from VCM per side (61.9 degrees at tt, 64.6 at
       slow, 59.4 at fast, and at least 58.8 over 30 mismatch samples at
       tt, DEVLA design notes, note 4.14).
   * - 2
     - Respiration resolution has no share for the carrier's amplitude noise
       or the baseband follower's noise, and 22 ppm of the baseline is only
       2.2 uV of slow gate noise.
     - The resp_noise bench runs low-frequency .noise on bias with
       carrier_source and on baseband_lpf. It reads 116 ppm of carrier
       amplitude noise and 13.4 uV of baseband noise from 0.05 to 2 Hz at tt,
       both above the 22 ppm and 10.5 uV that 0.1 ohm makes, so the case
       held.
     - resp_noise bench. The model that should share out the budget is not
       built, and the resolution row stays open.
   * - 3
     - A prediction of the test step from RA to LA with the switches in it
       cancels a resistive switch out of the test-mode row.
     - The testmode bench predicts delta R from the test network's resistors
       alone at the same corner. The RA to LA step is printed only as a
       diagnostic.
     - testmode bench
   * - 4
     - With the SC switches held in one phase the SC resistors' 4kT/Req noise
       is absent from .noise, so the ECG-band row reads only the amplifiers.
     - The noise bench adds each SC resistor's 4kT/Req current, with the
       measured Req, referred through Cin, and states that the sum is an
       estimate.
     - noise bench

3. Changes after the review
---------------------------

The first cut departs from the plan in four places. Each was checked
against the cases that the plan's choice was meant to cover.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Reason
     - Covered by
   * - The sequencer has a PRECHARGE output that holds the baseband boost
       for 8 PH1 cycles after the code is applied.
     - The code is held at 0 through SETTLE, so a boost during SETTLE
       precharges the baseband outputs to a zero baseline.
     - chain and startup benches, with the RTL in the loop
   * - The baseband low-pass has a 1.6 kHz RC ahead of each input and no
       attenuators.
     - The attenuated copies recovered from the operating point at
       different rates and moved the I output by 0.28 mV per 50 ms, more
       than the 1 ohm step. The RC removes the carrier ripple and the
       chopped ECG that the attenuators were for.
     - filters_baseband bench; the chain prints the I output's ECG
       feedthrough
   * - Stage 2's pair runs in weak inversion with a res_high_po resistor
       between its sources instead of at gm/ID 8 to 10.
     - A pair at gm/ID 8 to 10 leaves its tail under 0.1 V at 1.6 V. The
       degeneration gives the same linear range.
     - loops bench (bandwidth per corner); chain and testmode
   * - Stage 2's compensation capacitors are 4.7 pF, which sets its closed
       loop near 40 kHz at tt instead of the plan's 28 kHz.
     - At 28 kHz stage 2 also slewed on the carrier edges, and the test-mode
       amplitude read -15.89 % at slow (DEVLA design notes, note 4.15).
     - conversion, loops, stage2_loaded, ecg and testmode benches at tt,
       slow and fast

4. Review of the first cut
--------------------------

A reading of the first cut, with diagnostic copies of the chain and testmode
benches run at tt, raised the cases below. The table gives the fix taken and
the bench or run that now covers each one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Stage 2 loses 1.4 dB of ECG gain whenever the demodulators switch,
       because the chopped ECG sees each baseband prefilter's 10 Mohm input.
       The ecg bench held PHI and PHQ still and hid the loss.
     - blocks function_ecg_with_carrier
     - Stage 2 has a common-source output stage. The ecg bench switches PHI
       and PHQ as in operation.
     - ecg bench; stage2_loaded bench and its own row; chain
   * - 12
     - The chain's 1 ohm step read 39.04 dB because the I output drifted by
       39 uV between the two windows while the step itself was 97 to
       98.5 uV (36.1 dB).
     - blocks resp_gain
     - The chain runs two identical rigs and only one sees the step, so the
       difference of their I outputs is the step's response alone. A single
       run with a fit of offset, decay, step and the ECG's sine and cosine
       was tried first and spread from 42 to 256 uV against 96 uV, because
       the ECG feedthrough at the I output is not sinusoidal.
     - chain bench; the pair of runs with and without the step at tt
       recorded in the design notes
   * - 13
     - The whole-chain runs cost about 45 CPU-minutes a corner, their charge
       tolerance was loosened to 1 pC, and the slow runs stopped.
     - blocks landing on 2 cores
     - Single-device carrier mirrors, a 100 Hz baseband corner, a 16-cycle
       SHUNT period, shorter windows, carrier phases that start one PH1
       cycle before the code in the chain and testmode decks, KLU, and a
       chain run that ends at 27 ms with its ECG fit after a 2 ms average.
       The whole-chain decks run at ngspice's default tolerances, with no
       loosened charge tolerance. The CPU time is recorded in the README
       from the CI run, and the run is still over the budget.
     - CI run; the chain and testmode runs at reltol 1e-6 at tt and slow
       (design notes, notes 6.18 and 7.5)
   * - 14
     - Benches typed figures from elsewhere (test-network resistor sizes,
       the SC charge per volt of a 3.5 um unit).
     - risks testmode_amplitude, input_dc_shift
     - The testmode bench instances the test network's own resistor cell.
       The noise and injection benches measure the SC charge per volt on a
       spare pair of cells in the same run.
     - testmode, noise and injection benches
   * - 15
     - The injection bench found no operating point at slow (singular at a
       0.42 by 20 um nfet_01v8 diode).
     - blocks input_dc_shift at slow
     - That size falls in a bin whose pclm is negative at ss. The diode is a
       string of four 0.6 by 16 um devices, and tools/bins.py checks every
       device's bin.
     - injection bench at slow; tools/bins.py

5. Review of the changed architecture
-------------------------------------

The changed parts (single-device carrier mirrors, the stage-2 output stage,
the 100 Hz baseband, the shorter SHUNT period, the SETTLE gates of the ECG
low-pass and the resized first stage) were read against DEVLA
specification alone, with small runs of each cell at the three corners.
The review found no fault that blocks a row. It read the SHUNT period at
32 cycles, before it became 16. The table gives what it showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 16
     - Stage 2's closed-loop bandwidth is 24.2, 28.1 and 32.9 kHz at slow,
       tt and fast (-14 % and +17 %), set by the MIM Miller capacitor's
       corner and the pair's gm. Single-pole settling of the square moves
       the respiration gain by about -0.4 and +0.35 dB.
     - minor
     - Not fixed. The spread is listed open, and the model is to take the
       stage-2 bandwidth per corner.
     - loops bench; chain at every corner
   * - 17
     - PRECHARGE stays asserted for 7 PH1 cycles after the code is
       applied, not 8, because its count starts on the edge that applies
       the code.
     - minor
     - Fixed: PRECHARGE is released 8 cycles after the edge that applies
       the code (DEVLA design notes, note 2.4).
     - logic bench; chain and startup benches
   * - 18
     - Stage 2's local Cc loop had 9 degrees differential and 31 common
       mode, unseen by the closed-loop bench.
     - blocks stability
     - 330 kohm, 6 pF RC network per cascode node, degenerated CMFB pair
       (DEVLA design notes, note 4.17).
     - loops and stage2_recovery benches
   * - 19
     - Drawn SC cells move about twice the schematic cell's charge; at
       gmin 1e-14 S the first stage's high-pass is 1.2 to 1.3 Hz.
     - blocks highpass_corner
     - Cf two 1 pF units, Cin twenty (DEVLA design notes, note 3.8).
     - highpass bench at gmin 1e-14 S

Cases worked through without a fault: carrier headroom of every unit and
cascode at the three corners (smallest margin 71 mV), the self-biased PMOS
reference loop (82 degrees or more), stage-2 stability in closed loop (case
18 gives the local loop) and swing at slow with the full carrier and the
ECG, the baseband precharge and release, the sequencer's reset, settle,
test entry and exit and reset while running, and the stage-1 headroom at ss
and ff. The carrier mismatch, the I output ripple and ECG feedthrough, the
ECG low-pass start-up and the SC resistor with 0.5 um switches were not run
by the review.