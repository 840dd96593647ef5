.. ==============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ==============================================================================

DEVLA design notes
==================

Each note gives a failure met while the first cut was designed, its cause and
its fix. Figures are from the schematic at the corner named, through the bench
named, unless a note says otherwise.

1. Carrier source and bias
--------------------------

1.1 Mirror lengths above 20 um
   The model has no bin above L = 20 um, so the long mirror units first drawn
   as single devices failed to simulate. Long units are series strings of
   devices at or below 20 um.

1.2 Narrow long PMOS at the slow corner
   A pfet_01v8 of W 0.42 um and L 20 um falls in a bin that fails at ss. The
   units use W 0.55 um.

1.3 PMOS reference too low at 1.6 V
   A strong-inversion PMOS receiver left the bias sink out of saturation at
   1.6 V. The receiver runs in weak inversion, a level shifter sets the
   cascode gates, and the cascode bias has a branch of its own. The IREF pin
   then sits at 0.78 V (tt), 0.52 V (slow) and 1.06 V (fast).

1.4 Composite string error in the carrier
   The references and the output strings were built from different numbers
   of series units, so their composite currents differed by about 3% per
   unit. The carrier bench at tt over 30 samples read a mean imbalance of
   -17.3 nA with a sigma of 4.2 nA. Every mirror unit is now one 2 by 20 um
   device (40 um2) at 100 nA, and the references are counts of that unit: 8
   in the NMOS reference, 7 in the transfer with a 1-unit tail, and 8 in the
   PMOS reference. The carrier bench at tt over 30 samples now reads a mean
   of 2.7 nA with a sigma of 10.1 nA (-27.4 to 32.9 nA as mean minus and
   plus 3 sigma, schematic). The unit runs at gm/ID 15 instead of 8, because
   L cannot exceed 20 um in one device, so its current mismatch per unit
   area is about twice that of the strings. The carrier source went from
   262 to 124 MOSFETs. The carrier bench reads 3.5 uA of supply at full
   code, the bias block included.

1.5 Mid-rail switches at the slow corner
   With mid-rail terminals at 1.6 V and 0 C, the PMOS of a transmission gate
   barely conducts. The test-network electrode switches grew to W 200 um and
   the shunt switch to W 100 um, which keeps the switched step within 0.3% of
   the resistors alone (testnet_check bench: 44.20 ohm against 44.21 ohm at
   tt, 50.43 against 50.58 at slow, 37.90 against 37.90 at fast).

1.6 Bridge switch drop
   A W 1 um bridge switch dropped 190 mV at full code. It is W 4 um.

1.7 Bench vectors lost between analyses
   ngspice drops `let` vectors when a new analysis opens a new plot, so a
   figure read after a second op was stale. Values that must survive are
   kept with `set`.

1.8 Reference copies in another model bin
   The first single-device cut fed the NMOS reference from four W 16 um
   copies of the W 4 um receiver units. The wider devices fall in another
   model bin and gave 149 nA each instead of 200 nA, so every unit carried
   75 nA (carrier bench, tt). The copy is sixteen devices equal to the
   receiver units.

2. Sequencer in the simulator
-----------------------------

2.1 Each PH1 edge counted twice
   With adc_bridge thresholds at 0.3 and 0.7 of the supply, a rising PH1
   passed through the unknown state, and Icarus took 0 to x and x to 1 as two
   rising edges. SETTLE fell after 4 cycles instead of 8. Both thresholds now
   sit at mid-supply.

2.2 Operating point without SETTLE
   d_cosim outputs read 0 at the operating point, before Icarus has seen the
   reset, so SETTLE was low while the first operating point was solved and
   the SC-biased nodes had no DC path. SETTLE and PRECHARGE leave the RTL
   active low and pass one kit inverter, so both are asserted at the
   operating point.

2.3 Baseband precharge to a zero baseline
   DEVLA architecture (section 2) boosts the baseband low-passes while SETTLE is asserted, but the
   code is held at 0 through SETTLE, so the boost precharged the outputs to
   a zero baseline and the real baseline then settled at the 30 Hz corner. A
   separate PRECHARGE output stays asserted for 8 PH1 cycles after the code
   is applied.

3. SC resistor
--------------

