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

1.9 Flicker noise of the carrier reference
   The carrier's amplitude noise from 0.05 to 2 Hz was 94 ppm at tt (model
   bench, schematic), 0.42 ohm of the respiration budget. The .noise of
   v(ra, la) with the bias and carrier source, phase held, put 61 % of the
   noise power at 1 Hz in the bias input diode and the carrier's bias sink
   (four 1/20 units each), 22 % in the reference receiver (pfet 4/8) and
   13 % in the NMOS reference and the receiver copy. The output units gave
   about 2 %. Every long bias unit is now two 2/20 carrier units (80 um2 a
   50 nA unit), and the receiver and its copy are 4/20. No current changes,
   and the bias unit drains sit near 0.15 V instead of 0.2 V (0.144 V at
   fast, above 4 kT/q). The carrier's noise density at 1 Hz fell from 0.363
   to 0.252 uV/rtHz. The model bench read 63.6 ppm against 94 ppm at tt,
   with the carrier term falling from 0.42 to 0.29 ohm and the resolution
   from 0.36 to 0.27 ohm. At slow it read 66.6 ppm against 98.0 ppm
   (resolution 0.28 against 0.38 ohm), and at fast 59.8 ppm against
   88.8 ppm (0.26 against 0.35 ohm). carrier_imbalance read 30.92 nA
   against 30.93 nA at tt over 30 samples, and the full-code carrier's
   sigma fell from 31 to 18 nA. The conversion bench's carrier_ua and
   conversion_gain_db moved by at most 0.001 uA and 0.003 dB at every
   corner, and model_agreement read 0.167, 0.252 and 0.035 dB. The
   resp_resolution stretch row stays unmet, because the baseband low-pass,
   preamplifier and ECG terms already come to about 0.12 ohm. The other
   blocks' benches were first run on this change in the sign-off run.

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

2.4 PRECHARGE length
   PRECHARGE stayed asserted for 7 PH1 cycles after the code was applied,
   because its count started on the edge that applied the code. It is now
   released PRECHARGE_CYCLES edges after that edge, on the 17th PH1 edge
   after reset or a mode change, so the baseband is held fast 1 ms longer.
   The logic bench read 592 failures on the previous RTL (403 with SHUNT
   every 16 cycles, 189 with every 64) and 0 after the change (logic
   bench, RTL in Icarus). PRECHARGE now ends at about 17.01 ms in the chain
   run, just after its step window opens at 17 ms. The twin core sees the
   same release, so the difference that carries the step is not moved by
   it, and the chain's step_drift_uv figure would show a residue. In the
   testmode run PRECHARGE ends at about 20 ms, 4 ms before the open window.

2.5 Logic bench
   A behavioural reference of the sequencer counts PH1 edges since reset or
   the last mode change and gives SETTLE, PRECHARGE, the code and SHUNT from
   that count. The testbench compares the RTL with it after every PH1 edge
   and every RST_N change, with directed cases (power-on, code changes, test
   entry and exit, reset while running and during SETTLE and PRECHARGE, a
   one-cycle TEST pulse, a glitch between edges) and then 20000 cycles of
   random stimulus with a fixed seed, at SHUNT_CYCLES 16 and at the plan's
   64. It also checks that the code is 0 while SETTLE is asserted and on the
   edge that releases it. The clean run read 0 failures in 20614 and 21202
   checks, and the planted settle-order fault read 3708. The reset test
   samples the outputs before the first PH1 edge, while reset is held,
   after release and after a reset while running, and read 0 unknown bits
   in 140 samples. A copy with PRECHARGE's reset removed read 15 unknown
   bits. The bench takes about 3 CPU-seconds.

2.6 Sequencer flow
   The stock OpenROAD flow for sky130hd takes the sequencer to a routed
   and filled layout of 82 cells (1018 um2 after synthesis) on a 70 by
   70 um die, with the slow corner from ss at 1.60 V and the fast corner
   from ff at 1.95 V (the kit has no 2.0 V library), both at -40 C because
   at these supplies the ss cells are slower cold and the ff registers
   faster cold, a 5 % derate, 20 % port budgets on the 1 kHz PH1 period and
   a hold margin of 0.1 ns that covers the missing 2.0 V library. Timed one
   corner a session on the extracted routed layout, the worst slack is
   0.2134 ns (hold at fast) and 0.7105 ns at slow, with no routing, antenna
   or KLayout DRC violations. One typical OpenRCX rule set serves both
   corners. The run takes about 2.2 CPU-minutes and 105 s on two threads.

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
   cell moves about 15% less charge in the stage than on the bench. That
   figure was read at ngspice's default gmin, which slows the cells'
   floating nodes (note 3.8).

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
   besides the device. Both highpass figures were read at the default
   gmin (note 3.8).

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
   (note 6.12).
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
   10 ns apart. Note 3.7 gives the redrawn cells.

3.7 Phase buses beyond the switch rows
   Each SC switch now takes its gate on the far side of its device, from a
   phase bus beyond its row. ph1b and ph2b run on metal 2 above the PMOS
   row, under a metal-3 VDD plate tied to the n-well tap, and PH1 and PH2
   run on metal 3 below the NMOS row, over a metal-3 VSS strip on the
   substrate tap. The channel between the rows carries only the switched
   nodes, A, B and the supplies. Clock tracks enter it only over the
   inverters, on rows whose own tracks end several columns earlier. The
   capacitors' metal-4 drops cross the PMOS buses over the VDD plate and end
   over the last switch.

   The extraction of the block's own configuration gives the couplings
   below for each cell, from each clock to n1, n4, p, q3 and q4 together.

   ================================  ==========  ==========
   Coupling                          Before      After
   ================================  ==========  ==========
   PH1 to switched nodes             3.65 fF     0.22 fF
   ph1b to switched nodes            3.35 fF     0.22 fF
   PH2 to switched nodes             3.45 fF     0.17 fF
   ph2b to switched nodes            4.90 fF     0.17 fF
   PH1 to p                          1.376 fF    0.047 fF
   ph1b to p                         1.338 fF    0.050 fF
   ================================  ==========  ==========

   What remains is each device's own gate contact beside its diffusion.
   The nodes' total capacitance falls from 11.3, 13.1, 20.7, 18.3 and
   14.2 fF to 9.7, 10.7, 17.8, 15.0 and 11.6 fF (n1, n4, p, q3, q4).

   Two attempts were made, each measured with signoff sim of the DEVLA
   configuration on the extracted first stage and the stage-2 schematic,
   injection at 70 C.

   1. Far-side gates and buses with the PMOS buses on metal 3 and the four
      capacitors beside the switch columns. The injection bench read
      7.48 mV at fast (stage 1 -2.01 mV) and 6.96 mV at slow (stage 1
      -2.84 mV), the highpass bench 0.940 Hz at tt and the noise bench
      49.06 nV/rtHz at fast. The block grew from 40 to 61 um wide, which
      moved PH1, PH2 and VDD in the stage's channel, and on side a alone
      PH1 then faced ga over 62 um (1.44 fF against 0.40 fF to gb). It was
      not kept.
   2. The capacitors back above the columns and the PMOS buses on metal 2
      under the VDD plate, with the stage's channel tracks as before, and a
      VSS strip under PH2's lower bus, which otherwise faced OUTN's track
      on side a alone (0.41 fF against 0.08 fF to OUTP). The injection
      bench reads 2.61 mV at fast and 7.49 mV at slow, where it read 31.99
      and 14.76 mV, and stage 2's schematic cells now set the figure (stage
      1 reads -0.55 and -3.22 mV). Stage 1's charge per volt is 7.11 and
      8.87 fF per volt per cycle, against 7.97 and 9.91. The highpass
      bench reads 0.849 Hz at tt against 0.956 Hz, the noise bench
      49.03 nV/rtHz at fast against 49.02, and the stage-1 gain bench
      19.949 to 19.962 dB over the three corners. The block's own
      sign-off passes DRC in both decks and LVS, and the planted via fault
      fails LVS.

   In the CI run of commit 8f53824 (extracted first stage) the highpass
   bench read 0.849, 0.845 and 0.831 Hz at tt, slow and fast, at the
   default gmin; at 1e-14 S the same stage reads 1.2 to 1.3 Hz (note 3.8).

   In the stage's channel outside the SC cells PH2's track still runs
   beside vcmfb (50.7 fF). It was so before this change and is not
   changed here.

3.8 High-pass at a small gmin
   The highpass bench ran at ngspice's default gmin, which puts 1e-12 S
   across every junction. On the SC cells' floating nodes of 10 to 18 fF
   that is a relaxation of a few milliseconds against the 1 ms clock, so
   the cells read as a much larger resistor than they are. The injection,
   noise and ecg_ac benches already ran at 1e-13 to 1e-15 S. At gmin
   1e-14 S the extracted stage of commit 1dce724 read 1.275, 1.203 and
   1.278 Hz at tt, slow and fast (highpass bench), where the CI run of
   8f53824 had read 0.849, 0.845 and 0.831 Hz at the default gmin. The
   drawn cells move about twice the schematic cell's charge per volt per
   cycle, because the wiring on their switched nodes (9.7 to 17.8 fF
   against 9.5 fF units, note 3.7) joins the charge sharing: the injection
   bench reads 8.95 and 7.17 fF per volt per cycle for each input node at
   slow and fast, 70 C (on the stage as now drawn, whose cells are the
   same), against about 4.4 fF for the schematic cell alone (note 3.2). Req
   in place is therefore about 110 to 140 Gohm at 70 C, and with one 1 pF
   unit as Cf the corner is 1.1 to 1.4 Hz.

   Cf is now two 1 pF units and Cin twenty, so Req Cf doubles and the gain
   stays 10. The SC cells are unchanged. The stage grows from 1479 by
   136 um (200,490 um2) to 1532 by 170 um (260,760 um2), and its own
   sign-off passes DRC, LVS and the planted via fault. At gmin 1e-14 S
   the highpass bench reads stage 1 at 0.639, 0.603 and 0.641 Hz at tt,
   slow and fast (extracted), and stage 2 (schematic) at 0.698, 0.713 and
   0.618 Hz, so stage 2 now sets the row at slow (signoff sim of the DEVLA
   configuration). The same change quarters the SC resistors' noise power
   referred to the input. At tt the noise bench reads 49.08 nV/rtHz at
   9.5 kHz and 6.999 uVrms in the ECG band, of which the SC resistors
   give 3.97 uV, where it read 9.84 uVrms (CI run of cd0d7c8). That term
   uses the schematic cell's Req (226 Gohm at tt), and the drawn cells'
   Req in place is about half of it, so their noise in place is about 1.4
   times the term. The ecg bench reads 39.87, 39.86 and 39.88 dB at tt,
   slow and fast, the injection bench 3.47 and 0.38 mV at slow and fast,
   70 C (stage 1 -2.61 and -0.10 mV), the loops bench 70.7 to 75.9 and
   52.6 to 56.5 degrees, and the stage-1 closed-loop bandwidth stays
   64.9 kHz at tt (loops bench), all with the first stage extracted.

   At gmin 1e-14 S the highpass bench's operating point at tt fails every
   stepping method and comes from ngspice's transient fallback (CI run of
   7a5fb81), also with itl1 1000 or a .nodeset of both stages' outputs
   and input nodes; slow and fast converge. SETTLE holds both stages for
   the first 3 ms and the fit starts at 10 ms, but how far that route
   moves the tt figure was not measured, and the item stays open.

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

