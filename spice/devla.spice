* ==============================================================================
* devla.spice  DEVLA top cell, leaf cells and sequencer
* ==============================================================================
* The sequencer runs as its RTL in Icarus through d_cosim. Its model needs
* build/rtl/sequencer.vvp, which make builds from rtl/sequencer.sv.

.subckt devla VDD VSS IBIAS VCM RA LA PHC PHI PHQ PH1 PH2
+ CODE3 CODE2 CODE1 CODE0 TEST RST_N ECGP ECGN IOUTP IOUTN QOUTP QOUTN

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------
xcore      VDD VSS IBIAS VCM RA LA PHC PHI PHQ PH1 PH2
+          SETTLE PRECHARGE TEST_EN SHUNT B3 B2 B1 B0
+          ECGP ECGN IOUTP IOUTN QOUTP QOUTN devla_core

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* Both bridge thresholds sit at mid-supply. A band between them reads as
* unknown, and Icarus takes 0-x-1 as two rising edges of PH1.
aseqin     [PH1 RST_N TEST CODE3 CODE2 CODE1 CODE0]
+          [dph1 drstn dtest dcode3 dcode2 dcode1 dcode0] seq_in
aseq       [dph1 drstn dtest dcode3 dcode2 dcode1 dcode0]
+          [dsettlen dprechargen dtesten dshunt db3 db2 db1 db0] seq_rtl
aseqout    [dsettlen dprechargen dtesten dshunt db3 db2 db1 db0]
+          [lsettlen lprechargen ltesten lshunt lb3 lb2 lb1 lb0] seq_out
.model seq_in  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* output drivers
* SETTLE and PRECHARGE leave the RTL active low, so the operating point
* before the first event is taken with both asserted.
xdrvs      lsettlen    VSS VSS VDD VDD SETTLE     sky130_fd_sc_hd__inv_2
xdrvp      lprechargen VSS VSS VDD VDD PRECHARGE  sky130_fd_sc_hd__inv_1
xdrvt1     ltesten    VSS VSS VDD VDD ntesten    sky130_fd_sc_hd__inv_1
xdrvt2     ntesten    VSS VSS VDD VDD TEST_EN    sky130_fd_sc_hd__inv_1
xdrvh1     lshunt     VSS VSS VDD VDD nshunt     sky130_fd_sc_hd__inv_1
xdrvh2     nshunt     VSS VSS VDD VDD SHUNT      sky130_fd_sc_hd__inv_1
xdrvb31    lb3        VSS VSS VDD VDD nb3        sky130_fd_sc_hd__inv_1
xdrvb32    nb3        VSS VSS VDD VDD B3         sky130_fd_sc_hd__inv_1
xdrvb21    lb2        VSS VSS VDD VDD nb2        sky130_fd_sc_hd__inv_1
xdrvb22    nb2        VSS VSS VDD VDD B2         sky130_fd_sc_hd__inv_1
xdrvb11    lb1        VSS VSS VDD VDD nb1        sky130_fd_sc_hd__inv_1
xdrvb12    nb1        VSS VSS VDD VDD B1         sky130_fd_sc_hd__inv_1
xdrvb01    lb0        VSS VSS VDD VDD nb0        sky130_fd_sc_hd__inv_1
xdrvb02    nb0        VSS VSS VDD VDD B0         sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwseq      SETTLE PRECHARGE TEST_EN SHUNT B3 B2 B1 B0 VSS sequencer_wires

.ends devla

* ------------------------------------------------------------------------------
* Analog blocks and their wire loads
* ------------------------------------------------------------------------------
.subckt devla_core VDD VSS IBIAS VCM RA LA PHC PHI PHQ PH1 PH2
+ SETTLE PRECHARGE TEST_EN SHUNT B3 B2 B1 B0
+ ECGP ECGN IOUTP IOUTN QOUTP QOUTN