3.1 Charge per cycle
   The sc_resistor bench holds 10 mV across two copies of the cell with
   opposite signs and integrates the charge drawn over 10 PH1 cycles, so
   the injection common to both cancels. In PH2 the series pair (0.5C)
   charges to VA - VB while C3 and C4 are shorted. In PH1 the pair shares
   its charge with C3 and C4 in parallel (2C) and keeps 0.1 C dV, so the
   next PH2 recharges it by 0.4 C dV and Req = 2.5/(fC), not the 10/(fC) of
   the reference thesis. A first 3.5 um unit (27.2 fF) moved 11.43 fF per
   volt per cycle (0.42 C).

3.2 Unit and Cf
   With the 0.4 C transfer, a 25 fF unit and Cf = 1 pF put the high-pass
   at 1.8 Hz. The unit is now a 2 um MIM square (9.52 fF with its
   perimeter at tt), which the bench measures at 4.45 fF per volt per cycle
   (0.468 C, switch parasitics add about 17%), so Req is 224 Gohm at tt,
   198 Gohm at slow and 285 Gohm at fast. Cf is one 1.0 pF unit and Cin ten
   of them, which gives 1/(2 pi Req Cf) of 0.71, 0.71 and 0.64 Hz. The
   highpass bench reads 0.60 Hz at tt from the decay of a step, so the
   cell moves about 15% less charge in the stage than on the bench. The
   cause is not found yet.

3.3 Bench tolerances
   With abstol 1e-17 and chgtol 1e-20 the sc_resistor bench stopped at the
   first phase edge (timestep too small), because abstol also bounds the
   phase drivers' edge currents. It runs with abstol 1e-15, chgtol 1e-18,
   reltol 1e-6 and gear integration, and the charge reads the same over a
   later window. The injection bench uses the same settings.

3.4 SC resistor charge at 70 C
   Both stages' input nodes shifted 16 to 18 mV at fast and 70 C, and the
   shift was set by the SC cell itself. Measured as on the sc_resistor
   bench, the cell drew 0.060 fC per cycle in common at fast and 70 C
   (0.027 fC of it remains at 27 C), against 3.51 fF per volt per cycle.
   With 0.5 um PMOS switches the common charge is 0.015 fC at fast and
   70 C and 0.030 fC at slow and 70 C, and 0.64 um overshoots to -0.063
   and -0.044 fC. The injection bench reads 6.25 mV at slow and 70 C on the
   schematic.

3.5 SC middle nodes in the drawn stage
   In the first drawn stage the SC devices were routed through the main
   channel, and the middle nodes carried 18 to 31 fF of extracted
   capacitance against 9.5 fF units. The injection bench read 593.8 mV at
   fast and 70 C and the highpass bench 1.07 Hz for stage 1 at tt, both on
   the extracted stage of the earlier sizing. Each SC resistor is now a
   compact block whose middle nodes never leave it, C1 and C2 meet on metal
   4 beside the capacitors, and each track runs only between its own pins,
   which brings the nodes to 2.7 to 20.7 fF. The highpass bench reads
   0.959 Hz at tt on the extracted resized stage, against the 1 Hz limit.
   Magic also extracts 3 to 4 fF between the plates of every 2 um unit
   besides the device. Larger SC units with Cf and Cin grown would restore
   the margin.

