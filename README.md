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

The OTA's positive input, the comparator's reference and the DAC's dump node are all VREF, and an electrode clamp (spice/clamp.spice), a native NMOS from ELEC to VREF, holds the electrode on VREF from power-up until the bias is up. The loop alone sets the DC point, so there is no feedback resistor. The OTA has a PMOS input pair whose n-well sits on its common source, so VREF can be 0.6 V and the pair has no body transconductance. The DAC takes IREF into its own NMOS master, so the mirrors that set the two halves are drawn beside their units, and hands PSRC and NSNK to the bias, which makes the cascode and OTA bias lines. The NMOS devices of the drawn core (OTA, DAC and its masters) share one deep n-well on VDD with the p-well on VSS, and every other NMOS bulk and every substrate tap is the pin VSUB.

## Model and decimator

The real-number model (model/channel_model.sv) advances once per clock by charge balance at ELEC, with the OTA's finite gain, the level that the OTA's finite transconductance leaves on OUT while a current flows through Cint, the comparator's offset and the charge into ELEC per BIT rise and fall. The command bench channel runs the transistor channel at each sign-off corner (260 clocks at +3.0 nA and 132 at -7.37 nA), measures the model's parameters on the transistors beside it, and runs the model in Icarus from the same start over the same clocks. It compares the counts, the fractional counts, ones less Ceff·(OUT_end − OUT_start)/(T·(Ip + In)), which move with the model's charges and Cint where the count does not, and OUT one clock after each counted edge with the model restarted there from the transistors' OUT and bit, which moves with the gain and the comparator's offset too. The short bench model_comparator finds the model's comparator offset alone, so that a circuit fault can be judged on a figure of the model at every corner. The bench inl sweeps the model over ±9 nA with 4096-clock windows and takes the INL from fractional counts, with the single-window figure and its rounding printed apart. The decimator (rtl/decimator.sv) counts the ones of each 4096-clock window with a 12-bit window counter and a 13-bit accumulator, captures BIT on the falling edge of CLK, and goes through the stock OpenROAD flow on sky130hd by flow/run.sh. The datasheet (doc/datasheet.md) gives the pins, the operating conditions, the range, the overload recovery and every row with its run.

## Layout

The integrator core (OTA, DAC with its mirror masters, and the 1 pF MIM) is drawn by layout/integrator.tcl with the PDK's device generators and is about 236 by 249 µm. The DAC's units, masters and feed form two common-centroid columns between dummy rows at one pitch, PMOS above the OTA (D M M S M M D) and NMOS below it in the core's one deep n-well (D M M F M M F M S M F M M F M M D), whose p-well is tied to VSS. Each role is symmetric about the middle row, and the trimmed segment of each unit is drawn alone at its supply end, so every role's centroid falls on its masters'. The units of each master and of the feed are strapped node by node on metal 3 over their column, so each series position of a role holds one device a unit, and the schematic writes each such role as one stack with mult. `make test` checks the centroids and the dummy rows at both ends of each column on a flat extraction (layout/centroid.py) and checks on the GDS that both tap rings carry metal 1 and full contact rows on every side (layout/rings.py). The OTA's input pair (ABBA over BAAB) and load mirror are common-centroid with dummies. The MIM's top plate is contacted over a tenth of its width at its right edge, where ELEC lands on metal 4, and ELEC's metal 4 line runs below the MIM to the two switch pairs and to the inverting input, so little metal 4 lies over the bottom plate. BIT and BITB rise on metal 4 beside the switches, away from the dump and cascode-drain wiring. An n-well on the pair's common source lies under the inverting-input buses. The extraction gives 10.4 fF from ELEC to OUT beside the MIM, 3.83 fF from ELEC and 11.8 fF from OUT to the substrate (`signoff extract` of 02:13 on 2026-12-24). The only substrate tap is a ring on VSUB.

The comparator, the bias and the electrode clamp are drawn by layout/comparator.tcl, layout/bias.tcl and layout/clamp.tcl, each signed off alone by a configuration of its own (DRC, LVS, extraction and one row each, below). The comparator's StrongARM rows are mirror images about one axis, with every matched group (input pair, latch pairs, hold capacitors, reset switches) side by side between dummies, and its routing uses metal 2 and metal 3 only. The bias's two mirror pairs (MPB with MPQ on PCAS, MNO in two halves about MNP on NSNK) are common-centroid with dummies, its NMOS devices in a deep n-well on VDD. The clamp's native device, its release device and its coupling MIM sit in one substrate ring. Every substrate tap of every leaf is on VSUB, every tap ring carries metal 1 with full contact rows (layout/rings.py), and no leaf draws metal 4 or 5 beyond the integrator's own lines and the clamp's top-plate pad.