4.14 Loops under mismatch
   The loops bench holds the stage-2 loops at the full-code swing but runs
   at the nominal draw alone. ``make loops_mismatch`` runs it under 30
   fixed-seed mismatch samples at tt, and the table gives the least
   margins over each loop's gain band (loops bench, extracted first stage
   of note 3.8, schematic elsewhere, stage 2 as in note 4.17, made by
   ``make loops_mismatch JOBS=3``).

   ======================  ========  =======  =======  ========  ============
   Loop                    Least     Mean     Sigma    Greatest  Least at
   ======================  ========  =======  =======  ========  ============
   stage 1, differential   94.21     94.46    0.12     94.83     sample 23
   stage 1, common mode    61.59     64.28    1.89     68.26     sample 12
   stage 2, differential   73.37     75.57    1.17     77.11     sample 2
   stage 2, common mode    53.72     54.70    0.33     55.23     sample 18
   stage 2 at 0.68 V, DM   73.38     75.83    1.38     77.78     sample 2
   stage 2 at 0.68 V, CM   54.39     55.42    0.37     56.06     sample 18
   worst signal loop       73.37     75.57    1.17     77.11     sample 2
   worst common mode       53.72     54.70    0.33     55.23     sample 18
   ======================  ========  =======  =======  ========  ============

   The operating points differ from sample to sample (each stage-2 output
   from 0.854 to 0.954 V, sigma 24 mV), so mismatch acts on every
   sample. Every loop holds the 45 degrees of the stability rows.
   Each sample takes about 100 CPU-seconds, far above the 2 CPU-minutes
   that a row may add to the CI run, so the figure has no row and is kept
   as a make target.

4.15 Stage-2 compensation and the carrier's conversion
   The test-mode amplitude read -15.89 % at slow, -8.01 % at tt and
   -2.54 % at fast (testmode bench, sign-off run of effe542, extracted
   first stage). The conversion bench holds the analog core without the
   sequencer and demodulates both stage outputs by the PHI sign over 19
   carrier periods. It read 36.54, 36.01 and 36.91 dB from RA and LA to the
   stage-2 output at tt, slow and fast, within 0.13 dB of the chain bench's
   respiration gain, in about 3 CPU-minutes. With stage bandwidths of 75.8
   and 28.1 kHz (loops bench, tt) the two-pole conversion of DEVLA
   architecture, section 5 is -3.04 dB, and the bench read -3.32 dB against
   the 39.86 dB midband gain, so stage 2 also slewed. A 0.675 V step per
   side at 28 kHz needs about 0.8 uA in each 6.7 pF Cc, and the cascode
   branch carries 0.9 uA. Each Cc is now one 48.5 um MIM square (4.7 pF),
   which raises stage 2's closed-loop bandwidth and slew rate by 1.43 at no
   current. An output stage of 1.8 uA a side with the same Cc read the same
   conversion within 0.01 dB at slow, so that current was not added. The
   table below gives the figures before and after (signoff sim of the DEVLA
   configuration, extracted first stage as drawn before note 3.7,
   schematic elsewhere).

   ====================================  ===============  ===============  ===============
   Figure                                tt               slow             fast
   ====================================  ===============  ===============  ===============
   stage-2 bandwidth (loops), kHz        28.1 to 40.1     24.2 to 34.5     32.9 to 47.0
   conversion (conversion bench), dB     36.54 to 37.33   36.01 to 36.97   36.91 to 37.57
   testmode amplitude error, %           -8.01 to 1.11    -15.89 to -5.59  -2.54 to 5.24
   stage-2 CM phase margin (loops), deg  80.7 to 76.1     82.9 to 78.6     79.6 to 74.6
   ====================================  ===============  ===============  ===============

   The loops bench reads stage 1 into stage 2's input, which now holds its
   virtual ground to a higher frequency, so stage 1's reading falls from
   75.8 to 61.3 kHz at tt. The signal and common-mode stability rows,
   stage2_loaded_gain (19.98, 19.98 and 19.97 dB), ecg_gain (39.85, 39.83
   and 39.86 dB), highpass_corner (0.956, 0.909 and 0.947 Hz) and
   input_noise_9k5 at fast (49.03 nV/rtHz) hold in the same runs. At
   fast_rc_high the conversion bench reads 36.57 dB against 35.50 dB
   (benches/crossings.toml), which puts the test-mode amplitude near -9 %
   (estimate, testmode not run there). The chain at slow, startup, cmrr,
   injection and the common-mode loops under mismatch were not run on this
   change outside CI.

4.16 Bandwidth spread against the respiration rows
   DEVLA architecture, section 5 holds the two-stage bandwidth within
   10 % over the corners, because with poles at 85 and 28 kHz a 25 %
   spread moved the respiration gain by -1.2 and +0.7 dB, too much for the
   test-mode row. Stage 2's closed-loop bandwidth now spreads by -14 and
   +17 % (40.1 kHz at tt, 34.5 at slow, 47.0 at fast, loops bench) and
   stage 1's reads 63.3, 64.3 and 56.6 kHz (model fit), but both poles now
   sit at least 3.6 times above the 9.5 kHz carrier (note 4.15), where the
   square carrier's conversion is less sensitive to them. The model's
   conversion factor reads 0.754 at tt, 0.730 at slow and 0.765 at fast,
   -0.28 and +0.13 dB from tt. In the CI run of 5d91ecc (extracted first
   stage, schematic elsewhere) the chain's respiration gain reads 37.24, 36.86 and 37.49 dB
   at tt, slow and fast, within 34 to 40 dB with at least 2.5 dB to spare,
   and testmode_amplitude reads +1.47, -5.60 and +6.04 %, against 15 %. At the crossing
   fast_rc_high, where stage 2 moves furthest, testmode read -8.29 %
   (note 9.2). The spread no longer takes either row near its limit, so
   the bandwidth is left as it is and the item is closed by these
   figures; the ECG low-pass corner still moves from 150 Hz to 124 to
   173 Hz at the crossings (note 9.2), which no row states.