3.6 Drawn SC cells and the spare pair
   The injection bench divided each node's net charge per cycle by the
   charge per volt of a spare pair of schematic cells. Two runs of the
   extracted stage that differ only by a 2 mV differential input step at
   2.25 ms give the drawn cells' own value as the per-cycle charge
   difference over the gap difference: 10.3 fF per volt per cycle at slow
   and 8.2 at fast (70 C, ten cycles after the step), against the spare
   pair's 5.21 and 3.35. Stage 2's schematic cells read 5.3 and 3.4 the
   same way. With each stage's own value the per-cycle shift of both
   stage-1 nodes settles to -14.5 mV at slow and -30.0 mV at fast, and
   stage 2's to -6.1 to -6.4 mV, where the bench printed 23.6 and 69.0 mV.
   The 20.5 against 23.6 mV that it gave the two stage-1 nodes at slow was
   the gap that SETTLE's release leaves on each (-8.9 and -5.4 mV) times
   the wrong charge per volt. The extra charge per volt is the drawn
   cell's wiring and the 3 to 5 fF between MIM plates (note 3.5). The
   bench now takes each stage's charge per volt from its own two sides
   (note 6.6).
   The input nodes carry 0.244 um2 of N and 0.267 um2 of P diffusion each,
   as the schematic does, so the fast failure is not the junctions. It is
   clock coupling onto the cells' switched nodes (n1, n4, p, q3, q4), 15 fF
   in each cell, from the switch pins crossing the clock tracks. At fast,
   with the extracted netlist edited, removing the 22 capacitors (14.0 fF)
   from PH1 and the cells' PH1 complement to those nodes moves stage 1
   from -68 and -75 mV to +6.7 and -0.3 mV (bench figure with the spare
   pair, fourth cycle), removing the PH2 ones leaves -50 and -56 mV, and
   removing the 12 capacitors (14.0 fF) from the clocks to ga and gb
   themselves leaves -72 mV on both. Each node's PH1 and complement
   couplings are nearly equal (1.38 and 1.34 fF on p) but switch about
   10 ns apart. The layout is not changed yet.

4. Preamplifier stages
----------------------

4.1 Mirror devices in different model bins
   The stage currents first came out at 5.6 and 3.7 uA instead of 8.9 and
   6 uA, because mirror devices of W 3 um and W 35 um fell in different
   model bins. Every lvt mirror device is now at least 7.5 um wide, and
   each CMFB diode is one unit of its sinks.

4.2 CMFB offset
   The CMFB pair at short L had unequal drain voltages and a 24 mV
   systematic offset. A matching cascoded diode on the dump side and a
   longer pair remove it.

4.3 Stage-1 common-mode margin
   The pole at the sinks' gates sat below the common-mode crossover and
   left 8 degrees of margin. A cascoded CMFB diode with 500 nA of fixed
   current lowers that node's impedance, and the margin is 60 degrees.

4.4 Stage-2 open-loop gain
   With the sources and sinks at about 0.1 V and lvt cascodes at L 0.5 um,
   stage 2 had 43 dB of open-loop gain and the ECG gain lost about 1 dB.
   The cascode bias was resized for about 0.15 V, the lvt cascodes are at L
   2 um and the pair at L 1 um, which gives 60 dB at 10 Hz.

4.5 Common mode high at the slow corner
   A CMFB pair at gm/ID 6 needs about 0.85 V of VSG at ss and 0 C, which
   pushed its tail into triode and the output common mode 50 to 80 mV
   high. The pair is at gm/ID 15 and L 2 um.

4.6 Operating point on the SC middle nodes
   The first ecg run read 13.9 dB. The operating point failed on the SC
   cells' floating middle nodes and fell back to a transient one, and the
   capacitive common-mode sense kept a wrong charge. Every deck sets
   rshunt to 1e18 ohm, and SETTLE also clears the common-mode sense
   capacitors through transmission gates to both outputs. The same fault
   at first left the ECG low-pass outputs near ground in the chain runs.

4.7 Flicker noise of the sinks
   The first noise estimate was 137 to 143 nV/rtHz at 9.5 kHz, about 85%
   of it from the flicker noise of fifteen minimum NMOS sink units per
   side. The sinks are five 1.2 by 16 um units per side and the input
   pair four 70 by 0.5 um devices per side. The long sinks then sat in
   triode at 0.18 V and halved the stage-1 bandwidth, so the cascode bias
   is one 0.42 by 20 um diode at 200 nA, which leaves about 0.27 V across
   the sinks.

4.8 Stage-2 pair headroom
   An lvt pair at gm/ID 8 to 10 leaves its tail under 0.1 V at 1.6 V with
   VCM at 0.8 V. The pair runs in weak inversion with about 70 kohm of
   res_high_po between its sources (gm R/2 near 1), which widens its
   linear range. The resistor's spread is what moves stage 2's bandwidth by
   about 10% over the corners, and stage 1 moves by +11% and -15%.

