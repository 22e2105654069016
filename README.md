# iglow-delta: delta-sigma potentiostat channel

iglow-delta is one channel of an implantable neurochemical sensor on SKY130. It holds an electrode at its redox potential and digitises the electrode's current (±10 nA, 4.9 pA step over 4096 clocks at 100 kHz) with a current-input, first-order, single-bit delta-sigma loop. A telescopic OTA integrates the current onto a 1 pF MIM capacitor, a StrongARM comparator with an SR latch compares the integrator output with VREF at each rising clock edge, and the latched bit steers a 10.1 nA PMOS source or NMOS sink into the summing node for the next period. Bulk-node interference is referred to the input as the ratio of the transfers Vout/Vbulk and Vout/Iin, after the input referral of Gan, Salman and Stanaćević in "Methodology to Determine Dominant Noise Source in a System-On-Chip Based Implantable Device" (Section III-A).

```
    IREF 100 nA                           VREF 0.6 V
        |                                     |
        |         +---------------------------+--------------+
        +---------|  dac: masters, source, sink, switches    |--- dump to VREF
                  +--+------------+----------+---------------+
        PSRC, NSNK   |            ^ PCAS,    | ELEC
      +--------+<----+            | NCAS     |
      |  bias  |------------------+          |
      +--------+  OTAP OTAN  +-------+       |
                    +------->|  ota  |       |
                             | -  +  |--+ OUT|
   ELEC o--------------------|       |  |    |
   (electrode)   +-----------+-------+  |    |
                 +-------||-------------+    |
                     Cint 1 pF MIM      |    | BIT, BITB
                                        |  +-----------------+
                                        +--| comparator      |
                                 CLK o-----| StrongARM, latch|--o BIT
                                           +-----------------+
```

The OTA's positive input, the comparator's reference and the DAC's dump node are all VREF. The loop alone sets the DC point, so there is no feedback resistor. The OTA has a PMOS input pair whose n-well sits on its common source, so VREF can be 0.6 V and the pair has no body transconductance. The DAC takes IREF into its own NMOS master, so the mirrors that set the two halves are drawn beside their units, and hands PSRC and NSNK to the bias, which makes the cascode and OTA bias lines. The NMOS devices of the drawn core (OTA, DAC and its masters) share one deep n-well on VDD with the p-well on VSS, and every other NMOS bulk and every substrate tap is the pin VSUB.

## Model and decimator

The real-number model (model/channel_model.sv) advances once per clock by charge balance at ELEC, with the OTA's finite gain, the comparator's offset and the charge into ELEC per BIT rise and fall. The command bench model measures its parameters on the transistors at each sign-off corner, runs the model in Icarus and the transistor channel over the same 256 clocks, and compares the counts. The bench inl sweeps the model over ±9 nA with 4096-clock windows. The decimator (rtl/decimator.sv) counts the ones of each 4096-clock window with a 12-bit window counter and a 13-bit accumulator, captures BIT on the falling edge of CLK, and goes through the stock OpenROAD flow on sky130hd by flow/run.sh. The datasheet (doc/datasheet.md) gives the pins, the operating conditions, the range, the overload recovery and every row with its run.

## Layout

The integrator core (OTA, DAC with its mirror masters, and the 1 pF MIM) is drawn by layout/integrator.tcl with the PDK's device generators and is about 236 by 254 µm. The DAC's units, masters and feed form two common-centroid columns between dummy rows, PMOS above the OTA and NMOS below it in the core's one deep n-well, whose p-well is tied to VSS. The OTA's input pair (ABBA over BAAB) and load mirror are common-centroid with dummies. ELEC runs on metal 4 from the MIM's top plate to the two switch pairs, and BIT and BITB rise on metal 4 beside the switches, away from the dump and cascode-drain wiring. The only substrate tap is a ring on VSUB.

![integrator core](doc/integrator_layout.png)

## Results

The channel configuration simulates the integrator as extracted from its layout (capacitance only) and the bias, comparator and bench cells as schematics, at the corners tt (1.8 V, 27 °C), ss (1.62 V, 0 °C, cap and resistors high) and ff (1.98 V, 70 °C, cap and resistors low). Every figure below is from the run of `signoff run` on both configurations that `make test` makes (.ci/run on a clean clone of commit 718e387, 26.7 minutes on 8 cores and 150 minutes of CPU). signoff's table labels the channel's rows "on the schematic", while its notes name the bias, the comparator and the bench cells as the ones simulated from their SPICE netlists. The datasheet (doc/datasheet.md) lists every row with its conditions.