4.17 Stage-2 local compensation loop
   The loops bench first took each loop gain from the stage's closed-loop
   gain, as T = (G/G0)/(1 - G/G0). That sees the outer loop through Cin
   and Cf alone and read 77 and 61 degrees at tt. The bench now breaks
   each stage and follower at its output devices and combines Middlebrook's
   voltage and current injections, differential and common mode
   (benches/loops.py, tools/loop_gain.py), in the analog core with the
   estimated wire loads and 2 pF on every output. Its row figure is the
   least distance of the phase from 180 degrees wherever the gain is above
   one, which at a plain crossover is the phase margin. With Cc from each
   output to its cascode source, stage 2 read the following (loops bench,
   extracted first stage, schematic elsewhere).

   ======  ===============  ===============  ===============  ================
   Corner  Differential     Crossover (MHz)  Common mode at   Common-mode
           margin (deg)                      crossover (deg)  least (deg)
   ======  ===============  ===============  ===============  ================
   tt      8.6              19.8             31.2             0
   slow    9.6              19.0             31.1             0
   fast    8.3              20.4             32.1             0
   ======  ===============  ===============  ===============  ================

   The common-mode phase passed 180 degrees near 1.5 MHz with a gain near
   12. Above gm_cas/Cc (19 uS over 4.7 pF, about 0.65 MHz) Cc ties fa to
   the output, so the cascode's current follows the output voltage and is
   integrated once at ya and again at the output. A 100 nA, 5 ns
   differential current pulse into S2P and S2N rang at 20 MHz and lost
   about a fifth of its amplitude each half cycle, and a common-mode pulse
   rang near 15 MHz (transient of the same core, tt).

   The attempts below were run through the same bench at tt with stage 2's
   loops alone.

   #. Miller compensation, Cc from each output to ya through 60, 110 or
      200 kohm: 83 to 85 degrees differential at crossover, but Cc then
      bridges the break from the high-gain node, the return ratio gains a
      right-half-plane pole, and its phase passes 180 degrees near 70 kHz
      with a gain near 28. The common mode read 37 to 46 degrees.
   #. A series resistor and capacitor from ya and yb to VSS, so that ya is
      resistive above the RC zero: 100 to 500 kohm with 1 or 2 pF gave 61
      to 72 degrees differential, but the common-mode phase still came
      within 10 to 41 degrees of 180 between its first two poles and the
      zero at G_cmfb/Cc (17 uS, about 0.58 MHz). With 230 kohm and 2 pF and
      only 3 of the 12 sink units on the CMFB diode (the rest on a fixed
      diode) the common mode read 43 degrees, but the output common mode
      moved 60 mV.
   #. The same network with a larger capacitor, 4 to 8 pF, and 330 to
      680 kohm. At 330 kohm the common-mode least margin rose from 51 to 69
      degrees between 4 and 8 pF, and above 470 kohm the differential
      margin fell below 64 degrees as ya's own capacitance put a pole near
      the local crossover.

   Each cascode node now has 330 um of res_high_po (about 330 kohm) and a
   6 pF MIM capacitor to VSS. The RC zero sits near 80 kHz, below the
   0.65 MHz where fa starts to follow the output, so the local loop
   integrates once through its crossover near 11 MHz.

   That network alone met both rows in small signal (75.7 and 61.1 degrees
   at tt) but not in large signal. Powered up in SETTLE at tt, stage 2 fell
   into a common-mode relaxation oscillation of about 1 V peak to peak near
   90 kHz, and after SETTLE's release it swung rail to rail (a transient of
   stage 2 and its loads from a 10 us supply ramp). The CMFB pair steers
   fully within about 0.1 V, and the RC capacitor keeps ya slow while Cc
   drags fa above the cascode's cut-off, so a large error grows into a
   limit cycle. A 230 kohm, 2 pF network fell into the same cycle after
   0.5 V common-mode kicks at tt and fast, and 4 pF after a kick in SETTLE
   at fast. Each CMFB device now has its own 200 nA tail, and 1 Mohm of
   res_high_po between the two sources keeps the pair linear over about
   0.2 V. The stage2_recovery bench powers the stage up in SETTLE and kicks
   its common mode by 0.5 V up and down, in SETTLE and after release. It
   reads 0.19, 0.18 and 0.20 mV of peak-to-peak common mode at tt, slow and
   fast, where the network without the degeneration read 1820 mV at fast
   and 1572 mV at tt. The same 0.5 V kicks leave no cycle at any of the
   eleven corners below, nor do 2 V kicks at tt, slow and fast (copies of
   that bench outside the configuration, with each corner's models). The
   degeneration costs CMFB gain, so the output common mode sits 3.5, -10.5
   and +13.2 mV from VCM at tt, slow and fast (stage2_recovery bench),
   against 2.9, -1.1 and +6.1 mV before.

   The table gives the least margins over the gain band (loops bench,
   extracted first stage, schematic elsewhere; sf and fs crossings from a
   configuration outside the repository that includes signoff/devla.toml,
   the others from signoff/devla.toml and benches/crossings.toml).

   ==============  ===============  ===============  ===============  ===============
   Corner          Stage 2          Stage 2          Worst signal     Worst common
                   differential     common mode      loop (deg)       mode (deg)
   ==============  ===============  ===============  ===============  ===============
   tt              75.7             54.6             75.7             54.6
   slow            70.7             56.5             70.5             56.5
   fast            75.9             52.6             75.9             52.6
   ss, 1.6 V 70 C  77.0             54.1             77.0             54.1
   ff, 2.0 V 0 C   72.6             55.2             72.6             55.2
   sf, 1.6 V 0 C   74.7             55.7             74.7             55.7
   fs, 2.0 V 70 C  75.7             53.4             75.7             53.4
   slow_cold_typ   75.6             54.9             75.6             54.9
   fast_hot_low    77.3             53.2             77.3             53.2
   fast_rc_high    71.8             55.7             71.8             55.7
   slow_rc_low     77.0             53.2             77.0             53.2
   ==============  ===============  ===============  ===============  ===============

   The stage-2 loops at the full-code swing (0.34 V a side, PRECHARGE
   asserted) read within 1.5 degrees of these. A 100 nA, 5 ns pulse at tt
   with the RC network in place settled without ringing, the largest
   later excursion being 6 % of the first. The conversion bench moved from
   37.33, 36.97 and 37.57 dB to 37.27, 36.90 and 37.52 dB at tt, slow and
   fast, because the RC capacitor slows ya while the output slews. The
   noise bench read 49.61 nV/rtHz at tt against 49.58 with the RC
   network alone, stage2_loaded reads 19.98, 19.97 and 19.97 dB, and the
   loops bench's closed-loop bandwidths are 65.1 and 40.5 kHz at tt. The
   two capacitors add about 53,000 um2 to stage 2's estimated area. The
   phase margins in notes 4.3, 4.11 and 4.15 come from the closed-loop
   method.

   With the RC networks and the degenerated pair, the injection bench's
   operating point at fast and 70 C failed dynamic gmin, true gmin and
   source stepping within ngspice's default 100 iterations (itl1) and came
   from the transient fallback, so the bench printed no figure and the
   input_dc_shift row failed (CI run of commit 1dce724). The fallback left
   stage 2's output common mode 0.1 to 0.2 V below VCM. With itl1 of 1000
   dynamic gmin stepping completes at slow and fast (injection bench, 70 C,
   and an operating point alone of the same deck), and no tolerance moves.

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
   about 90 time points at each PHC and PHQ edge. A charge tolerance of
   1 pC cut that by three, and the chain, testmode and startup decks ran
   with it until the loose tolerance was dropped (note 6.6).

6.2 Slow corner with the loose charge tolerance
   At slow the chain run stopped at a PHQ edge near 11.2 ms and the
   testmode run at a carrier edge near 22.3 ms (timestep too small) with
   chgtol at 1 pC. Gear integration, the sparse solver, itl4 at 100 and
   gmin at 1e-11 all stopped at the same place, while the default chgtol
   and 0.3 pC both passed the first 16 ms. The cause was not isolated.
   The whole-chain decks now run at ngspice's default tolerances.

6.3 Startup operating point at slow
   With the supplies at zero the operating point at slow did not converge
   (gmin and source stepping failed), and a run with uic stopped at its
   first time point. The cause was the stage-1 cascode bias diode in a
   failing model bin (note 4.10). With the diode resized the startup bench
   at slow runs from zero supply to its end.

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

6.6 Tolerances of the whole-chain runs
   A 14 ms twin-core chain run at tt (step windows 12 to 14 ms) gave the
   same step with the 1 pC charge tolerance and reltol 1e-4 as with
   ngspice's defaults (reltol 1e-3, chgtol 1e-14): 36.4339 and
   36.4349 dB, 99.507 and 99.517 uV (schematic with the extracted first
   stage). Both were run by hand from signoff's deck without its
   .spiceinit (so without ngbehavior=hsa), and they compare only with each
   other. The default run took 1.34 times the CPU time. The chain,
   testmode and startup decks now set no tolerance of their own. The check
   at reltol 1e-6 is in note 7.5.

6.7 Edges and breakpoints
   A 6 ms run of the ecg bench at tt took about 1100 time points per
   millisecond, evenly spread, with the demodulator phases switching or
   held. Every source edge is a breakpoint, after which the step restarts
   near 0.3 ns and doubles to about 10 us before the next edge, so each
   edge costs about 20 time points whether or not the circuit moves. With
   PHC, PHI and PHQ that is four edges per carrier period, 38 per
   millisecond, and PH1 and PH2 add four. The table gives the 6 ms runs
   (loaded machine, so the times compare only with each other).

   ===============================================  ===========  ==========  =   Demodulator phase drive                          time points  iterations  CPU (s)
   ===============================================  ===========  ==========  ========
   pulse sources, 3 ns edges, kit inverters         6607         23190       172
   pulse sources, 3 ns edges, no inverters          6454         20815       170
   pulse sources, 100 ns edges, no inverters        8033         24774       173
   held, pulse breakpoints left in                  5572         12494       135
   tanh-shaped sources with no breakpoints          5598         144257      510
   ===============================================  ===========  ==========  ========

   Smooth sources remove the breakpoints but not the edges, and the
   Newton iterations at each edge cost three times as much.

   With the carrier on, each edge costs far more. A 14 ms testmode run at
   tt (code applied at 12 ms, run by hand from signoff's deck with its
   .spiceinit) took 253 time points per millisecond with only PH1 and PH2
   switching, 2589 in the millisecond after the carrier phases start and
   4198 in the millisecond after the code, about 100 a carrier edge. After
   each edge the step grows by 10 to 20 % a point for about 3 us while the
   stages slew to the new carrier level, then shrinks again as they
   settle. At 4844 equations a point costs about 16 ms and 4.3 Newton
   iterations, so a millisecond of carrier costs about a CPU-minute for
   one analog core. The cost is
   therefore set by the count of edges and the device count. The chain
   and testmode decks start the carrier and demodulation phases one PH1
   cycle before the code is applied (8.0 ms and 10.9 ms), because before
   that the code is 0 and nothing is carried. The startup deck runs every
   phase from power-up.

6.8 Shorter windows
   The block benches fit their sines over 0.4 of a period with an offset
   and a slope (tools/sine_gain.py) instead of a whole period, and the
   highpass bench fits 30 PH1 cycles instead of 50. At tt the ecg bench
   read 39.846 dB against 39.804 dB over half a period, and the highpass
   bench 0.9563 Hz against 0.9589 Hz (schematic with the extracted first
   stage). In stage2_loaded the fit window holds 20 whole PH1 cycles, and
   with a 20 us step limit the resampled chopped ripple moved the gain by
   0.035 dB (20.018 against 19.983 dB), so that deck keeps a 5 us limit.
6.9 Output drift in the CMRR window
   The cmrr bench summed each waveform against 25 and 50 Hz sines over
   30 to 70 ms. SETTLE release leaves a differential offset at the ECG
   output, some 54 mV at the start of the window in sample 1, which decays
   through the two high-passes for seconds. Its slope, about 0.4 V/s,
   leaked 2.8 mV into the 50 Hz sum against a common-mode residue of
   0.5 mV, so the figure was set by the release step and not by the
   common-mode gain. tools/cmrr_fit.py now fits each waveform with both
   sines, an offset, a slope and a curvature at once. The reference is a
   pair of runs whose ECG and mains sources are of opposite sign. Their
   difference holds the two sines with the release step cancelled, and it
   is fitted with an offset and a slope. The table gives sample 1 (seed 1)
   at tt (cmrr bench, extracted first stage, schematic second stage and
   ECG low-pass). The paired runs and the old deck's waveforms come from
   copies of signoff's run decks, run with its ngspice settings.

   ============================================  =======  ========  ========
   Run                                           chgtol   DM gain   CMRR
   ============================================  =======  ========  ========
   old deck, release at 20 ms, sums 30-70 ms     1 pC     39.85 dB  66.03 dB
   old timing, sums 30-70 ms                     default  39.64 dB  60.74 dB
   old deck's waveforms, fit 30-70 ms            1 pC     39.75 dB  79.58 dB
   paired runs, release at 20 ms, fit 30-70 ms   default  39.75 dB  77.74 dB
   new deck, release at 2 ms, fit 10-50 ms       default  39.75 dB  77.48 dB
   ============================================  =======  ========  ========

   The new deck agrees with the paired runs within 0.01 dB of DM gain and
   0.3 dB of CMRR. The loose charge tolerance alone moved the CMRR by
   about 2 dB.

6.10 Cost of the CMRR run
   The cmrr bench now runs at the default charge tolerance with reltol at
   1e-4. SETTLE is released at 2 ms, where both sines cross zero, and the
   fit window runs from 10 to 50 ms. The same sample released at 8 ms read
   77.50 dB over the same part of its run, so the circuit is settled after
   two PH1 cycles. The window cannot be shorter than 40 ms. Over 20 ms the
   25 Hz half period is nearly a quadratic, and fits over 20 ms windows
   of the same sample read 65.9 to 84.6 dB. Windows that start 4 and 6 ms
   after release read 75.1 and 77.0 dB, because a faster part of the
   release step has not yet decayed, so the fit starts at 8 ms.

   The following table gives the cost of sample 1. The old and new decks
   ran at once on the shared 8-core machine with signoff's ngspice
   settings, at a load near 12.

   ==========  ========  ===========  ===========
   Deck        Run       Time points  CPU seconds
   ==========  ========  ===========  ===========
   old         70 ms     10331        94
   new         50 ms     14359        129
   ==========  ========  ===========  ===========

   The default charge tolerance takes about twice the time points per
   millisecond, so the shorter run does not make up for it. The 30
   samples that CI runs took 3620 CPU-seconds (121 s a sample, 2 runs at
   once), against 173 CPU-seconds for 2 samples of the old deck (86 s a
   sample) in the same conditions, so the row adds some 17 CPU-minutes to
   the CI run.

6.11 CMRR under mismatch
   The table gives the cmrr bench over the 30 fixed-seed mismatch samples
   of the ecg_cmrr row at tt (extracted first stage, schematic second
   stage and ECG low-pass).

   ============  ========  ========  ========  ========  ===========
   Figure        Least     Mean      Sigma     Greatest  Least at
   ============  ========  ========  ========  ========  ===========
   CMRR          72.92 dB  82.95 dB  6.08 dB   98.76 dB  sample 7
   DM gain       39.64 dB  39.72 dB  0.03 dB   39.76 dB  sample 6
   ============  ========  ========  ========  ========  ===========

   Every sample meets the 70 dB of the stretch row. A pair of runs of
   sample 7 with both sources of opposite sign, fitted over the same
   window with an offset and a slope, read 73.32 dB and 39.68 dB against
   the bench's 72.92 and 39.66 dB. The first 10 samples
   run with SETTLE released at 8 ms agreed within 0.3 dB, except sample 4
   at 96.3 against 98.8 dB, where the residue is smallest. The CI run of
   commit 4c9810c read 61.72 to 97.17 dB with the old deck (README,
   section 2).
6.12 Cost of the injection bench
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
   cells' isolated C1-C2 nodes start at 0 V instead of 0.35 V. Note 6.21
   gives the cause and the bench's later window.

6.13 CPU budget
   The whole CI run must fit in 150 CPU-minutes. Six attempts were
   made, and the run is still over.

   1. A charge tolerance of 1 pC cut the whole-chain time points by three
      (note 6.1), but the slow runs stopped (note 6.2), and a tolerance
      loosened to save time is not used. It was dropped.
   2. Single-device carrier mirrors (582 to about 430 MOSFETs in the first
      chain), a 100 Hz baseband and a 16-cycle SHUNT period cut the chain
      and testmode runs from 95 ms to 40 ms.
   3. Shorter windows in every long bench (notes 6.8 and 7.4), carrier
      phases that start one PH1 cycle before the code in the chain and
      testmode decks (note 6.7), a start-up run of 32 ms, and an injection
      run of 6.25 ms (note 6.12). The default tolerances cost 1.34 times
      the loose ones.
   4. Carrier mirror units merged into one device each (note 6.15) cut the
      chain's run by about 4 %. A single-core respiration fit (note 6.14)
      did not agree with the twin core, so the twin core stays.
   5. KLU in place of Sparse 1.3 (note 6.16) cut the CPU time of a
      millisecond with the carrier on by 40 %, and the chain's wall time
      from about 83 to 42 minutes a corner, with the same figures. With
      the 10 us start-up ramp of note 6.17 the CI run of d8b49bb took
      3757 s on 8 cores and 339 CPU-minutes, against 7327 s and 456 for
      the CI run of 5d91ecc; two tolerance-check chain runs (note 7.5)
      shared the machine during both.
   6. The chain's ECG fit after a 2 ms average from 16 ms, which let the
      chain run end at 27 ms instead of 32.5 ms (note 6.18), and a start-up
      run of 24 ms instead of 32 ms (note 7.6). In the CI run of cd0d7c8,
      alone on the machine, the chain runs took 32.3 to 36.1 minutes and
      the startup runs 14.2 to 15.7, against 41.5 to 44.6 and 19.3 to 21.0
      in the CI run of d8b49bb. The testmode runs, whose deck did not
      change, took 21.1 to 22.2 minutes against 20.7 to 21.2, so the
      machine ran each run more slowly than in the earlier run, and against
      testmode the chain fell by about 24 % and the start-up by about 28 %.
      The injection bench's later window (note 6.21) doubled its two runs.
      The whole run took 3929 s and 390 CPU-minutes. A repeat on commit
      385a2fa, whose changes are only documents, read the same figures in
      4547 s and 469 CPU-minutes, with testmode at 28.6 to 29.7 minutes.

   The cost is set by the carrier edges. With the carrier on, each of the
   38 edges a millisecond takes about 100 time points while the stages
   slew, and a millisecond costs about a CPU-minute for each analog core
   (note 6.7). The chain carries two cores for 24.5 ms, testmode one for
   30.5 ms and startup one for about 23 ms, and the chain runs four times,
   so the whole-chain rows alone need several hundred CPU-minutes. In the
   CI run of effe542 (629 CPU-minutes, 5135 s on 8 cores) each testmode
   run took 33 to 37 CPU-minutes, and each chain run 71 to 82. In an earlier whole sign-off run the three
   chain runs stopped at their 60-minute limit, so the whole-chain benches
   now have 120 minutes. Ways to the budget that remain: fewer devices a core
   (the carrier's parallel mirror units as one device with a multiplier
   would remove about 60 of its 124 MOSFETs), a respiration step measured
   without the twin core, and shorter sine fits once their error is known.

6.14 Respiration step without the twin core
   A single-core chain deck was tried with the step at 21 ms, 5 ms after
   PRECHARGE ends, and the I output fitted over 17 to 32.5 ms with an
   offset, the drift, the ECG's harmonics, the baseband's settling and the
   body model's ramp through the baseband's poles. A diagnostic copy kept
   the twin core, so both figures come from one run (chain bench, tt,
   schematic with the extracted first stage). The twin difference, fitted
   with the ramp through two poles (1.887 and 0.119 ms, 0.028 uV rms
   residual), read 99.52 uV, or 36.433 dB. The single I output carries 130
   to 250 uV rms of chopped ECG at 9.5 kHz and a 1 kHz pattern from PH1 and
   PH2. A fit of the raw samples read 10.31 dB (residual 173 uV). After a
   2 ms moving average the residual fell to about 0.35 uV, but the
   baseband's settling after PRECHARGE (about 600 uV) and the ECG
   feedthrough left the step poorly determined. The table gives the fits
   of the diagnostic run.

   ============================================  ===================
   Fit                                           Step error
   ============================================  ===================
   free time constants, 0 to 2 harmonics         -1.13 to +8.2 dB
   twin's time constants, 0 to 2 harmonics       -2.1 to +1.0 dB
   same fits on the twin core alone              -21 to +12 uV step
   ============================================  ===================

   With a 4 mV ECG the single-core deck read 65 to 105 uV. The single-core
   run took about 37 CPU-minutes against 95 for the twin deck, both on the
   same loaded machine. The fit does not agree within 0.05 dB, so the
   chain bench keeps the twin core and the single-core deck is not kept.

6.15 Carrier units as one device
   Every group of parallel carrier mirror units is now one device with m
   and mult both set to the unit count, so the carrier source has 64
   MOSFETs instead of 124. The kit's model file divides the threshold
   mismatch of nfet_01v8 and pfet_01v8 by sqrt(l w mult), while m alone
   would give one shared draw sqrt(N) too wide. Over 400 draws of an
   operating point, eight separate nfet 2/20 units gave a current spread
   of 0.480 % against 0.478 % merged (1.370 % with m alone). The carrier
   and resp_noise benches at tt read the same to every printed digit. Over
   300 samples of the carrier bench the imbalance sigma was 8.65 nA
   separate and 8.98 nA merged, and carrier_imbalance over the 30 samples
   of its row read 32.90 and 30.93 nA. A 12 ms twin-core chain run at tt
   took 818 instead of 855 CPU-seconds.

6.16 Sparse solver
   ngspice 45 solves the circuit matrix with Sparse 1.3 unless a deck asks
   for KLU (".option klu"). Two scratch copies of the chain bench's run
   deck at tt, stopped at 9.2 and 11 ms, took 163 and 366 CPU-seconds with
   Sparse 1.3 and 119 and 241 with KLU, so the 1.8 ms with the carrier on
   cost 203 against 122 CPU-seconds, 40 % less. At 11 ms the I output read
   495.7145 and 495.7136 mV and the ECG output 14.3119 and 14.3120 mV, a
   difference well inside the default reltol. The long transient decks
   (the whole-chain rig, ecg, highpass, cmrr, stage2_loaded, conversion
   and the model's chain and swing decks) now ask for KLU. The .noise and
   .ac decks keep Sparse 1.3, which the noise, stage1_gain and model
   stage decks name: a scratch copy of the noise bench at fast with KLU
   printed no .noise figures. The model's chain deck now takes its phase
   sources and kit inverters from benches/phases.spice, as the whole-chain
   benches do.

   The chain deck also writes the first rig's I output less its twin's
   (step_waves.txt). In the KLU run at tt its 1 ms averages read 109.16
   to 109.29 uV from 12 to 32 ms, and the step over 17 ms to a shorter end
   moves by at most 0.003 dB (37.2418 dB to 32.5 ms, 37.2392 dB to 22 ms).
   The ECG's 20 Hz fit sets the run's length: from 12 ms to 30, 27.5 and
   25 ms it reads 39.661, 39.764 and 40.099 dB against 39.625 dB over
   0.4 of a period, so the run keeps its 32.5 ms.

   The table compares each long bench run with KLU (signoff sim, one
   bench at one corner, eight runs at a time on the 8-core machine) with
   the CI run of a38b6e4, which used Sparse 1.3 with more runs than cores
   at once. All figures are on the schematic with the extracted first
   stage; the times are wall times of loaded machines and compare only
   roughly.

   =====================  =======  ==========  ===========  ======  =======
   Figure                 Corner   KLU         Sparse 1.3   KLU s   Sparse
                                                                    min
   =====================  =======  ==========  ===========  ======  =======
   chain.resp_gain_db     tt       37.2418     37.24        2510    83.3
   chain.resp_gain_db     slow     36.8576     36.86        2555    80.7
   chain.ecg_gain_db      tt       39.6253     39.61        2510    83.3
   chain.ecg_gain_db      slow     39.5731     39.57        2555    80.7
   testmode, %            tt       1.4696      1.467        1346    46.3
   testmode, %            slow     -5.6043     -5.617       1252    46.9
   startup.settle_ms      tt       11.6782     11.68        1216    45.0
   startup.settle_ms      slow     11.7502     11.75        1114    34.2
   ecg.gain_db            tt       39.8452     39.85        330     11.0
   highpass.corner_hz     tt       0.84945     0.849        247     8.9
   model, dB              tt       0.16675     0.167        191     n/a
   =====================  =======  ==========  ===========  ======  =======

6.17 Start-up ramp at fast
   In the CI run of 5d91ecc the startup run at fast took 71 minutes of
   wall time against 27 at tt and 23 at slow, and it was the last run to
   end. Scratch copies of its run deck at fast reached 24 us (supply
   0.48 V) in 339 time points and 5.7 CPU-seconds, and 25 us in 2472 time
   points and 152 CPU-seconds. Over that microsecond the step stayed near
   0.26 ns, and of all 2907 saved vectors only the carrier's NMOS reference
   cascode node NREFT kept turning back, 332 times within 50 uV. Gear
   integration took 70 CPU-seconds to 25 us, and 10 fF on NREFT did not
   reach 100 us in 2 minutes. With the supply's ramp shortened from 100 to
   10 us the run reached 200 us in 2423 time points and 14.5 CPU-seconds.
   The startup bench now ramps in 10 us; RST_N still rises at 300 us, and
   the settle time (11.68 ms at tt with the longer ramp) is set by SETTLE,
   PRECHARGE and the baseband. Note 6.19 gives the cause of the movement
   of NREFT.

6.18 Shorter chain run
   The ECG output of the chain carries a 500 Hz tone, the product of the
   9.5 kHz carrier and the 1 kHz PH1 clock (9500 - 9 x 1000), about
   550 uV after the probe filter at tt, and a settling of near 2 mV at
   12 ms that has decayed by 16 ms. The fit from 12 ms over 0.41 of a
   period took in both, and its figure moved by 0.47 dB as the window's
   end moved from 32.5 to 25 ms (note 6.16). tools/sine_gain.py can now
   average both waveforms over 2 ms before the fit, which holds two PH1
   cycles, 19 carrier periods and one period of the 500 Hz tone, and it
   corrects the sine for the average's own loss at 20 Hz. The chain bench
   fits from 16 ms with that average and ends at 27 ms, where it ended at
   32.5 ms, so its run carries the carrier for 19 ms instead of 24.5 ms.
   The respiration step is still averaged from 17 ms to the end.

   The table gives both fits on the waveforms of the CI run of d8b49bb and
   of the two reltol 1e-6 runs of note 7.5, the new one cut at 27 ms
   exactly as the shorter deck ends (schematic with the extracted first
   stage). At tt the fit residual fell from 491 to 13 uV rms.

   ================  =========  =================  ==================
   Run               Corner     fit 12 to 32.5 ms  average, 16 to 27 ms
   ================  =========  =================  ==================
   CI of d8b49bb     tt         39.6253 dB         39.7449 dB
   CI of d8b49bb     slow       39.5731 dB         39.6548 dB
   CI of d8b49bb     fast       39.6704 dB         39.7524 dB
   CI of d8b49bb     tt, 4 mV   39.6376 dB         39.7241 dB
   reltol 1e-6       tt         39.6382 dB         39.7335 dB
   reltol 1e-6       slow       39.5879 dB         39.6938 dB
   ================  =========  =================  ==================

   With the average, windows from 16 ms that end between 26 and 32.5 ms
   agree within 0.03 dB at every corner, and the reltol 1e-6 runs agree
   with the default ones within 0.012 dB at tt and 0.04 dB at slow. On
   the same waveforms the step from 17 to 27 ms reads 37.2408, 36.8541,
   37.4933 and 37.2439 dB against 37.2418, 36.8576, 37.4935 and
   37.2453 dB to 32.5 ms. signoff sim of the shorter chain bench at tt
   read 37.2386 dB (its input baseline is now averaged over 17 to 27 ms
   as well) and 39.7449 dB, with 0.05 uV between the step's two halves.
   The CI run of cd0d7c8 read 37.2386, 36.8523 and 37.4909 dB of
   respiration gain at tt, slow and fast (37.2393 dB with the 4 mV ECG),
   and 39.7449, 39.6548 and 39.7524 dB of ECG gain (39.7241 dB).

6.19 Floating drains on the carrier's NMOS gate line
   The movement of NREFT in note 6.17 is not an oscillation of the
   carrier reference. It comes from the kit's charge model of the long
   NMOS units on GN (XMNREF, XMNTR, XMNTAIL and XMNO0 to XMNO3) while
   their drains have no DC path. Below about 0.6 V at fast the reference
   receiver passes only picoamperes (41 pA into CN at 0.48 V, operating
   point), which cannot charge the 10 pF of gate on GN during a 100 us
   ramp. CN, GN and the drains NREFT, NTRT and ND0 to ND3 therefore stay
   within a few millivolts of ground and cross 0 V, where each unit's
   source and drain exchange.

   At that crossing the model's capacitance on the drain is not
   continuous. With the supply at 0.48 V and GN and CN held at -0.1 and
   -0.5 mV, the capacitance at NREFT (1 MHz, fast) read 0.347 pF at 0 V
   and above, -0.021 pF just below 0 V, negative down to -2.3 mV, and
   0.030 pF at -6 mV. The node's charge folds at 0 V, so a node that
   reaches it must jump to about -4.6 mV. The runs show that jump, 4 to
   5 mV within a few tens of picoseconds, and before it the default
   tolerance lets the solution turn across 0 V every few steps. In a
   diagnostic copy of the kit's nfet_01v8 that gives the drain no share
   of the channel charge (xpart = 1 instead of 0) the capacitance stays
   between 0.32 and 0.75 pF, and the fold, the jump and the turns are
   gone.

   The table compares copies of the startup bench's run deck (fast,
   extracted first stage, 100 us ramp) with a deck of the bias and
   carrier source alone (fast, 100 us ramp, 1 us maximum step). In the
   whole circuit at reltol 1e-3 NREFT turned 108 times within -46 to
   +84 uV before its jump at 24.41 us, with a median step of 0.44 ns, and
   by 26.5 us ND0 and ND1 had crossed 0 V 347 and 201 times. At reltol
   1e-6 NREFT did not turn, the median step was 3.6 ns and the jump came
   at 24.07 us. In the deck of the two cells NTRT and ND1 crossed 0 V
   6193 and 6505 times with the kit model and twice with xpart = 1.

   ==============================  =======  ======  =====
   Run                             End      Points  CPU s
   ==============================  =======  ======  =====
   whole circuit, reltol 1e-3      25.5 us     684     36
   whole circuit, reltol 1e-6      25.5 us     974     17
   whole circuit, reltol 1e-3      30 us     16550    868
   whole circuit, reltol 1e-6      100 us     4869    175
   bias and carrier, kit model     40 us     38437    216
   bias and carrier, xpart = 1     40 us        51    0.7
   ==============================  =======  ======  =====

   The reference loop was also checked with the supply held, which is
   the state that a slow supply passes through. Broken at XMNREF's gate
   in the deck of the two cells, its gain at fast read as in the table,
   with one dominant pole and no peak in the impedance at NREFT. At 1.6
   to 2.0 V at tt and slow it read 45.3 to 47.1 dB, 374 to 391 kHz and
   87 degrees of margin. A 5 fC kick into NREFT at each held supply raised
   it by 23 to 37 uV with no turn over 5 us, and runs at reltol 1e-3, at
   1e-6 and with a 50 ps maximum step agreed within 0.2 %. At 166 MHz, the
   rate of the turns in note 6.17, the loop gain at 0.5 V is -62 dB.

   ======  =====  ======  =========  ======  =======
   Supply  NREFT  XMCOPY  Loop gain  Unity   Margin
   (V)     (mV)           (dB)       (Hz)    (deg)
   ======  =====  ======  =========  ======  =======
   0.45     37.1  19 pA     5.8         23     119
   0.48     39.5  41 pA     8.1         46     111
   0.50     40.7  68 pA     9.2         71     108
   0.52     41.6  114 pA   10.1        112     106
   0.55     42.9  240 pA   11.0        216     104
   1.6     213.4  800 nA   42.6       347k      87
   2.0     213.8  802 nA   42.6       348k      87
   ======  =====  ======  =========  ======  =======

6.20 Floating drains above the supply at start-up
   Later in the ramp the same units lift their drains far above the
   supply. As GN rises through about 0.1 to 0.4 V, NREFT, NTRT and ND0 to
   ND3 reach 3.60 to 3.70 V at 17.6 us in a copy of the startup bench's
   run deck at fast with its 10 us ramp, and NREFT is back within 30 mV
   of its final 0.214 V by 20 us. The kit model is quasi-static and gives
   the drain 40 % of the channel charge (xpart = 0). The drain of XMNREF
   has no DC path while XMNCREF is off, and the channel under its 2.66 pF
   of gate forms as GN rises, so the drain is pumped. A real drain cannot
   feed the channel once it sits a few kT/q above the source, and nothing
   else in these cells drives a drain above the 2 V supply, so the
   excursion is the model's. With xpart = 1 on the seven units the six drains peak at
   0.214 V or less, while the transient NQS option of ngspice
   (trnqsmod = 1) left NREFT at 3.1 to 3.8 V. The table gives NREFT's
   peak in the deck of the bias and carrier source alone.

   ======  ======  ===========  ===========
   Corner  Ramp    reltol 1e-3  reltol 1e-6
   ======  ======  ===========  ===========
   tt      10 us   3.18 V       3.76 V
   tt      100 us  2.97 V       3.26 V
   slow    10 us   2.86 V       3.56 V
   slow    100 us  2.88 V       3.10 V
   fast    10 us   3.32 V       3.74 V
   fast    100 us  3.05 V       3.19 V
   ======  ======  ===========  ===========

   With a 5 ms ramp at fast NREFT stays between 2 and 15 mV from 0.2 to
   0.6 V and peaks at its final 0.214 V, and both tolerances agree to
   three digits. None of this
   reaches a figure, and at 1.6 to 2.0 V the reference sits at its
   operating point at every corner, so the circuit is not changed. The
   startup bench keeps its 10 us ramp, with which its run deck at fast
   reaches 40 us in 11 CPU-seconds. An overvoltage check of the start-up
   runs would have to set these drains aside. The extracted first stage
   shows excursions of the same size (DUMPM 4.1 V at 2.6 us), which were
   not examined. The bench's ideal 200 nA reference also holds IBIAS at
   0.63 V from the first instant, above the supply until the supply
   passes that value.

6.21 Start of the injection bench
   Each SC cell has one node that no switch reaches, the node between C1
   and C2. PH2 connects n1 and n4 to A and B and shorts p, q3 and q4, PH1
   connects n1 to p and n4 to q3 and q4, and SETTLE acts only on ga, gb
   and the sense node. The C1-C2 node joins the two MIM plates and, on
   the extracted stage, 1.1 fF of wiring to VSS and 1.5 fF to n1 and n4.
   It carries no diffusion or gate, so in the chip it keeps whatever
   charge fabrication and power-up left on it, and only the MIM
   dielectric's leakage changes that charge. No other node of stages 1
   and 2 lacks a DC path. The nodes p, q3 and q4 float in PH2, but they
   carry switch junctions and rejoin n1 and n4 in every PH1.

   The charge on the C1-C2 node moves no charge per cycle, because the
   node joins only linear capacitors. It adds the same term to the charge
   on the far plates of C1 and C2 in every phase, and the term drops out
   of every transfer. The runs agree. An .ic on that node makes ngspice's
   operating point fail in this bench, so the runs that differ only in the
   node's start all take the transient fallback. The table gives the
   figure of each run's last two cycles (28.25 to 30.25 ms on the
   schematic, 20.25 to 22.25 ms on the extracted stage), at slow and 70 C.

   ===========  ==================================  =========  ========
   Stage 1      Start                               Route      Figure
   ===========  ==================================  =========  ========
   schematic    bench, C1-C2 nodes at 0 V           converged  3.82 mV
   schematic    bench, rshunt 1e15 ohm              converged  6.53 mV
   schematic    .ic 0 V on the C1-C2 nodes          fallback   6.87 mV
   schematic    .ic 0.35 V on the C1-C2 nodes       fallback   6.88 mV
   schematic    .ic 0.8 V on the C1-C2 nodes        fallback   6.89 mV
   extracted    bench, C1-C2 nodes at 0 V           converged  3.26 mV
   extracted    .ic 0 V on the C1-C2 nodes          fallback   6.36 mV
   extracted    .ic 0.35 V on the C1-C2 nodes       fallback   6.37 mV
   ===========  ==================================  =========  ========

   The node's start moves the figure by about 0.01 mV for 0.35 V, and the
   operating point's route moves it by about 3 mV. The SC cell alone, with
   A and B held at 0.80 and 0.79 V, drew 69.03 and 69.00 aC from A in its
   20th cycle with the node started at 0 and at 0.35 V. A run after the
   fallback reads close to a converged run with rshunt 1e15 ohm, which
   fits a conductance near 1e-15 S that the fallback leaves from every
   node to ground for the rest of the run. The 7.0 and 4 mV of note 6.12
   were the two routes. The bench's own operating point converges at slow
   on both stages and at fast on the extracted stage, but at fast on the
   schematic it comes only from the fallback, so the schematic figure of
   10.18 mV at fast in note 6.12 came that way. The bench now prints no
   figure unless stage 2's C1-C2 node starts at 0 V, where a converged
   operating point always leaves it. A run at slow with the fallback forced
   by an .ic, and the schematic run at fast, gave no figure and failed
   their row. With itl1 of 1000 (note 4.17) the schematic's operating point
   at fast and 70 C converges through true gmin stepping, and the bench
   reads 0.61 mV there (signoff sim --schematic, first stage of note 3.8).

   The figure also needs cycles to settle. With both phases high at the
   operating point, p, q3 and q4 start at A, about 70 mV below their
   settled level at slow on the schematic, and keep about 0.66 of that
   distance each cycle. In the chip the phases run through reset and the
   8 cycles of SETTLE, so at least 11 cycles pass before SETTLE falls and
   these nodes are settled. The bench now measures 2 cycles after 12
   (12.25 to 14.25 ms).

   The bench's measure itself was coarse. ngspice's meas keeps 7 digits,
   so each node voltage near 1 V read to 1 uV, which is 9 aC on Cin, and
   the charge per cycle is a difference of such readings. On one run's
   saved waveforms at fast, the readings rounded to 7 digits give exactly
   the bench's charges, and the stage-2 figure read -1.15 mV against
   -0.53 mV from the full waveforms. The old bench's figures at fast for
   the windows 12, 16 and 20 cycles after SETTLE were -1.15, -1.24 and
   +0.19 mV. The bench now measures each node's charge, Cin times its
   voltage across Cin plus Cf times its voltage across Cf, as one vector,
   which reads to about 0.01 mV of the figure.

   The table gives the figure of each two-cycle window at 70 C, read from
   the full waveforms of the long converged runs, and from the bench at
   the new window. Stage 2 on the extracted runs still falls about
   0.01 mV a cycle at 22 ms, so their settled figures are extrapolated.

   ==============  ==============  ==============  ==============
   Window          schematic slow  extracted slow  extracted fast
   ==============  ==============  ==============  ==============
   4.25-6.25 ms    7.53 mV         7.44 mV         2.32 mV
   8.25-10.25 ms   4.53 mV         4.12 mV         0.85 mV
   12.25-14.25 ms  3.95 mV         3.46 mV         0.53 mV
   settled         3.82 mV         3.24 mV         0.36 mV
   ==============  ==============  ==============  ==============

   The new window stands 0.14, 0.23 and 0.17 mV above the settled figure,
   and the bench's figures at the new window equal the full-waveform
   readings of the same window within 0.005 mV. At fast the figure is now
   so far below its limit that signoff took it for a unit error, so the
   bench's entry in the DEVLA configuration declares dc_shift_mv as
   printed in mV. With two runs at
   a time on this machine the extracted run now takes 7.6 CPU-minutes at
   slow and 8.0 at fast, against 3.0 at slow for the old window, and the
   schematic run at slow 1.4 against 0.6. No circuit change is needed.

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
   averaged over the two halves of the window from 17 ms to the end, and
   the bench prints both halves' disagreement (step_drift_uv). The ECG
   gain is fitted from 16 ms after a 2 ms average (note 6.18). A 12 ms run
   of
   the pair at tt gave 95 uV between the two cores, which confirms that
   the twin follows the first rig's sequencer.