4.9 Stage-1 noise
   The noise bench at tt read 58.2 nV/rtHz at 9.5 kHz against the 24 to 30
   of DEVLA architecture, section 5. Its contributor table at 9.5 kHz gave
   the following shares of output noise power and input-referred
   densities (schematic, tt).

   =======================  ========  =========  ========  =========
   Group                    Before    nV/rtHz    After     nV/rtHz
   =======================  ========  =========  ========  =========
   stage-2 sinks            52.9 %    42.3       74.4 %    42.3
   stage-1 sinks            21.2 %    26.8       7.3 %     13.3
   stage-1 input pair       15.9 %    23.2       12.4 %    17.3
   stage-1 NMOS cascodes    4.5 %     12.3       < 1.1 %   < 5.2
   stage-1 top sources      3.1 %     10.2       1.8 %     6.5
   =======================  ========  =========  ========  =========

   Stage 1's sinks sat at 0.27 V against a Vdsat of 0.27 V, and the fold
   node's 200 kohm let the 8 by 1 um cascodes' flicker noise through.
   Stage 1 now runs 5 uA a side with four 200 by 0.5 um pair devices a
   side, each sink unit is two 1.2 by 16 um devices in series held at about
   0.42 V, the cascodes are 16 by 4 um, and a 60 by 60 um MIM load keeps
   the bandwidth near 85 kHz. The noise bench reads 49.03, 50.35 and
   48.47 nV/rtHz at tt, slow and fast on the schematic. Stage 2's sinks
   now set the floor.

