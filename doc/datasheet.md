# iglow-delta channel datasheet

iglow-delta is one channel of an implantable neurochemical sensor on SKY130. It holds a sensing electrode at the potential on VREF and converts the electrode's redox current into a count of ones over a window of 4096 clocks at 100 kHz, which resolves 4.9 pA over ±10 nA. The analog part is a first-order single-bit delta-sigma loop: a telescopic OTA integrates the current on ELEC onto a 1 pF MIM capacitor, a StrongARM comparator with an SR latch compares the integrator output OUT with VREF at each rising edge of CLK, and the latched bit steers a 10.13 nA PMOS source or NMOS sink into ELEC for the next period. A SystemVerilog decimator counts the ones of each window.

## Operation

In regulation the charge on ELEC balances over a window, so the fraction of ones is

    ones / clocks = (Iin + Ip + Ileak) / (Ip + In)

where Iin is the electrode current into ELEC, Ip the DAC source current (BIT low), In the DAC sink current (BIT high) and Ileak the summing-node leakage. With both halves at 10.13 nA, an input of +3.0 nA gives 166 ones over 256 clocks and a window of 4096 clocks has a step of (Ip + In)/4096 = 4.95 pA. The loop converts inputs from -Ip to +In. In the channel at +3.0 nA BIT settles 19 to 47 ns after the rising edge of CLK (channel bench on the drawn comparator, CI run of commit 0d77951, shortest at ff and longest at ss), and the decimator captures it on the falling edge, half a period later.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground of the channel, kept off the substrate |
| VSUB | supply | p-substrate and every substrate tap, returned separately from VSS |
| VREF | input | electrode potential, 0.6 V, also the comparator's reference and the DAC's dump node |
| ELEC | analog | sensing electrode, the integrator's summing node |
| IREF | input | 100 nA reference current into the channel |
| CLK | input | 100 kHz sampling clock |
| BIT | output | the latched decision, high when the sink is on ELEC |

The decimator (rtl/decimator.sv) has these ports:

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the channel's CLK; every register runs on its falling edge |
| rst_n | input | 1 | reset, active low; asserted at any time, it clears the window, the accumulator, count and valid at once |
| bit_in | input | 1 | BIT from the comparator |
| count | output | 13 | ones of the last complete window, 0 to 4096, and 0 until the first window after reset ends |
| valid | output | 1 | high for one clock after each load of count |

The decimator's 12-bit window counter and 13-bit accumulator run on the falling edge of CLK, half a period after the comparator's decision.

The decimator has no reset synchroniser, so the release of rst_n must be synchronous. It must come from logic clocked on the rising edge of CLK and reach the decimator within 2.5 µs of that edge, which leaves at least 2.5 µs before the falling edge at which the registers next run. The flow times the release that way (input delay of 0 to 2500 ns after the rising edge). A release from an asynchronous source, such as a power-on reset, must first pass through a two-flop synchroniser clocked on the rising edge of CLK in the logic that drives rst_n. On the 4096th falling edge count takes the accumulator plus that clock's bit, so a window of ones reads 4096. After the stock flow on sky130hd (100 kHz, 5% derate, bit_in constrained to 11.0 to 60 ns after the rising edge, which holds every decision of the comparator and channel benches (up to 51.4 ns in the comparator bench at ss)) the worst setup slack is 2498 ns, set by the quarter-period budget given to the readout, and the worst hold slack 0.19 ns at the fast corner.

## Layout

The channel macro is 348.3 by 249.1 µm (86,751 µm²). It holds the integrator core, the comparator to its left, the bias to its right and the electrode clamp in the core's middle. Fill is blocked over the integrating capacitor, ELEC's lines and the clamp.