7.4 SHUNT period
   SHUNT toggled every 64 PH1 cycles, so the testmode run needed 95 ms.
   With the 100 Hz baseband, 16 cycles are about ten time constants, and
   SHUNT now toggles every 16 cycles. Test entry restarts SETTLE, so the
   code comes at 12 ms and SHUNT first closes at 28 ms. The testmode bench
   averages the I output over the 4 ms before SHUNT closes and from 8 to
   14 ms after it, and runs 42.5 ms. With the closed window from 7 to
   11 ms the slow corner read -16.62 % in a whole sign-off run.
   The test-mode step is about 4.7 mV at the I output, so the settling
   after PRECHARGE (tens of microvolts) does not matter there.

7.5 Check at reltol 1e-6
   The testmode and chain decks were run by signoff sim of a copy of the
   DEVLA configuration at commit b2ec4b9 whose two decks add reltol 1e-6,
   with the default charge tolerance and a patience of 10, on the extracted
   first stage. The figures below compare them with the sign-off run of
   effe542, whose circuits are the same.

   ==========================  ==================  ==================
   Figure                      reltol 1e-6         default tolerances
   ==========================  ==================  ==================
   testmode, tt, %             -8.006              -8.011
   testmode, slow, %           -16.087             -15.89
   ==========================  ==================  ==================

   The test-mode amplitude agrees within 0.25 % at both corners, inside
   the 1 % that the check allows. Each tight testmode run took about
   200 CPU-minutes on a shared machine (3.5 hours of wall time), between
   five and six times the default run. The chain with the 4 mV
   ECG at tt was stopped after 202 CPU-minutes unfinished, and the chain
   at slow was not started, so the respiration and ECG gains are not
   checked at reltol 1e-6. The 14 ms comparison of note 6.6 is the only
   tolerance check of the chain.

   With KLU (note 6.16) the chain was run again at reltol 1e-6 with the
   default charge tolerance, at tt and at slow with the 2 mV ECG, by
   signoff sim of a copy of the DEVLA configuration at commit 5d91ecc
   whose chain deck adds reltol 1e-6, with a patience of 10 (schematic with
   the extracted first stage). Each run took about 215 minutes of wall
   time, sharing the machine with two CI runs. The table compares them
   with the CI run of d8b49bb, whose chain deck and circuits are the same.

   ==========================  ==================  ==================
   Figure                      reltol 1e-6         default tolerances
   ==========================  ==================  ==================
   resp_gain, tt, dB           37.2419             37.2418
   resp_gain, slow, dB         36.8573             36.8576
   chain ECG gain, tt, dB      39.6382             39.6253
   chain ECG gain, slow, dB    39.5879             39.5731
   ==========================  ==================  ==================

   The respiration gain agrees within 0.001 dB and the chain's ECG gain
   within 0.015 dB, inside the 0.1 dB that the check allows. Note 6.18
   compares the shorter chain's ECG fit on the same waveforms.

   The testmode check above was made on the circuits of effe542, before
   stage 2's 4.7 pF compensation (note 4.15) and KLU. It was repeated at
   tt and slow by signoff sim of a copy of the DEVLA configuration at
   commit b43795b whose testmode deck adds reltol 1e-6, with the default
   charge tolerance (schematic with the extracted first stage). Each run
   took about 92 minutes of wall time on a shared machine. The table
   compares them with the CI run of d8b49bb, whose testmode deck and
   circuits are the same.

   ==========================  ==================  ==================
   Figure                      reltol 1e-6         default tolerances
   ==========================  ==================  ==================
   testmode, tt, %             1.476               1.470
   testmode, slow, %           -5.586              -5.604
   I amplitude, tt, uV         4764.3              4764
   I amplitude, slow, uV       5070.7              5069.7
   ==========================  ==================  ==================

   The test-mode amplitude agrees within 0.02 % at both corners, inside
   the 1 % that the check allows.