4.10 Cascode bias diode in a failing bin
   The injection bench at slow and 70 C found no operating point (singular
   at the stage-1 cascode bias diode). An nfet_01v8 of W 0.42 and L 20 um
   falls in a bin whose pclm is negative at ss ("Pclm = -0.00432 is not
   positive"), so the device carries no current at ss, and the earlier slow
   noise figure was solved with the diode dead. tools/bins.py places every
   device of every cell in its model bin and, with --simulate, runs each
   size alone at tt, ss and ff and 0, 27 and 70 C. It found nfet_01v8 and
   pfet_01v8 at 0.42 by 20 um failing at ss, and pfet_01v8 at 0.55 by 8 to
   16 um failing at ff, which no cell uses. The diode is now a string of
   four 0.6 by 16 um devices. The per-size runs have not been repeated on
   the final sizes.

4.11 Stage-1 common-mode margin
   With the series sinks the loops bench read 40.6 degrees of common-mode
   margin at tt. The CMFB tail is 200 nA and the fixed diode current
   600 nA, and the margin reads 54.6, 57.4 and 51.5 degrees at tt, slow and
   fast (loops bench, schematic).

4.12 Stage-2 gain with the demodulators switching
   With the carrier off the demodulators still chop the ECG into the
   baseband prefilters. The 10 Mohm input there carries the full chopped
   ECG while the 10 pF holds only its average, so each stage-2 output sees
   about 5 Mohm at 20 Hz. A single stage held to 28 kHz has a loop gain
   near 5 into that load, and its 20 Hz gain was 18.42 dB (stage2_loaded
   bench, tt, schematic). A larger prefilter resistor does not help,
   because the poly's own capacitance holds its impedance at the carrier
   harmonics near 20 Mohm. Stage 2 now has a common-source output stage of
   1.2 uA a side. Its 6.7 pF compensation capacitors return to the cascode
   sources, which avoids a right-half-plane zero, and the common-mode sense
   pair is swapped because the new stage inverts. The stage2_loaded bench
   reads 19.96, 19.95 and 19.96 dB at tt, slow and fast, and stage 2 draws
   8.3 uA at tt (schematic). The ecg bench, now with PHI and PHQ
   switching, read 38.23 dB at tt with the old stage 2.

4.13 Stage-2 bandwidth spread
   The stage-2 bandwidth in the loops bench moved from 28.3, 25.4 and
   31.3 kHz (tt, slow, fast) to 28.1, 24.2 and 32.9 kHz with the output
   stage. The earlier spread was narrowed by a 1.3 dB gain drop between 1
   and 10 kHz that the held I demodulator's prefilter caused. The pair's gm
   is 26.4, 26.4 and 25.9 uS over the corners (operating point), so the
   spread is the MIM capacitors' share plus the degeneration resistor's.

5. Low-passes
-------------

5.1 Baseband drift from the input pseudo-resistor
   At first the baseband output drifted by -16 mV per 50 ms at tt. The
   input pseudo-resistor rectified the demodulator's dips at each carrier
   edge and settled at a different rate from the output one, and any
   difference between the two attenuated copies reaches the output
   multiplied by seven. A 1.6 kHz RC (ten res_high_po segments of about
   1 Mohm and 10 pF of MIM) now filters each input.

5.2 Baseband input pair at the slow corner
   The NMOS pair could not follow the N side at 0.55 V at ss, 0 C and
   1.6 V, so the DC gain read 1.21 and the settled output was 94 mV off.
   The pair is PMOS lvt (VSG about 0.37 V at slow) with NMOS mirror loads.

5.3 Baseband attenuators removed
   After 5.1 and 5.2 the output still crept by -0.28 mV per 50 ms at tt
   and -1.26 mV at fast, because the attenuated copies start away from
   their DC level after the operating point and recover at different
   rates. The RC of 5.1 already removes the carrier ripple and the chopped
   ECG ahead of the OTA, so the attenuators and pseudo-resistors were
   removed. The OTA compares the filtered input with the output, and a
   0.5 nA tail with 28 pF per side keeps the corner near 30 Hz. Drift is
   now -0.04 mV per 50 ms at tt. This departs from DEVLA architecture and is entered
   in the review.

5.4 Baseband noise
   Flicker noise of the OTA, raised by the 1:8 attenuators, gave 211 uV
   from 0.05 to 2 Hz. Without the attenuators and with a 32 um2 pair and
   32 um2 loads it is 13.4 uV at tt (resp_noise bench), against the
   10.5 uV that 0.1 ohm makes at the I output.

5.5 Baseband corner raised to 100 Hz
   With the 30 Hz corner the I output ended PRECHARGE 1.5 mV short of its
   settled baseline and approached it with a 5.5 ms time constant, and it
   then crept by about 1 uV/ms (chain bench at tt, 95 ms exploratory run,
   schematic). Against a 96 uV step this needed windows far apart and a
   run over 100 ms. Each follower's tail is now six 10 nA units in series
   (1.7 nA), which puts the corner near 100 Hz, and the PRECHARGE boost is
   about twelve times. The follower dropped 28 devices a side. The reading
   of the changed design found both loop crossovers with 77 degrees of
   margin or more at slow and a release step of 0.07 to 0.5 mV, which
   settles within a few milliseconds.

6. Simulation cost
------------------

6.1 Time points at the carrier edges
   The whole chain first took about 9.5 minutes per 20 ms at tt, with
   about 90 time points at each PHC and PHQ edge, set by the charge
   tolerance. chgtol at 1 pC cuts that by three. The chain and testmode
   runs were also shortened by placing the two step windows one ECG period
   apart, so that the ECG feedthrough cancels without 50 ms windows.

6.2 Slow corner with the loose charge tolerance
   At slow the chain run stops at a PHQ edge near 11.2 ms and the testmode
   run at a carrier edge near 22.3 ms (timestep too small, cause
   unrecorded) with chgtol at 1 pC. Gear integration, the sparse solver,
   itl4 at 100 and gmin at 1e-11 all stop at the same place. The default
   chgtol and 0.3 pC both pass the first 16 ms, at 3.5 and 1.7 times the
   time points. The tighter tolerance is not adopted yet, because it
   would put the chain run near 75 minutes.

6.3 Startup operating point at slow
   With the supplies at zero the operating point at slow did not converge
   (gmin and source stepping failed), and a run with uic stopped at its
   first time point. The cause was the stage-1 cascode bias diode in a
   failing model bin (note 4.10). With the diode resized the startup bench
   at slow runs from zero supply and prints a settle time of 39.9 ms
   (schematic with the extracted first stage).

6.4 Cost of a carrier edge
   With the carrier off a whole-chain run took about 970 time points and
   11 CPU-seconds per millisecond at tt, and with the carrier on about
   1640 time points and near 40 CPU-seconds per millisecond on a loaded
   machine (scratch runs of the chain deck, 12 and 14 ms). Every carrier
   period holds four edges (PHC with PHI, and PHQ a quarter period later),
   and each stage settles after each edge, so the count is set by the
   circuit's own dynamics. The single-device carrier mirrors cut the
   circuit from 582 to about 430 MOSFETs and the per-point cost by 28 %.
   The chain and testmode runs still cost tens of CPU-minutes a corner,
   and the whole CI run is over its budget (README, section 3).

6.5 A second sequencer in one run
   ngspice's d_cosim with Icarus loads the sequencer once per process. A
   second instance in the same run reports mismatched input and output
   counts (7/0, 8/0), and after reset a second transient does not restart
   it (SETTLE never falls). The chain's twin core therefore takes its
   control nets from the first rig's drivers instead of a sequencer of its
   own.

6.6 Cost of the injection bench
   On the extracted stage at slow and 70 C the signoff run was stopped at
   15 minutes, and a direct ngspice run of the same deck took 23.5
   CPU-minutes: 1252 s for its 22.25 ms main run (135,890 steps) and 280 s
   for its 5 ms second run. At reltol 1e-6, abstol 1e-15 and chgtol 1e-18
   every phase edge takes 1100 to 1450 steps within 20 us, about a thousand
   of them under 10 ps while PH1 and the cells' local complements switch
   (those of the drawn stage about 10 ns after stage 2's), at 7 to 9 ms a
   step for 2839 equations: about 10 CPU-s an edge, four edges a cycle,
   against about 2.5 s on the schematic. The 1 us step bound added about
   900 steps a cycle between edges. The net charge per cycle also needs
   cycles to settle: the cells' C3 and C4 nodes float in PH2 and share
   with the pair in PH1, and keep about 0.66 of their distance from their
   settled level each cycle (+27 mV from A at slow on the schematic). From
   the old operating point, with every switch open, the first PH1 edge
   left them near +209 mV, so the old 16-cycle window still read low:
   6.22 mV at slow on the schematic, where the per-cycle figure settles
   near 7.0 mV.
   The bench now takes its operating point with both phases high, which
   ties every SC node to its own end, parts the phases at 5 us, releases
   SETTLE at 0.25 ms and measures 2 cycles after 4 (to 6.25 ms); from there
   the figure falls towards its settled value. The second run is gone:
   each stage's charge per volt comes from its own two sides, which a
   -1 mV differential input step at release sets 10 to 15 mV apart in
   stage 1 and 95 to 146 mV in stage 2, on the assumption that the two
   mirrored sides draw the same charge (they do to 0.1 % on the extracted
   stage with the step runs of note 3.6). The phases and SETTLE are driven
   by current sources across 1 kohm, because voltage sources on the
   inverter inputs stopped runs at 2.01 and 6.01 ms (timestep too small,
   at their branches). The step is bounded at 20 us (10.83 against
   10.94 mV with 1 us, at slow on the schematic with the spare pair). The
   known answer reads 0.1 fC. Through signoff sim (signoff/devla.toml
   injection --corner slow or fast --at temp=70, with and without
   --schematic), timed with time, the machine's load near 12 on 8 cores:

   ======  =========  =======  =========  =======
   corner  schematic  CPU      extracted  CPU
   ======  =========  =======  =========  =======
   slow    7.59 mV    0.8 min  14.76 mV   3.9 min
   fast    10.18 mV   0.9 min  31.99 mV   4.0 min
   ======  =========  =======  =========  =======

   The figures stand above their settled values: on the extracted stage
   by about 0.3 mV at slow and 2 mV at fast, on the schematic by up to
   4 mV. At slow on the extracted stage the old deck read 24.36 mV with
   the spare pair; its own 16-cycle window with each stage's two-side
   charge per volt reads 14.67 mV, against 14.76 mV from the new deck.
   Where the schematic settles depends on the start: at slow it settles
   near 7.0 mV after an operating point that ngspice found only by its
   transient fallback, and near 4 mV after a converged one, in which the
   cells' isolated C1-C2 nodes start at 0 V instead of 0.35 V. Those nodes
   see only MIM capacitors, so the cause is not found.

7. Whole chain
--------------

7.1 ECG stored at SETTLE release
   In the first chain runs SETTLE fell at 8.01 ms with the 20 Hz ECG near
   its peak, so Cin stored 0.84 of the ECG amplitude. The stored offset
   decays at the 0.6 Hz high-pass and moved the I output by tens of
   microvolts between the two step windows. With the 4 mV ECG it added to
   the carrier and the ECG at stage 2, which clipped on each ECG peak, and
   the respiration gain read 40.98 dB. The chain bench now sets the ECG
   phase so that it crosses zero at SETTLE release, which is the steady
   state that the rows describe.

7.2 ECG low-pass after power-up
   From a supply ramp the ECG low-pass's attenuated nodes start at ground
   and recover through their pseudo-resistors, and the output common mode
   still moves at 60 ms at tt (0.52 V against 0.9 V). The startup bench
   prints no settle time when an output still drifts over its last 10 ms.
   SETTLE now ties each attenuated node to its undivided node through a
   transmission gate, and the startup bench prints a settle time at slow.

7.3 Respiration step measured against a twin
   A 95 ms chain run and its copy without the step at tt gave the true
   step response as their difference, 95.9 uV settled. A single-run fit of
   offset, exponential drift, a ramped first-order step and the ECG's
   sine and cosine (first at two harmonics, then four and six, with and
   without a linear term, windows from 20 to 95 ms) gave 42 to 3213 uV
   depending on the window and terms, because the ECG feedthrough at the
   I output is not sinusoidal (82 uV with the 4 mV ECG) and the baseline
   drifts. The chain bench now runs two analog cores on the same sequencer
   outputs, and only the first sees the step, which comes at 10 ms while
   PRECHARGE holds the baseband fast. The difference of their I outputs is
   averaged over the two halves of the window from 17 to 40 ms, and the
   bench prints both halves' disagreement (step_drift_uv). A 12 ms run of
   the pair at tt gave 95 uV between the two cores, which confirms that
   the twin follows the first rig's sequencer.

7.4 SHUNT period
   SHUNT toggled every 64 PH1 cycles, so the testmode run needed 95 ms.
   With the 100 Hz baseband, 16 cycles are about ten time constants, and
   SHUNT now toggles every 16 cycles. The testmode bench averages the I
   output over the 6 ms before SHUNT closes and from 8 to 14 ms after it,
   and runs 40 ms. At slow it reads -13.9 % against the prediction
   (schematic with the extracted first stage), close to the -15 % limit.
   The test-mode step is about 4.7 mV at the I output, so the settling
   after PRECHARGE (tens of microvolts) does not matter there.


8. First stage layout
---------------------

8.1 Arrangement
   layout/preamp_stage1.py places the kit's Magic device generators and
   draws the placement, matching and wiring itself. The PMOS row lies above
   a channel of horizontal metal-3 tracks and the NMOS row below it, and
   side a (ga, OUTN) mirrors side b about the vertical axis. The input pair
   is a one-dimensional common centroid ABBAABBA with a dummy at each end,
   the sinks are interdigitated with dummies, Cin and Cf are per-side unit
   arrays with Cf at the centre and a dummy ring, and the SC resistors are
   mirrored blocks. ga and gb each carry 0.244 um2 of N and 0.267 um2 of P
   diffusion, as the schematic does with its 0.5 um SC PMOS switches.

8.2 Gate-node coupling
   The first extraction put 145 fF between ga and OUTN, which adds to Cf,
   because the metal-5 strips of both nets ran side by side across every
   array row. The gain read 19.34 dB against 19.96 dB on the schematic
   (stage1_gain bench, tt). The strips now stop at their last unit, a VSS
   strip lies between gate and output strips, and the coupling is 56.5 fF,
   the share inside the Cf unit itself.

8.3 Checks met on the way
   Magic's capm.11 needs 1.34 um from a MIM to unrelated metal 3, so MIMs
   in a row keep a 1.2 um margin. Metal-5 strips that ended at their via4
   failed m5.3 and start 1 um before it. Input-pair fingers of 20 um put
   the far diffusion 20 um from a tap (110 LU.3 errors), so the pair is 20
   fingers of 10 um. The generator stops at 30 um MIMs and netgen does not
   add parallel MIM sizes, so each 60 um load capacitor is one stretched
   unit.

8.4 Noise contributors on the extracted stage
   Extraction renumbers devices, so the noise bench's contributor table
   runs only on the schematic (--schematic --at shares=1).