| Pin | Edge | Layer | Position (µm, from the core's origin) |
|---|---|---|---|
| VDD | left | met4 | -69.6, 101.7 |
| VSS | left | met4 | -69.6, -15.3 |
| BIT | left | met4 | -69.6, 50.0 |
| CLK | left | met3 | -69.5, 12.0 |
| ELEC | top | met5 | 84.0, 178.8 |
| VREF | top | met4 | 150.0, 179.3 |
| VSUB | top | met1 | -2.0, 179.3 |
| IREF | bottom | met3 | 230.3, -69.1 |

The macro's boundary runs from -70.4 to 277.9 µm across and from -69.3 to 179.7 µm up. ELEC leaves on metal 5, away from CLK and BIT.

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | 0 to 70 °C |
| VREF | 0.6 V through 1 kΩ |
| IREF | 100 nA, at least 99.7 nA for the full ±10 nA range |
| Clock | 100 kHz, 50% duty |
| Sensor | 1 pF electrode with its faradaic current source, returned to a quiet ground |
| Input range | ±10 nA |

Sign-off runs the corners tt (1.8 V, 27 °C), ss (1.62 V, 0 °C, capacitors and resistors high) and ff (1.98 V, 70 °C, capacitors and resistors low), with mismatch on 30 fixed seeds at tt where matching matters.

## Changes from the original channel

The channel follows the potentiostat of Gan, Salman and Stanaćević, "Methodology to Determine Dominant Noise Source in a System-On-Chip Based Implantable Device" (Section II and Section III-A, Fig. 4), with two changes.

- There is no 1 GΩ DC feedback resistor across the integrating capacitor. The delta-sigma loop itself sets the DC point of OUT, because the DAC returns each clock's charge. In the kit's highest-resistance poly (about 2 kΩ per square) 1 GΩ is some 500,000 squares, far beyond the core's area, and with OUT swinging 0.33 to 0.87 V about ELEC at 0.6 V such a resistor would carry up to 270 pA, some 55 steps of the count. The .ac and .noise benches use a bench-only 100 GΩ resistor to hold the operating point, and the bulk-to-input ratio cancels its effect.
- The OTA has a PMOS input pair whose n-well is tied to its common source. Its inputs can then sit at 0.6 V, so a pin (VREF) sets the electrode potential for every row, and the pair has no body transconductance, so bulk-node interference does not reach it through the body.

## Range

The range is set by the two DAC halves, which must both exceed 10 nA. They are trimmed to 10.13 nA at tt, leaving 1.3% for corners and mismatch.

| Figure | tt | ss | ff | Mismatch, 30 samples at tt |
|---|---|---|---|---|
| Ip, DAC source into ELEC | 10.13 nA | 10.13 nA | 10.13 nA | mean less 3 sigma 10.03 nA |
| In, DAC sink out of ELEC | 10.13 nA | 10.13 nA | 10.13 nA | mean less 3 sigma 10.06 nA |
| Offset, half the difference plus leakage | | | | -57 to +57 pA (mean less and plus 3 sigma) |
| Headroom at +10.0 nA, sink beyond the input | 0.125 nA | 0.111 nA | 0.142 nA | |
| Headroom at -10.0 nA, source beyond the input | 0.124 nA | 0.110 nA | 0.141 nA | |

The halves move by less than 0.02% over the corners, because both are mirrored from IREF, which is 100 nA at every corner, through cascoded mirrors. Both halves scale with IREF, so on nominal devices (10.13 nA at 100 nA) the full ±10 nA range needs IREF at 98.7 nA or more. At mean less 3 sigma both halves stay above 10.03 nA on the core with merged master stacks (the five further draws of review run R9 were made on an earlier core and gave at least 10.043 nA). The channel converts +10.0 and -10.0 nA at every corner within 0.6 ones of 64 (Iin + Ip)/(Ip + In) over 64 clocks, each in its own window of one stepped record (row full_scale_count). Because the loop makes an opposite decision only about every 156 clocks there, the count cannot show whether the loop balances, so the headroom row takes the current that the connected half returns beyond the input from Cint (1 pF nominal) times the slope of OUT over the run of ones or zeros. With IREF at 97 nA it reads -0.17 nA in both windows at tt and fails. Inside the range the channel runs at +6.5, +8.5, -6.5 and -8.5 nA in one stepped record, where the rarer DAC state carries up to 18.6 nA through Cint, with ELEC at most 3.3 mV from VREF (ff, within 5 ns of a clock edge) and every stored point outside the blanking within its 2 mV window. Each window's input is also taken by charge balance with the integrator's residue, (In ones - Ip zeros)/N - Cint (OUT_N - OUT_0)/(N T), which comes within 0.13 nA of the applied input at every corner (row input_interior). The range figures are from the same CI run as the table below.

## Overload recovery

An input beyond a DAC half overloads the loop. The overload bench (`make overload`) starts the channel in regulation, drives +12 nA into ELEC for 300 clocks, ramps it back to +3.0 nA over 1 µs, and follows the loop for 180 more clocks. It reports the largest |ELEC - VREF| and the number of clocks from the return until every period is back in regulation (ELEC within 2 mV of VREF, OUT within 0.33 to 0.87 V, BIT opposite BITB) and stays there, with every decision after that checked against its input.

| Corner | Largest \|ELEC - VREF\| | Clocks back to regulation | Ones over the last 128 clocks |
|---|---|---|---|
| ss | 1382 mV | 52 | 83 to 84 (82.95 expected) |
| ff | 1408 mV | 47 | 83 to 84 |
| ss with cap low | 1382 mV | 46 | 83 to 84 |

These figures are from `make overload` on the commit that added the bench, with the extracted core. During the overload the sink carries only 10.13 nA of the 12 nA, so the excess charges the electrode until ELEC is clamped by the junctions on it, at 1.98 V at ss (0.36 V above VDD) and 2.01 V at ff. After the return the sink removes the excess at In less the input, 7.1 nA. The charge on the electrode and on Cint is about 2.8 pC (1.4 V on each 1 pF), which takes about 39 clocks, and OUT then climbs back into its window in a few more, so the measured 46 to 52 clocks are close to what charge balance predicts. No decision was wrong beyond the comparator's 10 mV offset budget at any corner, overload included. Note that the electrode leaves its potential for the whole overload, so an overloaded window must be discarded, and that the OTA's input gate then sees up to 2.0 V.

## Start-up

The bias has no self-biased loop, so IREF alone starts it. A start-up aid brings NSNK up from below and stops 18 to 72 mV short of the master's level, and a servo pulls PSRC and PCAS down only while a replica of the source half carries less than about 60% of what NSNK sets. Neither DAC half therefore runs above its nominal 10.13 nA while the bias comes up. The aid's pull-up keeps drawing 0.18 to 0.49 µA (0.31 µA at tt) once the bias is up, which the power figure includes.

Nothing in the loop regulates ELEC until the supply has passed about 1.0 V (tt) to 1.3 V (ss), because the OTA's input pair needs VREF plus its gate voltage plus the tail's headroom, and VREF ramps with the supply. An electrode clamp therefore holds ELEC on VREF from power-up. It is a native NMOS between ELEC and VREF, which conducts from the first tenths of a volt of the ramp, with its gate coupled to VDD by 200 fF. Once NSNK is up, a weak pull-down takes the gate to VSS over some tens of microseconds, and the clamp lets go of ELEC 36, 57 and 80 µs after power-up at ff, tt and ss (startup bench runs of 2026-12-24). With its gate on VSS and both sides at VREF the clamp sits 0.6 V below its source and passes under 1 pA.

The startup bench ramps VDD, VREF and IREF from zero over 10 µs with +3.0 nA at the input and judges ELEC on every stored point from power-up.

| Corner | Largest \|ELEC - VREF\| from power-up | Clocks to regulation |
|---|---|---|
| tt | 10.7 mV | 6 |
| ss | 21.4 mV | 9 |
| ff | 2.9 mV | 6 |

These figures are from the CI run of commit 0d77951, with every leaf extracted (7.5, 6.8 and 9.9 mV with the bias, the comparator and the clamp as schematics, CI run of commit 1c78013). The clamp's own leakage once released is 0.002, 0.001 and 0.071 pA at tt, ss and ff with ELEC 5 mV above VREF (clamp configuration, same run). Without the clamp ELEC lagged VREF through the ramp by 163, 282 and 125 mV at tt, ss and ff (CI run of commit 5519b82), and with the former start-up aid, which overdrove both DAC halves, it left VREF by 324 mV (ss) and 447 mV (ff) after the ramp. While the clamp holds ELEC the electrode's current flows into VREF and the loop does not count it, so the first window after power-up must be discarded.

## Model

The real-number model (model/channel_model.sv) advances once per clock by charge balance at ELEC:

    OUT[n+1] = OUT[n] - (T I[n] + Q[n]) / Ceff + Rtrack (I[n] - I[n-1])
    I[n] = Iin + Ileak + Idac[n]
    Ceff = Cint (1 + (1 + Celectrode/Cint) / A)
    BIT[n] = 1 when VREF - OUT[n] exceeds the comparator's offset

Idac[n] is +Ip with BIT low and -In with BIT high, and Q[n] is the charge into ELEC on a BIT rise or a BIT fall, zero otherwise. The OTA carries each period's current through Cint with ELEC a little off VREF, by that current over its transconductance, so OUT at an edge sits Rtrack I[n] above the charge that Cint holds, and this level moves only when the current does. Rtrack is the real part of OUT per ampere of input at 100 kHz on the held loop, above the OTA's open-loop pole and far below its unity-gain frequency. The channel bench measures every parameter on the transistors at the sign-off corner, with the leaves extracted: Ip, In and Ileak with ELEC held at VREF, Cint and the OTA's gain A from the held loop's .ac response, the comparator's offset by bisection, and the charge per BIT rise and per BIT fall on a clocked run in which the comparator itself decides, with ELEC held 5 mV above and 5 mV below VREF (the specification's bound on the OTA's 3 sigma offset). The measured charges therefore carry the unequal decision delays of the two directions. Beside those decks the same bench runs the transistor channel for 260 clocks at +3.0 nA and for 132 clocks at -7.37 nA, where BIT rises about 0.14 times a clock against 0.35 at +3.0 nA, and then the model in Icarus over the counted clocks of each record (256 and 128), from OUT and BIT at the first counted edge, with the mean of the two offsets' charges. Over 256 clocks the count of a first-order loop depends on the input and the DAC currents alone, so the bench also compares the fractional counts, ones - Ceff (OUT_end - OUT_start) / (T (Ip + In)), which move with the charges per edge and Cint. It also restarts the model at each counted edge from the transistors' OUT and bit and compares OUT one clock later, which moves with Cint, the gain, Rtrack, the charges and the comparator's offset. The freely running model is no fair judge there, because it takes 4 to 6 of 256 decisions the other way (the table below), and each costs about 200 mV of OUT.

| Parameter or figure | tt | ss | ff |
|---|---|---|---|
| Ip | 10.128 nA | 10.127 nA | 10.128 nA |
| In | 10.129 nA | 10.128 nA | 10.129 nA |
| Ileak (DAC off) | 0.011 pA | 0.004 pA | -0.195 pA |
| Cint | 1.029 pF | 1.155 pF | 0.909 pF |
| OTA gain A, OUT at VREF | 73.7 dB | 74.7 dB | 72.6 dB |
| Rtrack | 124 kOhm | 107 kOhm | 145 kOhm |
| Comparator offset | -0.79 mV | -0.96 mV | -1.38 mV |
| Charge per BIT rise, ELEC at VREF + 5 mV and - 5 mV | +0.29, +0.53 fC | +0.54, +0.77 fC | +0.30, +0.54 fC |
| Charge per BIT fall, ELEC at VREF + 5 mV and - 5 mV | -0.71, -0.68 fC | -0.91, -0.89 fC | -0.84, -0.63 fC |
| Longest BIT rise and fall after the rising edge, +3.0 nA | 26.7, 28.5 ns | 43.6, 46.7 ns | 20.4, 21.3 ns |
| Shortest decision, +3.0 nA | 24.7 ns | 39.0 ns | 18.7 ns |
| Supply charge per period, +3.0 nA | 52.8 pC | 50.8 pC | 54.4 pC |
| Expected count, 256 (3 nA + Ip + Ileak)/(Ip + In) | 165.91 | 165.91 | 165.91 |
| Transistor count and model count, +3.0 nA | 166, 166 | 166, 166 | 166, 166 |
| Fractional counts less the ideal, transistors and model, +3.0 nA | -0.138, -0.124 | -0.137, -0.107 | -0.157, -0.140 |
| Transistor count and model count, -7.37 nA over 128 clocks | 17, 17 | 17, 17 | 17, 17 |
| Model less transistors, fractional count, -7.37 nA | -0.008 | -0.014 | -0.005 |
| Model less transistors, OUT one clock from each counted edge, rms, +3.0 and -7.37 nA | 0.026, 0.027 mV | 0.032, 0.056 mV | 0.032, 0.024 mV |
| Bits in a different clock, freely running model, +3.0 nA | 4 of 256 | 6 of 256 | 4 of 256 |

These figures are printed by the channel bench in the CI run of commit 0d77951. The leakage is measured with both DAC halves switched off in the measurement deck, and at ss and tt it sits at the floor that the simulator's gmin of 1e-14 S sets, so it is an upper bound there. The model's count agrees exactly with the transistors' at every corner, its fractional count within 0.030 of a count (row model_fraction, limit 0.05), and its OUT one clock from each counted edge within 0.056 mV rms (rows model_out_rms and model_out_rms_negative, limit 0.3 mV). On the comparator's schematic (CI run of commit 1c78013) a model with 1 fC more on every BIT rise read +0.43 at tt and failed the fractional row while its count still agreed, and models with an OTA gain of 100 or 5 mV more comparator offset read 1.79 and 29.7 mV and fail the OUT rows. The supply charge per period is the mean over the 256 counted periods; i(vdd) rings from trapezoidal integration, so its point values mean nothing.

The inl bench repeats the measurements and sweeps the model from -9 to +9 nA in steps of 0.25 nA, each input over 64 settling clocks and one 4096-clock window, with the charges of each offset sign. It takes each input's fractional count, ones less Ceff (OUT_end - OUT_start) / (T (Ip + In)), and prints the worse largest deviation from the best straight line, with the single-window figure of whole counts and its rounding printed apart. The deviation is a bow with its low point at mid-scale, where BIT changes most often, because the rise and fall charges do not cancel (their sum is a few tenths of a femtocoulomb into or out of ELEC) and act as an extra input in proportion to the number of transitions. The stretch row inl reads 1.85, 1.62 and 2.42 LSB at tt, ss and ff (CI run of commit 0d77951), so it is missed at ff, where the charges measured at +5 mV are the least balanced (the table above).

## Results

Every row of the specification and the project's own rows are listed below with their conditions, corners and samples. Min and max are over the corners and all conditions of the row, and typ is the worst value at tt. For a mismatch row (30 samples) min and max are the mean less and plus 3 sigma. "Extracted leaves" means that the integrator, the comparator, the bias and the clamp are simulated as extracted from their layouts with capacitance only, with the wiring between them from the macro's extraction, and the bench cells as SPICE netlists. The input noise is an estimate from .noise with the DAC on, because ngspice has no periodic noise analysis and its devices are silent in transient. The table is generated from the sign-off reports by doc/datasheet_table.py.

<!-- table: generated by doc/datasheet_table.py, do not edit by hand -->

Figures from the CI run of commit d2ebcee (.ci/run on a clean clone with an empty HOME).

Configuration channel:

| Row | Conditions | Corners | Samples | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|---|---|
| count_typical | transistors, +3.0 nA counted over 256 clocks | tt | nominal | 166 | 166 | 166 | ones | at least 165, at most 167 | extracted leaves |
| count | transistors, +3.0 nA counted over 256 clocks | tt, ss, ff | nominal | 166 | 166 | 166 | ones | at least 163, at most 169 | extracted leaves |
| power | transistors, whole channel while converting | tt | nominal | 9.495 | 9.495 | 9.495 | uW | at most 14 | extracted leaves |
| startup | transistors, supply ramp to the integrator in regulation at +3.0 nA | tt, ss, ff | nominal | 6 | 6 | 9 | clocks | at most 32 | extracted leaves |
| offset | half the DAC current difference plus summing-node leakage, mean plus and minus 3 sigma | tt | 30 | -57.28 |  | 56.56 | pA | at least -300, at most 300 | extracted leaves |
| ota_gain | OTA with the sensor load | tt, ss, ff | nominal | 63.9 | 68.87 | 74.71 | dB | at least 60 | extracted leaves |
| ota_phase_margin | integrator loop with the sensor load | tt, ss, ff | nominal | 68.2 | 69.36 | 88.41 | deg | at least 60 | extracted leaves |
| bulk_transfer | at 1 MHz, ratio of the .ac transfers Vout/Vbulk and Vout/Iin | tt, ss, ff | nominal | 0.1303 | 0.1532 | 0.1556 | uA/V | at most 0.25 | extracted leaves |
| bulk_tone | at 1 MHz, from transient tones on the bulk and at the input | tt, ss, ff | nominal | 0.1303 | 0.1532 | 0.1556 | uA/V | at most 0.25 | extracted leaves |
| noise | input-referred, 1 to 12 Hz, .noise estimate with the DAC on | tt, ss, ff | nominal | 0.2184 | 0.2546 | 0.2618 | pA rms | at most 2 | extracted leaves |
| model_agreement | model against transistors, +3.0 nA over the same 256 clocks of one run | tt, ss, ff | nominal | 0 | 0 | 0 | ones | at most 1 | extracted leaves |
| logic | decimator self-checking and reset benches in Icarus | tt | nominal | 0 | 0 | 0 |  | at most 0 | RTL |
| flow_setup | decimator after the stock flow, slow and fast corners, 5 percent derate | tt | nominal | 2498 | 2498 | 2498 | ns | at least 0 | routed netlist |
| flow_hold | decimator after the stock flow, slow and fast corners, 5 percent derate | tt | nominal | 0.1928 | 0.1928 | 0.1928 | ns | at least 0 | routed netlist |
| flow_violations | routing DRC, antenna and unrouted nets of the decimator | tt | nominal | 0 | 0 | 0 |  | at most 0 | routed netlist |
| inl (stretch) | model, over -9 to +9 nA | tt, ss, ff | nominal | 1.619 | 1.845 | 2.422 | LSB | at most 2 | model |
| ota_offset (stretch) | mean plus and minus 3 sigma | tt | 30 | -4.91 |  | 4.823 | mV | at least -5, at most 5 | schematic OTA |
| comparator_decisions | wrong final decisions for inputs of 20 to 270 mV, beyond the 10 mV offset budget | tt, ss, ff | nominal | 0 | 0 | 0 |  | at most 0 | extracted leaves |
| comparator_glitches | BIT transitions beyond one per period | tt, ss, ff | nominal | 0 | 0 | 0 |  | at most 0 | extracted leaves |
| comparator_equal_outputs | longest time BIT equals BITB within a period | tt, ss, ff | nominal | 0.4692 | 0.7133 | 1.243 | ns | at most 5 | extracted leaves |
| comparator_offset | comparator decision threshold, mean plus and minus 3 sigma | tt | 30 | -4.993 |  | 7.483 | mV | at least -10, at most 10 | extracted leaves |
| model_fraction | model less transistors, fractional counts ones - Ceff (OUT_end - OUT_start) / (T (Ip + In)), +3.0 nA over 256 clocks | tt, ss, ff | nominal | 0.01401 | 0.01401 | 0.02975 | ones | at least -0.05, at most 0.05 | extracted leaves |
| model_fraction_negative | model less transistors, fractional counts, -7.37 nA over 128 clocks | tt, ss, ff | nominal | -0.01418 | -0.007615 | -0.004827 | ones | at least -0.05, at most 0.05 | extracted leaves |
| model_out_rms | model less transistors, rms of OUT one clock after each counted edge from the transistors' state, +3.0 nA over 256 clocks | tt, ss, ff | nominal | 0.02632 | 0.02632 | 0.03248 | mV | at most 0.3 | extracted leaves |
| model_out_rms_negative | model less transistors, rms of OUT one clock after each counted edge from the transistors' state, -7.37 nA over 128 clocks | tt, ss, ff | nominal | 0.02366 | 0.02738 | 0.05606 | mV | at most 0.3 | extracted leaves |
| model_comparator_offset | comparator threshold that the model takes, nominal devices | tt, ss, ff | nominal | -1.379 | -0.7935 | -0.7935 | mV | at least -10, at most 10 | extracted leaves |
| full_scale_count | transistors, +10.0 and -10.0 nA over 64 clocks each, against 64 (Iin + Ip)/(Ip + In) with the nominal halves | tt, ss, ff | nominal | 0.4107 | 0.5893 | 0.5893 | ones | at least -2, at most 2 | extracted leaves |
| full_scale_headroom | transistors, +10.0 and -10.0 nA: sink current beyond the input over the run of ones, source current over the run of zeros | tt, ss, ff | nominal | 0.1102 | 0.1241 | 0.1417 | nA | at least 0 | extracted leaves |
| full_scale_out_low_mim | lowest OUT at +10.0 and -10.0 nA, its distance from VREF scaled to the MIM's own capacitance | tt, ss, ff | nominal | 0.4923 | 0.5048 | 0.5997 | V | at least 0.33 | extracted leaves |
| full_scale_out_high_mim | highest OUT at +10.0 and -10.0 nA, its distance from VREF scaled to the MIM's own capacitance | tt, ss, ff | nominal | 0.5851 | 0.7984 | 0.8245 | V | at most 0.87 | extracted leaves |
| elec_disturbance | largest \|ELEC - VREF\| on every stored point of the 256 counted clocks, +3.0 nA | tt, ss, ff | nominal | 1.208 | 1.594 | 1.848 | mV | at most 4 | extracted leaves |
| elec_disturbance_full_scale | largest \|ELEC - VREF\| on every stored point of the 64 counted clocks, +10.0 and -10.0 nA | tt, ss, ff | nominal | 0.4846 | 1.725 | 2.078 | mV | at most 4 | extracted leaves |
| elec_disturbance_interior | largest \|ELEC - VREF\| on every stored point of 16 counted clocks, +6.5, +8.5, -6.5 and -8.5 nA | tt, ss, ff | nominal | 1.335 | 1.933 | 2.227 | mV | at most 4 | extracted leaves |
| input_interior | transistors, input from charge balance with the integrator's residue over 16 clocks, less the applied input, at the same inputs | tt, ss, ff | nominal | -0.125 | -0.02892 | 0.08505 | nA | at least -0.3, at most 0.3 | extracted leaves |
| startup_elec_peak | largest \|ELEC - VREF\| on every stored point from power-up through the 10 us supply ramp, +3.0 nA | tt, ss, ff | nominal | 2.901 | 10.75 | 21.37 | mV | at most 50 | extracted leaves |
| full_scale_source | PMOS source current into ELEC, against the 10 nA full scale | tt, ss, ff | nominal | 10.13 | 10.13 | 10.13 | nA | at least 10 | extracted leaves |
| full_scale_sink | NMOS sink current out of ELEC, against the 10 nA full scale | tt, ss, ff | nominal | 10.13 | 10.13 | 10.13 | nA | at least 10 | extracted leaves |
| full_scale_source_spread | PMOS source current, mean less 3 sigma over mismatch | tt | 30 | 10.03 |  | 10.22 | nA | at least 10 | extracted leaves |
| full_scale_sink_spread | NMOS sink current, mean less 3 sigma over mismatch | tt | 30 | 10.06 |  | 10.19 | nA | at least 10 | extracted leaves |

Configuration integrator:

| Row | Conditions | Corners | Samples | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|---|---|
| core_gain | OTA of the extracted core with the sensor load | tt, ss, ff | nominal | 63.9 | 68.87 | 74.71 | dB | at least 60 | extracted core |

Configuration comparator:

| Row | Conditions | Corners | Samples | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|---|---|
| comparator_drawn_offset | decision threshold of the extracted comparator, nominal devices | tt, ss, ff | nominal | 0.791 | 0.791 | 1.377 | mV | at least -3.5, at most 3.5 | extracted leaves |

Configuration bias:

| Row | Conditions | Corners | Samples | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|---|---|
| bias_references | OTAP sink and OTAN source currents at the operating point, each against 0.31 uA | tt, ss, ff | nominal | -2.059 | 1.104 | 3.144 | % | at least -10, at most 10 | extracted bias |

Configuration clamp:

| Row | Conditions | Corners | Samples | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|---|---|
| clamp_leakage | current from ELEC into the released clamp, ELEC 5 mV above VREF, 300 to 400 us after power-up | tt, ss, ff | nominal | 0.0007022 | 0.00235 | 0.07101 | pA | at least -2, at most 2 | extracted clamp |

Configuration macro:

| Row | Conditions | Corners | Samples | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|---|---|
| macro_count | the extracted macro, +3.0 nA over 256 clocks, every corner | tt, ss, ff | nominal | 166 | 166 | 166 | ones | at least 163, at most 169 | extracted macro |

<!-- end of generated table -->

## Curves

The curves are made by `make plots` from the project's own runs at tt, with the integrator extracted, and each is titled with its bench.

![Integrator loop gain and phase](loop_gain.png)

![Input-referred current noise density](input_noise.png)

![Bulk-to-input transfer](bulk_transfer.png)

![Model transfer and INL](model_inl.png)

The layout of the integrator core and of the channel macro, from `make plot`:

![Integrator core layout](integrator_layout.png)

![Channel macro layout](channel_layout.png)