7.6 Start-up band test on the raw waveforms
   The startup bench took each output's last exit from its band on the raw
   waveforms. Each stage's common mode moves at every carrier edge, so the
   last exit was always at the end of the run: 39.996 ms at tt in a 40 ms
   run with the 1 pC charge tolerance (signoff sim), and the earlier
   39.9 ms at slow in a 40 ms run reads as the same end-of-run exit. Each
   watched signal now passes two 1 kHz RC sections first, and a whole
   sign-off run of commit f4a3f3f read 11.65, 11.71 and 11.57 ms at tt,
   slow and fast in a 32 ms run, set by the I output after PRECHARGE.
   The run now ends at 24 ms, so its final values come from 19 to 24 ms
   and its drift test compares that window with 14 to 19 ms. signoff sim
   of the startup bench (schematic with the extracted first stage) read
   11.653, 11.725 and 11.573 ms at tt, slow and fast, against 11.678,
   11.750 and 11.590 ms over 32 ms in the CI run of d8b49bb. The common
   modes drifted by 0.88, 0.71 and 1.43 mV and the I output by 0.002,
   0.031 and 0.273 mV between the two windows, against the 5 and 1 mV
   that the bench allows.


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
   diffusion, as the schematic does with its 0.5 um SC PMOS switches. The SC
   switches take their gates from phase buses beyond their rows (note 3.7).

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


