Design review of the channel
============================

The plan of the channel was reviewed before any design work by reviewers who worked concrete cases through it, and a second set of cases came from a later reading of the plan and the specification. This note keeps the result: each failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures from the schematic name the run that made them. "CI" means ``signoff run signoff/channel.toml`` as ``make test`` runs it; the review runs outside CI are repeated by ``make review`` and are listed after the tables.

Cases from the first review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - With the DAC on and 100 GOhm across Cint, an operating point without cancellation rails OUT, so the small-signal benches would describe a loop that is not working.
     - The held-loop benches stop the clock and drive BIT from kit buffers. A first operating point with ELEC tied to VREF measures the state's current, the faradaic DC cancels it, and a second operating point follows with the bench resistor in place.
     - ota, bulk, bulk_tone and noise fail unless OUT is within 20 mV of its target and ELEC within 1 mV of VREF (CI). The copy with the faradaic DC left at zero fails that check (review run R1).
   * - R2
     - serious
     - The channel bench started from an ordinary operating point begins with ELEC near a rail and counts its recovery.
     - The bench starts in regulation from ``.ic`` on ELEC, OUT and the latch. Its figure fails unless ELEC is within 2 mV of VREF, OUT within 0.33 to 0.87 V and BIT differs from BITB at every counted clock.
     - CI at every corner. The other latch state gives 166 at tt (CI 167) and 166 at ss (CI 166), within one of each other (review run R2).
   * - R3
     - serious
     - A NAND latch behind a StrongARM whose outputs reset low drives BIT and BITB high for the whole reset half.
     - An inverter on each StrongARM output precedes the NAND latch, so the latch holds during reset. Each inverter's NMOS source sits on the other StrongARM output, so a common-mode rise of both outputs cannot set the latch.
     - The channel bench fails where BIT equals BITB at a counted clock. The comparator bench at every corner holds the longest equal time to 5 ns (0.8 ns at ss in CI) and counts extra transitions per period (see the comparator below).
   * - R4
     - moderate
     - With 10.0 nA sources the typical count sits 0.6 below its upper limit.
     - Both sources are centred on 10.1 nA.
     - The offset bench prints both currents at every corner: 10.10 nA each at tt, ss and ff (CI). The expected count from the model bench comes with the model.
   * - R5
     - serious
     - A source below the full scale cannot balance an input inside the range, and the count then reads as valid.
     - Sources at 10.1 nA, the most the 4.9 pA step allows. The datasheet is to give the range with its spread and the overload recovery.
     - The overload bench and the datasheet are not built yet and are listed in signoff/pending. See case 1 of the second review.
   * - R6
     - moderate
     - "First crossing of VREF" reads 0 clocks even when the bias never starts.
     - settle_clocks is the first clock after which ELEC stays within 2 mV of VREF, OUT within 0.33 to 0.87 V and every 32 clocks hold 19 to 23 ones, to the end of a run at least 64 clocks longer. A run that never settles fails.
     - startup bench in CI: 8 clocks at every corner. The planted fault tests/faults/bias_not_started.patch ties the gate of the bias's IREF pass device to VSS, so the bias never starts; the row then reads 128 clocks, the run's length, at every corner and fails (faults check in CI).
   * - R7
     - moderate
     - At cap low with the DAC high, full scale and a 25 mV comparator offset, OUT leaves the window in which the gain was checked.
     - OTA gain held over 0.33 to 0.87 V, comparator offset held to 10 mV.
     - ota bench at 0.33, 0.6 and 0.87 V in both DAC states at every corner: at least 67.2 dB (ff) in CI.
   * - R8
     - serious
     - A sink sized with the plain NMOS mismatch coefficient is 1.7% instead of 1.1%.
     - The DAC units were sized with the kit's whole NMOS expression (each unit 1 µm wide and 99 µm long, as five series devices).
     - The 200-sample run of one sink unit was not run. A 40-sample mismatch run of the whole DAC in the block's design testbench, which is not part of the project and is not repeated by any command here, gave 0.52% for the sink and 0.79% for the source, and the offset bench in CI gives 0.70% for each over 30 samples.
   * - R9
     - serious
     - An offset design exactly on budget fails on 30 samples in 12% of draws.
     - Budget sigma of (Ip - In)/2 at 65 pA and its mean at 40 pA.
     - CI on 30 samples: mean plus 3 sigma 160 pA. The five-seed run was not run yet.
   * - R10
     - serious
     - The connected sink's channel and the OTA's NMOS mirror couple the substrate into ELEC and OUT, over the limit.
     - The sink, its bias devices and the OTA's NMOS devices sit in a deep n-well on VDD with their p-well on VSS.
     - bulk and bulk_tone in both DAC states at every corner: 0.083 µA/V at most (CI; 0.0829 with BIT 1 at ss). The diagnostic copy shows what the deep n-well removes (review run R10).
   * - R11
     - moderate
     - At ss the non-dominant poles leave 58 degrees if they were given 30.
     - Non-dominant poles kept well away from the crossover.
     - ota bench at ss at 0.33 and 0.87 V: at least 85.8 degrees (CI). The crossover lies between 1.1 and 2.1 MHz rather than the planned 6.5 MHz, because the pfet reaches only about 17/V of gm/Id and the comparator's hold capacitors load OUT while the clock is low.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - serious
     - With 3% corner error or 3 sigma of mismatch a DAC half falls below 10 nA, and an input inside ±10 nA then overloads the loop while the +3.0 nA count still reads right.
     - Not fixed in the first cut. The sources are within 0.02% of 10.1 nA at every corner, because the reference is ideal and the mirrors are pure ratios, but mismatch of 0.70% per half leaves mean less 3 sigma at 9.90 nA (source) and 9.88 nA (sink). Larger DAC units are the next attempt.
     - Rows full_scale_source and full_scale_sink (met at every corner, CI) and full_scale_source_spread and full_scale_sink_spread (missed, listed in signoff/pending). The ±10 nA channel run at every corner is listed in signoff/pending.
   * - C2
     - serious
     - Offset and bulk transfer are judged only on the schematic, so a layout with more capacitance from ELEC to the substrate would pass.
     - The integrator configuration will run offset, bulk and bulk_tone on the extracted core at every corner and fail unless the extracted netlist is used.
     - Not built yet, because the core is not drawn. Listed in signoff/pending.
   * - C3
     - moderate
     - A decimator capturing BIT on the rising clock edge races the comparator's decision.
     - The decimator will capture bit_in on the falling edge of CLK, half a period after the decision, with bit_in constrained in the SDC by the comparator's measured delays.
     - Not built yet (pending). The channel bench already loads BIT with a kit flip-flop clocked on the falling edge, and the comparator bench prints the longest decision delay at each corner (40 ns at ss in CI), well inside half a period.
   * - C4
     - moderate
     - The model's INL cannot fail, because it has no charge per BIT transition, while the switch pairs briefly join ELEC to VREF.
     - The model will take the charge into ELEC per BIT rise and fall, measured on transistors with ELEC offset by the OTA's 3 sigma offset at each corner.
     - Not built yet (pending). The DAC's design testbench (not part of the project) measured 0.39 fC into ELEC on the rising edge and 0.40 fC out on the falling edge with ELEC at VREF; the offset case was not run.