* ------------------------------------------------------------------------------
* Bias, carrier and test load
* ------------------------------------------------------------------------------
xbias      IBIAS IREF_CAR IREF_S1 IREF_S2 IREF_ECG IREF_BBI IREF_BBQ VDD VSS bias
xcarrier   RA LA PHC B3 B2 B1 B0 IREF_CAR VDD VSS carrier_source
xtestnet   RA LA VCM TEST_EN SHUNT VDD VSS test_network

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
xstage1    RA LA S1P S1N VCM PH1 PH2 SETTLE IREF_S1 VDD VSS preamp_stage1
xstage2    S1P S1N S2P S2N VCM PH1 PH2 SETTLE IREF_S2 VDD VSS preamp_stage2

* ------------------------------------------------------------------------------
* ECG and respiration paths
* ------------------------------------------------------------------------------
xecglpf    S2P S2N ECGP ECGN SETTLE IREF_ECG VDD VSS ecg_lpf
xdemodi    S2P S2N DIP DIN PHI VDD VSS demodulator
xdemodq    S2P S2N DQP DQN PHQ VDD VSS demodulator
xbasei     DIP DIN IOUTP IOUTN PRECHARGE IREF_BBI VDD VSS baseband_lpf
xbaseq     DQP DQN QOUTP QOUTN PRECHARGE IREF_BBQ VDD VSS baseband_lpf

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* One instance per leaf, on the nets it drives or senses. A leaf once drawn
* and extracted loses its line here.
xwbias     IREF_CAR IREF_S1 IREF_S2 IREF_ECG IREF_BBI IREF_BBQ VSS bias_wires
xwcarrier  RA LA VSS carrier_source_wires
xwstage2   S2P S2N VSS preamp_stage2_wires
xwecglpf   ECGP ECGN VSS ecg_lpf_wires
xwdemodi   DIP DIN VSS demodulator_wires
xwdemodq   DQP DQN VSS demodulator_wires
xwbasei    IOUTP IOUTN VSS baseband_lpf_wires
xwbaseq    QOUTP QOUTN VSS baseband_lpf_wires

.ends devla_core

* ------------------------------------------------------------------------------
* Wire-load estimates
* ------------------------------------------------------------------------------
* About 0.1 fF/um of metal 2 or 3 over substrate, on an estimated route
* length. Plain capacitors, because they stand for routing, not for devices.
.subckt bias_wires CAR S1 S2 ECG BBI BBQ VSS
cwcar      CAR  VSS  30f          $ 300 um to the carrier source
cws1       S1   VSS  20f
cws2       S2   VSS  20f
cwecg      ECG  VSS  30f
cwbbi      BBI  VSS  40f
cwbbq      BBQ  VSS  40f
.ends bias_wires

.subckt carrier_source_wires RA LA VSS
cwra       RA   VSS  50f          $ pad route and stage-1 input plates
cwla       LA   VSS  50f
.ends carrier_source_wires

.subckt preamp_stage2_wires OUTP OUTN VSS
cwp        OUTP   VSS  40f        $ fans out to the ECG low-pass and both demodulators
cwn        OUTN   VSS  40f
.ends preamp_stage2_wires

.subckt ecg_lpf_wires OUTP OUTN VSS
cwp        OUTP   VSS  20f
cwn        OUTN   VSS  20f
.ends ecg_lpf_wires

.subckt demodulator_wires OUTP OUTN VSS
cwp        OUTP   VSS  10f
cwn        OUTN   VSS  10f
.ends demodulator_wires

.subckt baseband_lpf_wires OUTP OUTN VSS
cwp        OUTP   VSS  20f
cwn        OUTN   VSS  20f
.ends baseband_lpf_wires

.subckt sequencer_wires SETTLE PRECHARGE TEST_EN SHUNT B3 B2 B1 B0 VSS
cwset      SETTLE    VSS  60f     $ both stages
cwpre      PRECHARGE VSS  40f     $ both low-passes
cwen       TEST_EN   VSS  20f
cwsh       SHUNT     VSS  20f
cwb3       B3        VSS  20f
cwb2       B2        VSS  20f
cwb1       B1        VSS  20f
cwb0       B0        VSS  20f
.ends sequencer_wires