9. Crossing corners
-------------------

The sign-off corners pair slow transistors with cold, a low supply and high
passives, and fast transistors with heat, a high supply and low passives.
Each block's shortest bench was also run once, outside CI, at four
crossings of the specification's ranges. benches/crossings.toml includes
signoff/devla.toml, adds these corners and the stage1_gain bench of the
first stage's own configuration, and lies outside signoff/, so CI never
runs it. Every corner sets VCM to half the supply and IBIAS to 200 nA, as
the sign-off corners do. Passives left unnamed take the kit's typical
models. The crossings are the following.

==============  =======  =====  ======  ==========
Corner          Process  VDD    Temp    res, cap
==============  =======  =====  ======  ==========
slow_cold_typ   ss       1.6 V  0 C     typical
fast_hot_low    ff       1.6 V  70 C    low
fast_rc_high    ff       2.0 V  70 C    high
slow_rc_low     ss       1.6 V  0 C     low
==============  =======  =====  ======  ==========

``make crossings`` runs each bench below at each corner with ``signoff sim
benches/crossings.toml BENCH -j 1 --corner CORNER``, one core a run (``make
-j2 crossings`` runs two at a time), and prints every bench's figures and
the table below through tools/crossings_table.py. The target is not part of
``make check``.

9.1 Figures at the crossings
   The table below was written by tools/crossings_table.py from the runs
   of ``make -j6 crossings`` with stage 2 as in note 4.17 and the first
   stage of note 3.8 (configuration benches/crossings.toml). The first
   stage is extracted from its layout in every run that contains it
   (stage1_gain, loops and noise),
   and every other block is its schematic. The carrier, sc_resistor,
   stage2_loaded, filters_ecg, filters_baseband and testnet_check benches
   do not contain the first stage. The carrier figures come from the 30
   fixed-seed mismatch samples that the carrier_imbalance row asks for, the
   imbalance as mean minus and plus 3 sigma and the others as least and
   greatest sample. A limit is the row of the DEVLA limits or of the
   project's own configurations that judges the figure, and signoff sim
   judged it at each crossing.

   ==============  ================  =====================  =======  ===============  ===============  ===============  ===============  ==============  ========
   Block           Bench             Figure                 Unit     slow_cold_typ    fast_hot_low     fast_rc_high     slow_rc_low      Limit           Status
   ==============  ================  =====================  =======  ===============  ===============  ===============  ===============  ==============  ========
   carrier_source  carrier           imbalance_na           nA       -25.84 to 30.52  -28.73 to 21.91  -27.67 to 23.08  -24.56 to 31.85  -50 to 50       pass
   carrier_source  carrier           carrier_ua             uA       1.458 to 1.542   1.464 to 1.535   1.466 to 1.538   1.46 to 1.542    none
   carrier_source  carrier           supply_ua              uA       3.419 to 3.595   3.479 to 3.631   3.534 to 3.694   3.423 to 3.597   none
   sc_resistor     sc_resistor       charge_per_volt_ff     fF       4.296            3.664            5.034            3.604            none
   sc_resistor     sc_resistor       req_gohm               Gohm     232.8            272.9            198.7            277.5            none
   preamp_stage1   stage1_gain       gain_db                dB       19.97            19.96            19.97            19.97            19.5 to 20.5    pass
   preamp_stage1   stage1_gain       bandwidth_khz          kHz      68.96            50.96            50.55            72.94            none
   preamp_stage2   stage2_loaded     gain_db                dB       19.98            19.98            19.96            19.98            19.5 to 20.5    pass
   preamp_stage2   stage2_loaded     stage2_supply_ua       uA       8.065            8.359            8.547            8.064            none
   stability       loops             signal_pm_deg          deg      75.78            76.95            72.02            76.71            >= 45           pass
   stability       loops             common_mode_pm_deg     deg      54.93            53.21            55.68            53.2             >= 45           pass
   stability       loops             stage1_bw_hz           kHz      70.22            51.62            51.44            74.24            none
   stability       loops             stage2_bw_hz           kHz      41.44            47.09            32.37            50.66            none
   ecg_lpf         filters_ecg       gain_10hz_db           dB       -0.03437         -0.02836         -0.03575         -0.0306          none
   ecg_lpf         filters_ecg       corner_hz              Hz       154.9            149.4            124.2            173.3            none
   ecg_lpf         filters_ecg       carrier_gain_shift_db  dB       -0.02165         0.005366         -0.03223         -0.01793         none
   baseband_lpf    filters_baseband  baseline_mv            mV       546.7            545.2            545.9            546.8            none
   baseband_lpf    filters_baseband  dc_gain                         0.9993           0.997            0.9983           0.9993           none
   baseband_lpf    filters_baseband  step_gain                       0.8102           0.8073           0.8084           0.8091           none
   baseband_lpf    filters_baseband  step_gain_expect                0.8099           0.8077           0.8087           0.81             none
   baseband_lpf    filters_baseband  drift_mv               mV       0.01             -0.0149          -0.0117          -0.0316          none
   test_network    testnet_check     r_step_ohm             ohm      44.37            37.89            50.25            37.99            none
   test_network    testnet_check     r_step_resistors_ohm   ohm      44.53            37.9             50.26            38.15            none
   preamplifier    noise             density_9k5_nv         nV/rtHz  48.04            48.73            53.73            45.42            <= 60           pass
   preamplifier    noise             ecg_band_uv            uVrms    6.8              6.97             7.405            6.558            <= 6 (stretch)  miss all
   ==============  ================  =====================  =======  ===============  ===============  ===============  ===============  ==============  ========

   Every binding row that a block bench carries holds at every crossing.
   The stretch row ecg_band_noise misses at every crossing by about as much
   as at the sign-off corners (6.56 to 7.41 uVrms). The test-network step
   stays within 0.5 % of the resistors alone, the baseband step gain within
   0.2 % of its baseline ratio, and the ECG low-pass's 10 Hz gain within
   0.04 dB.

