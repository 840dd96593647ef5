# DEVLA

DEVLA is a single-lead ECG and impedance-respiration front end for a wearable
chest patch, built from the 1.8 V devices of SKY130 and run from 1.6 to 2.0 V
over 0 to 70 C. Two electrodes (RA, LA) carry the ECG and a 9.5 kHz square
carrier current of up to 1.5 uA. A two-stage capacitive-feedback
preamplifier, biased by four-capacitor switched-capacitor resistors, gains
both by 40 dB. The ECG path low-passes the preamplifier output at 150 Hz, and
the respiration path demodulates it with passive I and Q switches and
low-passes each product at 30 Hz, so that a breathing change of 0.1 to 1 ohm
on the 4.5 kohm electrode baseline appears at the I output with about 37 dB of
gain. A test pin places an on-chip resistor across the inputs, and a
SystemVerilog sequencer steps it, so that a tester can check the respiration
gain without electrodes.

## 1. Block diagram

```
 RA,LA --+--> preamp_stage1 --> preamp_stage2 --+--> ecg_lpf ----------------------> ECGP/N
         |    x10, SC bias      x10, 28 kHz     +--> demodulator(PHI) --> baseband_lpf --> IOUTP/N
         |                                      +--> demodulator(PHQ) --> baseband_lpf --> QOUTP/N
         +<-- carrier_source (4-bit P and N mirrors, PHC bridge)
         +<-- test_network (res_high_po, shunt) <-- sequencer (rtl/sequencer.sv, clocked by PH1)
 bias: 200 nA in, one reference current out to each block
```

Each analog block is one hand-written SPICE subcircuit in `spice/`. The top
cell `spice/devla.spice` connects them, runs the sequencer as its RTL in
Icarus through d_cosim, and keeps the estimated wire loads in subcircuits of
their own.

## 2. Results

RESULTS_TABLE

## 3. Running it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog,
the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, scipy, matplotlib,
gdstk and pytest, and `signoff`, the sign-off command. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, `signoff/pending`.

The main job, the whole chain at typical with a plot of the ECG and I
outputs in `build/chain_tt.png`:

    make chain

The tests, which run `signoff run` on every configuration in `signoff/`,
print the pending list and run the Python tests:

    .ci/run

CI_WALL_TIME
