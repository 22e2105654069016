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

## Layout

The integrator core (OTA, DAC with its mirror masters, and the 1 pF MIM) is drawn by layout/integrator.tcl with the PDK's device generators and is about 236 by 254 µm. The DAC's units, masters and feed form two common-centroid columns between dummy rows, PMOS above the OTA and NMOS below it in the core's one deep n-well, whose p-well is tied to VSS. The OTA's input pair (ABBA over BAAB) and load mirror are common-centroid with dummies. ELEC runs on metal 4 from the MIM's top plate to the two switch pairs, and BIT and BITB rise on metal 4 beside the switches, away from the dump and cascode-drain wiring. The only substrate tap is a ring on VSUB.

![integrator core](doc/integrator_layout.png)

## Results

All figures are from the schematic (no layout is drawn yet), from the run of `signoff run signoff/channel.toml` that `make test` makes, at the corners tt (1.8 V, 27 °C), ss (1.62 V, 0 °C, cap and resistors high) and ff (1.98 V, 70 °C, cap and resistors low).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Ones for +3.0 nA over 256 clocks | 165 to 167 at tt, 163 to 169 | 167 | 166 | 166 |
| Power while converting | at most 14 µW at tt | 7.11 µW | | |
| Clocks from a supply ramp to regulation | at most 32 | 8 | 8 | 8 |
| Offset, mean plus or minus 3 sigma of 30 samples | ±300 pA | 160 pA | | |
| OTA gain, OUT at 0.33, 0.6 and 0.87 V | at least 60 dB | 69.1 dB | 69.5 dB | 67.2 dB |
| Integrator loop phase margin | at least 60° | 85.6° | 85.8° | 85.2° |
| Bulk-to-input transfer at 1 MHz, .ac ratio | at most 0.25 µA/V | 0.083 µA/V | 0.083 µA/V | 0.083 µA/V |
| The same from transient tones | at most 0.25 µA/V | 0.083 µA/V | 0.083 µA/V | 0.083 µA/V |
| Input noise 1 to 12 Hz (.noise estimate, DAC on) | at most 2 pA rms | 0.51 pA | 0.53 pA | 0.48 pA |
| OTA offset, 3 sigma of 30 samples (stretch) | ±5 mV | 4.6 mV | | |
| DAC source and sink currents | above 10 nA | 10.10 nA | 10.10 nA | 10.10 nA |
| DAC halves, mean less 3 sigma of 30 samples | above 10 nA | 9.88 nA (missed) | | |
| Longest time BIT equals BITB | at most 5 ns | 0.5 ns | 0.8 ns | 0.4 ns |

Worst cases are given over both DAC states and all output levels. The last three rows are the project's own, from the design review. Rows that the lock holds and that are not built yet (the model, the decimator and its flow) are listed in signoff/pending, and so are the project's own rows that are still missed. The channel transient of 272 clocks took 3.7 minutes of CPU on one thread at tt, 4.2 at ff and 4.6 at ss (the channel bench's deck run by ngspice outside signoff), over its 3-minute budget, which is listed in signoff/pending.

## Use

Two commands cover the work:

- `make sim` netlists the schematics and runs the channel bench at tt, printing the count and the power.
- `make test` builds every netlist and the integrator's layout from source, runs the measurement tests (pytest), runs `signoff run` whole on each configuration in signoff/ (channel and integrator) and prints signoff/pending. CI runs it through `.ci/run`.

`make review` repeats the design-review runs that stay outside CI, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/design_review.rst), and `make plot` redraws doc/integrator_layout.png from the GDS.

The project needs these tools on the machine: `signoff` (the sign-off command; only a last line of SIGNOFF PASS is signed off), ngspice, xschem, Magic and Netgen with the sky130A PDK under $PDK_ROOT, and Python 3 with numpy and pytest (and KLayout's Python module for the layout picture). `.ci/run` installs the Python packages that the tests import.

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
| doc/ | design review, failure log and the layout picture |