9.2 Stage bandwidths with heat and high passives
   The stage bandwidths move further at the crossings than at the sign-off
   corners. The loops bench gives the following -3 dB bandwidths (extracted
   first stage, tt, slow and fast from signoff sim benches/crossings.toml
   loops at those corners).

   ==============  ===============  ===============  ======================
   Corner          Stage 1 (kHz)    Stage 2 (kHz)    ECG low-pass loop (Hz)
   ==============  ===============  ===============  ======================
   tt              75.8             28.1             150.3
   slow            77.1             24.2             139.6
   fast            68.4             32.9             154.2
   slow_cold_typ   82.0             28.8             155.0
   fast_hot_low    61.2             32.5             149.2
   fast_rc_high    61.4             22.6             124.2
   slow_rc_low     86.9             34.9             173.3
   ==============  ===============  ===============  ======================

   The ECG low-pass column is its follower's loop crossover, which sets
   its corner. The bias currents come from the 200 nA reference, so a weak-inversion
   gm falls as 1/T, and DEVLA architecture, section 5 counts on this to
   offset the MIM spread at the sign-off corners (cold with high
   capacitance, hot with low). At fast_rc_high heat and high capacitance
   add, and at slow_rc_low cold and low capacitance add. Stage 2 then moves
   by -20 % and +24 % from tt, against the 10 % that DEVLA architecture,
   section 5 allows. The two-pole conversion of the square carrier, worked
   from these bandwidths with the formula of that section, is -3.04 dB at
   tt, -3.45 dB at slow, -3.95 dB at fast_rc_high and -2.41 dB at
   slow_rc_low. The respiration and test-mode gains therefore move by about
   -10 % and +7 % from tt at those crossings (model estimate, not a
   transistor figure). The ECG low-pass corner moves with the same gm over
   C and reads 124 to 173 Hz, which no row covers. A fix needs bias
   currents that track both temperature and the MIM capacitance, which
   would change every stage at the sign-off corners, so none is made here.

   To check that estimate, the testmode bench (whole circuit, extracted
   first stage) was run once at fast_rc_high and at tt with ``signoff sim
   benches/crossings.toml testmode -j 1 --corner C``. It reads -19.28 % at
   fast_rc_high against -8.70 % at tt, so testmode_amplitude misses its
   -15 % limit there. The switched step is 49.8 ohm against 43.4 ohm at
   tt, while the I amplitude reads 4307 uV against 4286 uV, because the
   lower conversion takes back what the larger resistors give. The miss
   stays open. The other whole-chain benches (chain, startup, cmrr) and
   the highpass and injection benches were not run at the crossings.

   After stage 2's compensation was cut to 4.7 pF (note 4.15), the same
   testmode run at fast_rc_high (commit 56dc762, extracted first stage as
   drawn after note 3.7) reads -8.29 %, with an I amplitude of 4894 uV
   against a prediction of 5336 uV and a switched step of 49.9 ohm. The
   conversion bench had put it near -9 %. The row now holds at that
   crossing with 6.7 % to spare. The run took 1669 CPU-seconds.

   The table above predates that compensation. The loops bench in the
   runs of note 9.1, and in signoff sim of the DEVLA configuration at the
   sign-off corners (the same tree), gives the following bandwidths
   (extracted first stage).

   ==============  ===============  ===============
   Corner          Stage 1 (kHz)    Stage 2 (kHz)
   ==============  ===============  ===============
   tt              64.9             40.5
   slow            66.2             34.6
   fast            58.1             47.7
   slow_cold_typ   70.2             41.4
   fast_hot_low    51.6             47.1
   fast_rc_high    51.4             32.4
   slow_rc_low     74.2             50.7
   ==============  ===============  ===============

   Stage 1 moves by -21 % and +14 % from tt at fast_rc_high and
   slow_rc_low, and stage 2 by -20 % and +25 %.

9.3 Stage-1 input node at 70 C in held benches
   The stage1_gain and noise benches hold the SC switches, so the stage-1
   input nodes sit where their junction leakages balance. At 70 C that is
   0.65 V against a VCM of 0.8 V at fast_hot_low and 0.84 V against 1.0 V
   at fast_rc_high (stage1_gain bench, extracted first stage), and the
   stage-1 bandwidth that these benches print (52.5 and 66.8 kHz) belongs
   to that shifted pair. The loops bench sets the nodes through its DC
   paths and reads 61.2 and 61.4 kHz. The gain and noise rows of these
   benches hold with the shift.

   Both benches now place the DC paths of note 11.5. In the runs of note
   9.1 the stage1_gain bench reads the stage-1 input at 0.768, 0.806,
   0.976 and 0.768 V at slow_cold_typ, fast_hot_low, fast_rc_high and
   slow_rc_low, equal to its output common mode, and its bandwidth
   (51.2 kHz at fast_hot_low, 49.95 kHz at fast_rc_high) agrees with the
   loops bench's within 1 kHz. In the runs of note 9.1 every one of the
   noise bench's eight operating points converges through gmin stepping at
   all four crossings, and it reads the stage-1 input at 0.768, 0.806,
   0.976 and 0.768 V, as the stage1_gain bench does. In the earlier runs,
   before stage 2's RC networks and degenerated pair (note 4.17) and the
   first stage of note 3.8, all eight at slow_cold_typ and four at
   slow_rc_low came from the transient fallback (stage-1 input 0.850 V at
   slow_cold_typ). Which of those changes moved them was not run apart.

9.4 Run cost
   The CPU time of each run of ``make -j6 crossings`` (note 9.1) is given
   below in seconds, as /usr/bin/time reports it for signoff sim and its
   children (extraction of the first stage included).

   ================  =============  ============  ============  ===========  ===========
   CPU (s)           slow_cold_typ  fast_hot_low  fast_rc_high  slow_rc_low  First stage
   ================  =============  ============  ============  ===========  ===========
   carrier           114            116           111           121          absent
   sc_resistor       27             25            29            26           absent
   stage1_gain       31             20            21            22           extracted
   stage2_loaded     191            179           211           180          absent
   loops             93             82            80            89           extracted
   filters_ecg       75             80            80            78           absent
   filters_baseband  183            193           175           164          absent
   testnet_check     2              2             2             2            absent
   noise             199            181           179           191          extracted
   total             915            879           888           874
   ================  =============  ============  ============  ===========  ===========

   The 36 runs took 3556 CPU-seconds (59.3 CPU-minutes) and 610 s of wall
   time with six runs at a time. The loops bench, which breaks each
   amplifier at its output devices, takes 80 to 93 s a run. The carrier
   runs hold 30 samples each. The two testmode runs of 9.2 took 2026
   CPU-seconds at tt and 2138 at fast_rc_high, and are not part of the
   target.

10. Model of errors and noise
-----------------------------

10.1 Fit and comparison with the transistors
   The model bench (benches/model.py) simulates its blocks at the corner
   and fits the parameters from those runs alone. The preamplifier with all
   its loads is run in .ac with the SC switches held. This gives each
   stage's gain at 1 kHz and its -3 dB bandwidth, taken as a single pole,
   the ECG low-pass and baseband corners, and each stage's Cin from the
   current through its input. Cf is Cin over the stage gain. The SC
   resistance comes from two spare cells in the same deck, so each
   high-pass is 1/(2 pi Req Cf). The square-carrier conversion is
   (8/pi^2) sum over odd k of Re H(jkw)/k^2, with H the two stage poles.
   The baseband prefilter follows the demodulator, where it cannot shape
   the carrier's harmonics, so it enters as its DC gain. The transistor
   figure comes from a 4.6 ms run of the analog core at full code with
   PRECHARGE held. It is the I output's baseline over the demodulated RA to
   LA baseline, read from 2.5 to 4.5 ms. The body's 4.5 kohm is the
   specification's value. The table below gives the comparison (model
   bench, signoff sim of the DEVLA configuration, extracted first stage,
   schematic elsewhere).

   ==============================  ========  ========  ========
   Figure                          tt        slow      fast
   ==============================  ========  ========  ========
   model respiration gain, dB      37.490    37.217    37.579
   transistor figure, dB           37.324    36.966    37.563
   difference, dB                  +0.167    +0.251    +0.016
   stage-2 bandwidth, kHz          40.14     34.43     47.40
   conversion, dB                  -2.456    -2.731    -2.342
   ==============================  ========  ========  ========

   The model reads high at every corner, which fits a stage 2 that slews a
   little at each edge beyond its single-pole fit. The model bench took 320
   CPU-seconds at tt, and 362 and 482 at slow and fast with three runs side
   by side. With stage 2's feedback capacitor doubled in a copy, the
   fit-only bench (model_fit) read a preamplifier gain of 33.93 dB at tt
   against 39.95 dB.