| Figure | Limit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|
| Ones for +3.0 nA over 256 clocks | 165 to 167 at tt, 163 to 169 | 166 | 166 | 166 | extracted core |
| Power while converting | at most 14 µW at tt | 7.18 µW | | | extracted core |
| Clocks from a supply ramp to regulation | at most 32 | 4 | 15 | 14 | extracted core |
| Offset, mean plus or minus 3 sigma of 30 samples | ±300 pA | -44 to +46 pA | | | extracted core |
| OTA gain, OUT at 0.33, 0.6 and 0.87 V | at least 60 dB | 69.0 dB | 69.6 dB | 67.8 dB | extracted core |
| Integrator loop phase margin | at least 60° | 83.2° | 83.3° | 82.9° | extracted core |
| Bulk-to-input transfer at 1 MHz, .ac ratio | at most 0.25 µA/V | 0.128 µA/V | 0.130 µA/V | 0.127 µA/V | extracted core |
| The same from transient tones | at most 0.25 µA/V | 0.128 µA/V | 0.130 µA/V | 0.127 µA/V | extracted core |
| Input noise 1 to 12 Hz (.noise estimate, DAC on) | at most 2 pA rms | 0.25 pA | 0.26 pA | 0.25 pA | extracted core |
| OTA offset, 3 sigma of 30 samples (stretch) | ±5 mV | -4.98 to +4.90 mV | | | schematic OTA |
| Gain of the drawn core's OTA (integrator configuration) | at least 60 dB | 69.0 dB | 69.6 dB | 67.8 dB | extracted core |
| DRC and LVS of the drawn core | no error, match | 0 errors, match, 59,865 µm² | | | layout |
| Count less 64 (Iin + Ip)/(Ip + In) at +10.0 nA over 64 clocks | ±2 ones | -0.59 | +0.41 | -0.59 | extracted core |
| The same at -10.0 nA | ±2 ones | -0.41 | -0.41 | -0.41 | extracted core |
| Largest \|ELEC - VREF\| at +3.0 nA, every stored point | at most 4 mV | 1.95 mV | 1.62 mV | 2.18 mV | extracted core |
| The same at +10.0 and -10.0 nA | at most 4 mV | 1.54 mV | 0.75 mV | 1.69 mV | extracted core |
| DAC source and sink currents | above 10 nA | 10.13 nA | 10.13 nA | 10.13 nA | extracted core |
| DAC halves, mean less 3 sigma of 30 samples | above 10 nA | 10.062, 10.063 nA | | | extracted core |
| Comparator threshold, mean plus or minus 3 sigma of 30 samples | ±10 mV | -6.43 to +5.04 mV | | | schematic |
| Longest time BIT equals BITB | at most 5 ns | 0.67 ns | 1.16 ns | 0.42 ns | schematic |
| Wrong comparator decisions beyond 10 mV, extra BIT transitions | none | 0, 0 | 0, 0 | 0, 0 | schematic |
| Model count less transistor count, +3.0 nA over 256 clocks | within 1 | 0 (166, 166) | 0 (166, 166) | 0 (166, 166) | model, extracted core |
| Model INL over ±9 nA, 4096-clock windows (stretch) | at most 2 LSB | 1.91 LSB | 1.50 LSB | 3.01 LSB | model |
| Decimator testbench and reset test failures | none | 0 | | | RTL |
| Decimator setup and hold slack after the stock flow, slow and fast corners | at least 0 | 2498 ns, 0.19 ns | | | routed netlist |
| Routing DRC, antenna and unrouted nets | none | 0 | | | routed netlist |

Worst cases are given over both DAC states, both clock phases and all output levels. The rows below the specification's own are the project's, from the design review. The OTA offset and the model's INL are stretch rows and gate nothing, and the INL is missed at ff (doc/datasheet.md, Model). The overload recovery is in the datasheet, from `make overload`.

The longest runs of CI are the channel transient of 260 clocks and the model bench's own transistor channel (12 to 16 minutes of CPU each on one thread with KLU), the startup bench of 84 clocks (about 4 minutes at each corner, and again for the planted fault) and the full-scale runs of 81 clocks (about 3 minutes each, six of them). The whole of CI took 26.7 minutes on 8 cores and 150 minutes of CPU, so a machine with 2 cores needs about 80 minutes. The channel transient's budget of 3 minutes is missed and listed in signoff/pending.

## Use

Two commands cover the work:

- `make sim` netlists the schematics and runs the channel bench at tt, printing the count and the power.
- `make test` builds every netlist and the integrator's layout from source, runs the measurement tests (pytest), runs `signoff run` whole on each configuration in signoff/ (channel and integrator) and prints signoff/pending. CI runs it through `.ci/run`.

`make review` repeats the design-review runs that stay outside CI, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/design_review.rst), `make overload` runs the overload bench at ss, ff and ss with cap low (about 27 minutes on three cores), `make plots` remakes the datasheet's curves from runs at tt (it installs matplotlib into build/plots-venv), and `make plot` redraws doc/integrator_layout.png from the GDS.

The project needs these tools on the machine: `signoff` (the sign-off command; only a last line of SIGNOFF PASS is signed off), ngspice, xschem, Magic and Netgen with the sky130A PDK under $PDK_ROOT, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and Python 3 with numpy and pytest (KLayout's Python module for the layout picture, and matplotlib for the plots). `.ci/run` installs the Python packages that the tests import.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: bias, ota, dac, comparator |
| spice/ | integrator and channel netlists |
| layout/ | Magic Tcl script of the integrator core and its plot script |
| benches/ | ngspice testbenches |
| measure/ | Python measurement code for the benches |
| signoff/ | configurations, locked limits and the pending list |
| review/ | design-review runs and the crossings kept outside CI |
| tests/ | pytest cases, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| model/ | real-number SystemVerilog model, its testbenches and the script of the model and inl benches |
| rtl/ | decimator and its self-checking and reset testbenches |
| flow/ | stock OpenROAD flow script, configuration and SDC of the decimator |
| plot/ | scripts of the datasheet's plots |
| doc/ | datasheet, design review, failure log and plots |