The channel simulates the core and the bias from Magic's extractions with parallel transistors merged and shorted dummies dropped (layout/merge.py, built by `make extracted`), with every extracted capacitor kept, and the comparator and the clamp from signoff's own extractions. signoff's pex check matches each merged netlist against its schematic. The comparator keeps its dummies because the held-loop benches' operating point with its sampling gates off did not converge on the merged comparator at tt.

![integrator core](doc/integrator_layout.png)

The channel macro (layout/channel.tcl) places the four drawn leaves and carries the channel's pins. The comparator stands left of the core and the bias right of it, each across a 9 µm channel in which every port has a metal 3 column of its own, and the clamp sits in the core's empty middle beside ELEC. The lines between blocks cross the core on metal 4 where it has none of its own, and ELEC leaves the core's metal 4 line on metal 5 beside the MIM and rises to the top edge, away from CLK and BIT on the left edge. Fill is blocked over the MIM, ELEC's lines and the clamp. The macro is 348.3 by 249.1 µm (86,751 µm² from signoff's LVS), and its configuration (signoff/macro.toml) runs DRC with the kit's density rules, LVS, extraction and the +3.0 nA count over 256 clocks on the merged extraction of the whole macro at every corner. The wiring between blocks that this extraction adds, less what the four leaves' own extractions hold (`make wires`), is the channel netlist's subcircuit of loads between blocks. `make test` runs Magic's antenna check on every drawn cell and on the macro (layout/antenna.py), which signoff does not make.

The pins lie on the macro's boundary: VDD, VSS, BIT and CLK on the left edge, ELEC, VREF and VSUB on the top edge and IREF on the bottom edge (the datasheet, section Layout, gives their layers and positions).

![channel macro](doc/channel_layout.png)

## Results

The channel configuration simulates the four drawn leaves from their extractions (capacitance only), the integrator and the bias merged as above and the comparator and the clamp as signoff extracts them, with the wiring between blocks from the macro's extraction, at the corners tt (1.8 V, 27 °C), ss (1.62 V, 0 °C, cap and resistors high) and ff (1.98 V, 70 °C, cap and resistors low). The OTA-offset stretch row simulates the OTA alone from its schematic, and the bench cells come from their SPICE netlists. Every figure below is from the run of `signoff run` on the six configurations that `make test` makes (.ci/run on a clean clone of commit d2ebcee with an empty HOME, SIGNOFF PASS on all six). signoff's table labels the channel's rows "on the schematic", while its notes name only the bench cells as simulated from their SPICE netlists. The datasheet lists every row with its conditions.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Ones for +3.0 nA over 256 clocks | 165 to 167 at tt, 163 to 169 | 166 | 166 | 166 |
| The same on the extracted macro | 163 to 169 | 166 | 166 | 166 |
| Power while converting | at most 14 µW at tt | 9.50 µW | 8.22 µW | 10.78 µW |
| Clocks from a supply ramp to regulation | at most 32 | 6 | 9 | 6 |
| Largest \|ELEC - VREF\| from power-up | at most 50 mV | 10.7 mV | 21.4 mV | 2.9 mV |
| Offset, mean plus or minus 3 sigma of 30 samples | ±300 pA | -57 to +57 pA | | |
| OTA gain, OUT at 0.33, 0.6 and 0.87 V, three clock phases | at least 60 dB | 68.9 dB | 69.5 dB | 63.9 dB |
| Integrator loop phase margin, three clock phases | at least 60° | 69.4° | 70.1° | 68.2° |
| Bulk-to-input transfer at 1 MHz, .ac ratio | at most 0.25 µA/V | 0.153 µA/V | 0.156 µA/V | 0.155 µA/V |
| The same from transient tones | at most 0.25 µA/V | 0.153 µA/V | 0.156 µA/V | 0.155 µA/V |
| Input noise 1 to 12 Hz (.noise estimate, DAC on) | at most 2 pA rms | 0.25 pA | 0.26 pA | 0.25 pA |
| OTA offset, 3 sigma of 30 samples (stretch, schematic OTA) | ±5 mV | -4.91 to +4.82 mV | | |
| Gain of the drawn core's OTA (integrator configuration) | at least 60 dB | 68.9 dB | 69.5 dB | 63.9 dB |
| Count less 64 (Iin + Ip)/(Ip + In) at +10.0 and -10.0 nA over 64 clocks | ±2 ones | 0.41, 0.59 | 0.41, 0.59 | 0.41, 0.59 |
| Headroom at +10.0 and -10.0 nA, DAC half beyond the input | above 0 | 0.124 nA | 0.110 nA | 0.141 nA |
| OUT at full scale, distance from VREF scaled to the MIM's own capacitance | 0.33 to 0.87 V | 0.505 to 0.798 V | 0.515 to 0.777 V | 0.492 to 0.825 V |
| Largest \|ELEC - VREF\| at +3.0 nA, every stored point | at most 4 mV | 1.59 mV | 1.21 mV | 1.85 mV |
| The same at +10.0 and -10.0 nA | at most 4 mV | 1.73 mV | 1.48 mV | 2.08 mV |
| The same at ±6.5 and ±8.5 nA over 16 clocks | at most 4 mV | 1.93 mV | 1.52 mV | 2.23 mV |
| Input from charge balance less the applied input, same inputs | ±0.3 nA | -0.029 to -0.001 nA | -0.125 to +0.019 nA | -0.024 to +0.085 nA |
| DAC source and sink currents | above 10 nA | 10.13 nA | 10.13 nA | 10.13 nA |
| DAC halves, mean less 3 sigma of 30 samples | above 10 nA | 10.03, 10.06 nA | | |
| Comparator threshold, mean plus or minus 3 sigma of 30 samples | ±10 mV | -4.99 to +7.48 mV | | |
| Drawn comparator's threshold, nominal devices (comparator configuration) | ±3.5 mV | 0.79 mV | 0.95 mV | 1.38 mV |
| Longest time BIT equals BITB | at most 5 ns | 0.71 ns | 1.24 ns | 0.47 ns |
| Wrong comparator decisions beyond 10 mV, extra BIT transitions | none | 0, 0 | 0, 0 | 0, 0 |
| OTAP and OTAN references against 0.31 µA (bias configuration) | ±10% | +1.1% | +3.1% | -2.1% |
| Released clamp's leakage, ELEC 5 mV above VREF (clamp configuration) | ±2 pA | 0.002 pA | 0.001 pA | 0.071 pA |
| Model count less transistor count, +3.0 nA over 256 clocks | within 1 | 0 | 0 | 0 |
| Model less transistor fractional count, +3.0 nA over 256 clocks | ±0.05 ones | +0.014 | +0.030 | +0.016 |
| The same at -7.37 nA over 128 clocks | ±0.05 ones | -0.008 | -0.014 | -0.005 |
| Model less transistor OUT, one clock from each counted edge, rms, +3.0 nA | at most 0.3 mV | 0.026 mV | 0.032 mV | 0.032 mV |
| The same at -7.37 nA | at most 0.3 mV | 0.027 mV | 0.056 mV | 0.024 mV |
| The model's comparator offset | ±10 mV | -0.79 mV | -0.96 mV | -1.38 mV |
| Model INL over ±9 nA, fractional counts (stretch) | at most 2 LSB | 1.85 LSB | 1.62 LSB | 2.42 LSB |
| Decimator testbench and reset test failures | none | 0 | | |
| Decimator setup and hold slack after the stock flow, slow and fast corners | at least 0 | 2498 ns, 0.19 ns | | |
| Routing DRC, antenna and unrouted nets of the decimator | none | 0 | | |
| DRC (with density on the macro) and LVS of the integrator, comparator, bias, clamp and macro | no error, match | 0 errors, match | | |
| Magic's antenna check on the five drawn cells | no violation | 0 | | |

Worst cases are given over both DAC states, all clock phases (sampling, gates reopened and gates off), all output levels and every window of the stepped records. The OTA gain is the differential one, taken from a drive on VREF and a current into ELEC so that OUT's common-mode response drops out, and the loop gain is the OTA's return ratio from test currents into ELEC and into OUT. The rows below the specification's own are the project's, from the design review. The OTA offset and the model's INL are stretch rows and gate nothing, and the INL is missed at ff. The overload recovery is in the datasheet, from `make overload` on an earlier core. signoff/pending lists what is not met yet: BIT's delay skew at ss, the INL stretch at ff and CI's CPU minutes.

## Run time

The channel bench runs one transistor channel per corner, 260 clocks at +3.0 nA, and beside it a 132-clock record at -7.37 nA, the model's parameter decks and the model in Icarus. The DAC's NMOS master, feed and PMOS master are each one stack with mult, strapped node by node in the layout, and the channel simulates the project's own extraction of the core with parallel transistors merged (75 transistors in place of 344). Every clocked deck but the start-up bench takes a 500 ns maximum step with breakpoints every 10 ns from 20 ns before to 100 ns after each rising edge, which gave the same bits, fractional counts within 0.0004 and ELEC's peak within 0.013 mV of the 20 ns reference at tt, ss and ff (doc/design_review.rst, T2). The interior inputs and the ends of the range are one stepped record each per corner, and every planted fault aims at a short bench. The macro's 260-clock run simulates its own merged extraction (174 transistors in place of 479).

The same netlists gave different CPU time on this machine from run to run. In the CI run of commit 3f10b96 the 260-clock transient of the channel took 4.23 (tt), 4.51 (ss) and 4.05 (ff) minutes of CPU on one thread and the whole of CI 22.6 minutes on 8 cores and 84.3 minutes of CPU (user and system time of .ci/run under /usr/bin/time). Two CI runs of commit 0d77951, whose netlists are the same, took 104.6 minutes of CPU (26.1 minutes on 8 cores, with one other simulation running) and 98.2 minutes (24.7 minutes, machine otherwise idle), with the transient at 5.33, 5.67 and 5.26 minutes in the second. The aim is 5 minutes for the transient (goal 3) and 90 for the whole, so both are open in signoff/pending (ci_cpu_minutes). The three 260-clock runs of the macro cost about 14 of those minutes and the antenna checks about 7. The CI run of commit 1c78013, before the comparator, the bias, the clamp and the macro were drawn, took 62.1 minutes. The CI run of commit d2ebcee took 208.8 minutes of CPU and 47.8 minutes on 8 cores on a slower machine, on which the same transient took 12.8, 13.7 and 12.2 CPU minutes at tt, ss and ff within CI and 9.05 at tt with the machine otherwise idle (channel bench run of 22:12 on 2026-12-24). There the ota bench, which runs two sweeps and a single point a case, took 120 CPU seconds at ff against 84 with the one sweep it ran before (ota bench runs of 22:22 and 19:54). A machine with 2 cores needs about 42 to 52 of the 120 minutes that one CI run may take at the speed of the earlier runs, and about 105 at that of the slower machine.

## Use

Two commands cover the work:

- `make sim` netlists the schematics, draws and extracts the leaves and the macro (`make extracted`) and runs the channel bench at tt, printing the count, the power and the model's agreement (5.3 minutes and 8.2 minutes of CPU in a fresh clone of commit 0d77951 with an empty HOME, exit 0: 166 ones, 9.50 µW).
- `make test` builds every netlist, every layout and the merged extractions from source, runs the layout checks (centroids, tap rings, antennas) and the measurement tests (pytest), runs `signoff run` whole on each configuration in signoff/ (channel, integrator, comparator, bias, clamp and macro) and prints signoff/pending. CI runs it through `.ci/run`.

`make review` repeats the design-review runs that stay outside CI, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/design_review.rst), `make overload` runs the overload bench at ss, ff and ss with cap low (about 27 minutes on three cores), `make plots` remakes the datasheet's curves from runs at tt (it installs matplotlib into build/plots-venv), `make plot` redraws the layout pictures from the GDS, and `make wires` prints the wiring between blocks that the macro's extraction adds.

The project needs these tools on the machine: `signoff` (the sign-off command; only a last line of SIGNOFF PASS is signed off), ngspice, xschem, Magic and Netgen with the sky130A PDK under $PDK_ROOT, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and Python 3 with numpy and pytest (KLayout's Python module for the layout picture, and matplotlib for the plots). `.ci/run` installs the Python packages that the tests import.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: bias, ota, dac, comparator |
| spice/ | integrator, electrode clamp, channel and channel macro netlists |
| layout/ | Magic Tcl scripts of the integrator core, comparator, bias, clamp and channel macro, the merge, centroid, ring, antenna and wiring scripts, and the plot script |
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
