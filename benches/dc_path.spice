* ==============================================================================
* dc_path.spice  DC-only path for benches that hold the SC switches
* ==============================================================================
* In operation the SC resistors hold each stage's input nodes at its outputs,
* and the pseudo-resistors hold each CMFB sense node at the output common
* mode. With the switches held only gmin and leakage tie these nodes, so a
* bench places dc_path where each of those paths runs (DEVLA design notes,
* note 11.5).
*
* A gyrator with a 1 mF capacitor is a 1e15 H inductor from a to b, a short at
* DC and 3e15 ohm at 0.5 Hz. A real 1e15 H inductor stopped a transient at its
* first step.
.subckt dc_path a b
gsense  0       hold    b       a       1n
chold   hold    0       1m
gdrive  b       a       hold    0       1n
.ends dc_path

* Both paths of one held preamplifier stage
.subckt held_stage_dc_paths ga gb cms outp outn
xinputa   ga    outn  dc_path
xinputb   gb    outp  dc_path
xsensep   cms   outp  dc_path
xsensen   cms   outn  dc_path
.ends held_stage_dc_paths