10.2 Respiration noise budget
   The model refers each noise term to a breathing change from 0.05 to
   2 Hz. The carrier's amplitude noise (.noise of the bias and the carrier
   source with the phase held) reads directly as a resistance change.
   Preamplifier noise near the odd carrier harmonics folds to baseband with
   weights 8/(pi k)^2. Baseband noise is referred back through the
   preamplifier and the conversion. Each density is fitted as white plus
   1/f. At tt the carrier source gives 94 ppm (0.42 ohm), the baseband
   low-pass 11.7 uV (0.10 ohm), the preamplifier 0.054 ohm and a 4 mV ECG's
   leak 0.033 ohm, 0.44 ohm in all. The 60 s record, with its seeded noise,
   resolves 0.36 ohm at tt, 0.38 ohm at slow and 0.35 ohm at fast (SNR 1
   from 0.05 to 2 Hz, 4 mV ECG present). The gap to the 0.44 ohm sum is
   likely the single 1/f-dominated noise record, and other seeds were not
   run. The resp_resolution stretch row is unmet, and the carrier source
   is the largest term at every corner (91 to 92 % of the power). The
   change of note 1.9 came later.

10.3 ECG leak and crosstalk
   A stand-in for stage 2's output drives the I demodulator and baseband
   low-pass with a full-code square and a differential offset of 0, +0.2
   and -0.2 V, with PRECHARGE released. At tt the offset leaks 1.3e-4 V/V
   linearly and 5.8e-4 per volt squared. The square-law part is the
   follower rectifying the chopped ECG. A 2 mV ECG held at its peak then
   moves the I output by 49 uV at tt, 71 uV at slow and 53 uV at fast, and
   the model counts this in the resolution. The chain bench's 15 uV of a
   20 Hz, 2 mV sine at the I output is a different measurement. The
   carrier left at the ECG output is -17.6 dB at tt relative to a 1 mV ECG,
   -18.3 dB at slow and -17.6 dB at fast.

10.4 Sweeps
   ``make model_sweeps`` fits stage 2's differential output against its
   input over a ramp past both ends, with the switches held and its real
   loads. The slope stays within 10 % up to 1.75, 1.54 and 1.82 V
   differential at tt, slow and fast. The respiration gain at every code
   with ECGs of 0.5 to 4 mV then moves by at most 0.0004 dB, so no code
   clips with a 4 mV ECG in the model. The ramp lasts 2 ms, so this static
   figure does not cover slewing at the carrier edges, and no transistor
   run confirms it. With the body's phase taken as a delay of the square,
   the I output falls to 0.56 of its value at 30 degrees and 0.12 at
   60 degrees (tt). The Q output reads 0.33 of the I output at zero phase
   because of the stage lag, and its transistor value was not measured.

10.5 Stretch rows left unmet
   Two circuit changes were made against resp_resolution. The baseband
   low-pass lost its 1:8 attenuators and took a 32 um2 pair and loads,
   which cut its noise from 211 to 13.4 uV from 0.05 to 2 Hz (note 5.4),
   and the carrier's bias and receiver units were lengthened, which took
   the resolution from 0.36 to 0.27 ohm at tt (note 1.9). The model then
   gives the baseband low-pass 0.10 ohm, the preamplifier 0.053 ohm and a
   4 mV ECG's leak 0.036 ohm (CI run of 7a5fb81, tt), so those three alone
   come to about 0.12 ohm before the carrier source's 0.29 ohm is counted.
   Reaching 0.1 ohm needs
   the carrier's amplitude noise cut by about three and the baseband's by
   more than two at once. No third attempt was made, and the row stays
   printed as unmet, with 0.258 ohm at fast as its best figure.

   No circuit change was made against ecg_band_noise alone. The first
   stage's Cin and Cf were doubled for its high-pass (note 3.8), which took
   the band's noise from 9.84 to 7.00 uVrms at tt. The noise bench splits
   the band's noise into the stages' own noise from .noise and the SC
   resistors' noise, which it adds from each cell's measured Req. At tt
   these read 5.77 and 3.97 uVrms, 7.00 uVrms in all (CI run of 7a5fb81,
   extracted first stage). The SC term is the noise current of Req
   (226 Gohm, the schematic cell's) integrated through Cin (20 pF) from
   0.5 Hz, so its power scales as 1/(Req Cin^2). The stages' own 5.77 uV
   leaves about 1.6 uV for the SC resistors under 6 uV, a power about 6
   times smaller. With the high-pass corner held (Req Cf constant, Cin ten
   Cf), that needs Cin and Cf about 6 times larger, about 120 pF of MIM a
   side, and the drawn cells' Req in place, about half the schematic's
   (note 3.8), makes their term about 1.4 times the bench's. The row stays
   printed as unmet, with 6.92 uVrms at fast as its best figure.


11. Planted faults and datasheet curves
---------------------------------------

11.1 Stage-2 feedback fault
   The stage-2 feedback fault adds a second 1 pF unit beside Cf on each
   side of stage 2, so Cin/Cf is 5. The ecg bench at tt (extracted first
   stage) reads 33.83 dB against 39.85 dB on the clean tree, so ecg_gain
   fails, and the model's fit-only bench reads a preamplifier gain of
   33.93 dB against 39.95 dB, so the project's row model_preamp_gain fails
   too. The fault is two [[fault]] entries on the same patch. The ecg runs
   took 455 and 626 CPU-seconds, and as a fault the row runs at all three
   corners.

11.2 Mirror top-bit fault
   The mirror fault builds the NMOS output mirror's top bit from four
   units, so at full code the NMOS side has 11 units against the PMOS
   side's 15. Over the 30 samples of the carrier bench at tt the imbalance
   reads 382 to 425 nA (sigma 10.5 nA), and carrier_imbalance reads
   435.3 nA (3 sigma) against -22.7 to 30.9 nA on the clean tree. Each
   30-sample run took about 93 CPU-seconds.

11.3 ECG response with the phases held
   The ecg_ac bench holds every phase, so its .ac shows no SC high-pass.
   At 10 Hz it reads 39.93, 39.92 and 39.93 dB at tt, slow and fast,
   against 39.85 dB from the ecg bench's sine fit at tt. At gmin 1e-14 the
   fast corner found no operating point, and ngspice's transient fallback
   gave -72.9 dB. At gmin 1e-13 every corner converges, and tt and slow
   move by less than 0.01 dB.

11.4 Carrier current over code
   The carrier_codes bench sweeps the code with the phase held. At tt it
   reads 100.6 nA at code 1 and 1504.8 nA sourced (1500.2 nA sunk) at code
   15. I+ less I- is 4.66 nA at full code without mismatch. These figures
   predate the change of note 1.9, which moved the currents by less than
   0.1 %.

11.5 Operating points of the noise bench
   The noise bench holds PH1 high and SETTLE low. Nothing but gmin and
   junction leakage then ties the input nodes (ga, gb) of either stage, the
   switched nodes of its SC cells or its CMFB sense node, whose
   pseudo-resistors are of the order of 1e13 ohm, so neither stage has DC
   feedback. Only rshunt ties the SC cells' middle nodes. At gmin 1e-14
   ngspice's first Newton solve failed at every corner. At tt and slow true
   gmin stepping then completed, and at fast all eight operating points came
   from the transient fallback. The fallback runs only a short transient and
   leaves slow nodes where the supplies left them. The SC middle nodes read
   0.26 to 0.34 V where the DC solution puts them at 0 V, and the stage-1
   input read 0.841 V at gmin 1e-14 and 0.599 V at 1e-15. At gmin 1e-13 the
   fast corner converged at 0.985 V, which is gmin's own divider between the
   input node's N junctions to VSS and P junctions to VDD.

   In operation the SC resistors hold each input node at its output, and
   SETTLE leaves the sense node at the output common mode, where the
   pseudo-resistors then hold it. The injection bench at fast (extracted
   first stage, switching, 4.25 to 6.25 ms) reads 0.976 V on both stage-1
   input nodes and 1.012 V on those of stage 2. The noise bench therefore
   places a DC path (dc_path) across each SC resistor and each pair of sense
   pseudo-resistors of both stages. It is a gyrator with a 1 mF capacitor,
   which acts as a 1e15 H inductor, a short at DC and 3e15 ohm at 0.5 Hz. A
   real 1e15 H inductor stopped the bench's transient at its first step.
   Every operating point now completes by dynamic gmin stepping at all three
   corners, with no failed stepping and no transient fallback. The stage-1
   input and output common mode read 0.870, 0.768 and 0.976 V at tt, slow
   and fast. They move by less than 0.2 mV from gmin 1e-13 to 1e-16 at tt
   and fast and from 1e-13 to 1e-14 at slow, where gmin 1e-16 finds no
   operating point.

   The figures of the noise bench (extracted first stage, gmin 1e-14) are
   given below before and after the change. CPU is the user time of signoff
   sim, extraction included.

   ======  ===============  ===============  ===============  ==========
   Corner  Stage-1 input    input_noise_9k5  ecg_band_noise   CPU
   ======  ===============  ===============  ===============  ==========
   tt      0.887 / 0.870 V  49.569 / 49.578  9.838 / 9.840    65 / 54 s
   slow    0.790 / 0.768 V  50.901 / 50.896  9.395 / 9.395    64 / 46 s
   fast    0.841 / 0.976 V  49.040 / 49.090  10.187 / 10.135  172 / 51 s
   ======  ===============  ===============  ===============  ==========

   The 1.4 % move of ecg_band_noise at tt between gmin 1e-14 and 1e-13 is not
   in .noise, whose part of the band moves by 0.02 %. It is the SC
   resistors' added noise, through the spare cells' Req. gmin conducts
   across each junction on a cell's A terminal and on the switched node that
   joins it in PH2, and the Req transient counts that current as charge. At
   tt the charge per volt per cycle reads 4.425 fF at gmin 1e-14 and
   4.616 fF at 1e-13, about 2.1 times the change of gmin over f_clock, so Req
   falls from 226.0 to 216.7 Gohm and the SC term rises by 2.1 %. gmin 1e-13
   for the transient alone gives the same move (9.976 uVrms), and with the DC
   paths, whose operating point does not move with gmin, the move stays
   (9.840 and 9.977 uVrms). Against gmin 1e-16, gmin 1e-14 reads Req 0.3 %
   low at tt and 0.5 % low at fast, which moves ecg_band_noise by 0.09 and
   0.18 % and input_noise_9k5 by less than 0.02 %, so the bench keeps
   gmin 1e-14.

   The stage1_gain bench held its switches the same way, and at
   fast_rc_high both of its operating points came from the transient
   fallback (gate 0.844 V). benches/dc_path.spice now holds the path, and
   both benches place it. Every operating point of the stage1_gain bench
   completes by gmin stepping, and signoff sim of the first stage's own
   configuration (extracted stage) reads the gate at 0.870, 0.768 and
   0.976 V and the gain at 19.958, 19.962 and 19.952 dB at tt, slow and
   fast, against 19.959, 19.962 and 19.949 dB in the CI run of d8b49bb.
   The bandwidth at fast moved from 60.1 to 57.1 kHz. The model's stage
   deck also holds its switches, and at fast its six operating points came
   from the transient fallback in the CI run of d8b49bb. It now places the
   same paths, and its log at fast shows no fallback. The model bench
   (signoff sim, schematic with the extracted first stage) reads
   model_agreement 0.160 and 0.053 dB at tt and fast, against 0.167 and
   0.035 dB. In the CI run of cd0d7c8 it read 0.308 dB at slow, against
   0.250 dB, where the fitted stage-1 bandwidth moved from 64.3 to
   67.2 kHz, and the model's crosstalk at slow moved from -18.3 to
   -21.3 dB, once the sense nodes sat at the output common mode.
