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
   The references and the output strings are built from different numbers of
   series units, so their composite currents differ by about 3% per unit.
   The carrier bench at tt over 30 samples reads a mean imbalance of -17.3 nA
   with a sigma of 4.2 nA, so the row holds (-29.8 to -4.7 nA) but the
   systematic part is not removed yet.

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
   The plan boosts the baseband low-passes while SETTLE is asserted, but the
   code is held at 0 through SETTLE, so the boost precharged the outputs to
   a zero baseline and the real baseline then settled at the 30 Hz corner. A
   separate PRECHARGE output stays asserted for 8 PH1 cycles after the code
   is applied.