The first review also worked these cases through and found them to hold: the loop polarity, the count formula, the 4.9 pA step, the power budget, the noise of the DAC halves, the headroom of the OTA and DAC at ss, leakage at ff, comparator metastability at 100 kHz, charge injection and kickback, and the decimator's counter widths.

Review runs outside CI
----------------------

``make review`` (review/run.sh) makes these runs in copies of the project under build/review. The figures below are from its last run on the schematic.

- **R2, other latch state.** ``signoff sim signoff/channel.toml channel --corner tt --at start_bit=1`` gives 166 ones and 7.11 µW, against 167 from the first state in CI. At ss it gives 166 ones, the same as CI.
- **R10, diagnostic copy at ss.** The NMOS p-wells of the DAC and of the OTA are moved onto their own ac sources while the deep n-well diodes stay on VSUB. The substrate paths give 0.0829 µA/V in both DAC states. The sink's p-well alone would add 0.098 µA/V with BIT 0 and 0.111 µA/V with BIT 1, and the OTA's NMOS p-well 0.398 µA/V, so without the deep n-well the sum would exceed the 0.25 µA/V limit.
- **R1, uncancelled copy.** review/no_cancel.patch leaves the faradaic DC at zero in the bulk bench. The bench then fails its operating-point check at tt, as it must.

Not run yet: the 200-sample run of one sink unit (R8), the offset bench with five seeds (R9), and each block's shortest bench at the crossings of the supply, temperature and passive ranges.
