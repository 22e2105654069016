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
     - The bench starts in regulation from ``.ic`` on ELEC, OUT and the latch and counts from clock 4. Its figure fails unless ELEC is within 2 mV of VREF, OUT within 0.33 to 0.87 V and BIT differs from BITB on every stored point of every counted clock (L7).
     - CI at every corner. The other latch state gives 166 ones at tt against 165 in CI, within one of each other (review run R2).
   * - R3
     - serious
     - A NAND latch behind a StrongARM whose outputs reset low drives BIT and BITB high for the whole reset half.
     - An inverter on each StrongARM output precedes the NAND latch, so the latch holds during reset. Each inverter's NMOS source sits on the other StrongARM output, so a common-mode rise of both outputs cannot set the latch.
     - The channel bench fails where BIT equals BITB at a counted clock. The comparator bench at every corner holds the longest equal time to 5 ns (1.16 ns at ss in CI) and counts extra transitions per period (see the comparator below).
   * - R4
     - moderate
     - With 10.0 nA sources the typical count sits 0.6 below its upper limit.
     - Both sources are centred on 10.13 nA (L3), which gives 165.9 ones.
     - The offset bench prints both currents at every corner: 10.127 to 10.129 nA at tt, ss and ff (CI). The model bench prints the expected count from its measured currents, 165.91 at every corner (CI).
   * - R5
     - serious
     - A source below the full scale cannot balance an input inside the range, and the count then reads as valid.
     - Sources at 10.13 nA, the most the 4.9 pA step allows. The datasheet gives the range with its corner and mismatch spread and the overload recovery.
     - The channel at +10.0 and -10.0 nA at every corner (L2). ``make overload`` (+12 nA for 300 clocks, then +3.0 nA, at ss, ff and ss with cap low): the loop is back in regulation 52, 47 and 46 clocks after the return, with ELEC clamped 1.38 to 1.41 V from VREF during the overload.
   * - R6
     - moderate
     - "First crossing of VREF" reads 0 clocks even when the bias never starts.
     - settle_clocks is the first clock after which ELEC stays within 2 mV of VREF, OUT within 0.33 to 0.87 V and every 32 clocks hold 19 to 23 ones, to the end of a run at least 64 clocks longer. A run that never settles fails.
     - startup bench in CI, 84 clocks with a 20 ns maximum step, judged on every stored point (L7): 4, 15 and 14 clocks at tt, ss and ff. The planted fault tests/faults/bias_branch_off.patch ties the gate of the bias's PCAS branch device to VSS. Before the start-up mend PCAS and NCAS then never formed and the startup row failed at every corner. With the mended aid its pull on PCAS stands in for the branch, both halves settle 2 to 7% low, and the fault names the operating-point row full_scale_sink, which misses at every corner (T3). The fault was first planted at the DAC's IREF pass device, but the channel now simulates the DAC from the drawn core, where a schematic patch does not reach, so it moved to the bias, which is still simulated as a schematic.
   * - R7
     - moderate
     - At cap low with the DAC high, full scale and a 25 mV comparator offset, OUT leaves the window in which the gain was checked.
     - OTA gain held over 0.33 to 0.87 V, comparator offset held to 10 mV.
     - ota bench at 0.33, 0.6 and 0.87 V in both DAC states and both clock phases at every corner: at least 67.8 dB (ff) in CI, and at least 66.7 dB at the crossings (ss at 70 °C).
   * - R8
     - serious
     - A sink sized with the plain NMOS mismatch coefficient is 1.7% instead of 1.1%.
     - The DAC units are sized with the kit's whole NMOS expression. Each sink unit is 4 µm wide and 200 µm long as ten series devices, 0.22% by hand (the width factor is 1.03 at 4 µm), and each source unit 8 by 200 µm, 0.20%. With the ten-unit master, and for the source the five-unit PMOS master and its five-unit feed, that is 0.23% for the sink and 0.25% for the source.
     - A 200-sample operating point of one sink unit at tt (review/sink_unit.sp, review run R8) gives 0.224% against 0.22% by hand. The offset bench at tt gives 0.21% for the sink and 0.22% for the source over its 30 samples on the extracted core (CI), and the five further draws of R9 below.
   * - R9
     - serious
     - An offset design exactly on budget fails on 30 samples in 12% of draws.
     - Budget sigma of (Ip - In)/2 at 65 pA and its mean at 40 pA.
     - Offset bench at tt on 30 samples on the extracted core (CI): mean plus 3 sigma 46 pA. Five further draws are in review run R9.
   * - R10
     - serious
     - The connected sink's channel and the OTA's NMOS mirror couple the substrate into ELEC and OUT, over the limit.
     - The sink, its bias devices and the OTA's NMOS devices sit in a deep n-well on VDD with their p-well on VSS.
     - bulk and bulk_tone in both DAC states at every corner on the extracted core: 0.130 µA/V at most (ss, CI). The diagnostic copy shows what the deep n-well removes (review run R10).
   * - R11
     - moderate
     - At ss the non-dominant poles leave 58 degrees if they were given 30.
     - Non-dominant poles kept well away from the crossover.
     - ota bench at every corner in both clock phases: at least 82.9 degrees (ff, CI). The crossover lies near 1.4 MHz rather than the planned 6.5 MHz, because the pfet reaches only about 17/V of gm/Id and the comparator's hold capacitors load OUT whenever its sampling gates are open.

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
     - Closed. The first cut had 0.70% of mismatch per half. The units are now several times larger (L3, R8), about 0.25% per half with the mirrors, and both halves are trimmed to 10.13 nA at tt, which keeps Ip + In at 20.26 nA.
     - Rows full_scale_source and full_scale_sink at every corner, full_scale_source_spread and full_scale_sink_spread at tt on 30 samples (L3), and the channel at +10.0 and -10.0 nA at every corner (L2), all on the extracted core in CI.
   * - C2
     - serious
     - Offset and bulk transfer are judged only on the schematic, so a layout with more capacitance from ELEC to the substrate would pass.
     - Closed. The integrator core is drawn (layout/integrator.tcl) and the channel configuration names its layout, so signoff extracts it and simulates the extracted netlist in every channel bench. The integrator configuration signs off its DRC, LVS and the core_gain row at every corner. The extracted netlist of the CI run gives ELEC 6.2 fF and OUT 11.9 fF to VSUB, against budgets of 12 and 30 fF, and the deep n-well and n-well capacitances to VSUB (5.1 pF on VDD).
     - Rows offset, bulk and bulk_tone at every corner on the extracted core (CI): offset 46 pA (mean plus 3 sigma, 30 samples at tt), bulk 0.101 to 0.130 µA/V with the worst at ss, and the same from the tones. The drawn core's bulk transfer is higher than the schematic's 0.083 µA/V and stays inside the 0.25 µA/V limit.
   * - C3
     - moderate
     - A decimator capturing BIT on the rising clock edge races the comparator's decision.
     - Closed. Every register of the decimator runs on the falling edge of CLK, half a period after the decision, and the SDC holds bit_in to 11.0 ns (the channel bench's shortest decision, at ff) to 41.7 ns (the comparator bench's longest before the latch was shortened, at ss) after the rising edge.
     - Rows logic (self-checking and reset benches in Icarus, no failures) and flow_setup, flow_hold and flow_violations (the stock flow on sky130hd at its slow and fast corners with a 5% derate) in CI: no failures, setup slack 2498 ns (set by the readout budget), hold slack 0.19 ns at the fast corner, no routing, antenna or unrouted-net violations. The planted fault tests/faults/count_drops_last_bit.patch loads count without the window's last bit and fails the logic row.
   * - C4
     - moderate
     - The model's INL cannot fail, because it has no charge per BIT transition, while the switch pairs briefly join ELEC to VREF.
     - Closed. The model takes the charge into ELEC per BIT rise and per BIT fall, measured at each corner on a clocked run in which the comparator decides, with ELEC held 5 mV above and 5 mV below VREF, so the unequal decision delays of the two directions are inside the charges.
     - The model bench at every corner in CI (row model_agreement): the model and the transistors both count 166 at tt, ss and ff, with at most 8 of 256 bits in a different order; the charges per rise and fall are +0.21 to +0.82 fC and -0.74 to -0.51 fC over the corners and both offsets. The inl bench sweeps the model with the charges of each sign, and the stretch row inl now can fail: 1.91, 1.50 and 3.01 LSB at tt, ss and ff, so the stretch row is missed at ff, with the charges measured at +5 mV, where the rise and fall charges differ most (+0.21 against -0.74 fC).

Cases from the review of the first landing
------------------------------------------

The first cut was read as netlists and waveforms and run with other inputs, corners and time steps. Figures below name their run. "Extracted" means the channel with the drawn integrator core, as the channel configuration now simulates it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - serious
     - With ngspice's default 100 ns maximum step the latch regenerates inside one step and decides wrongly in one or two clocks in a hundred, which the loop then hides.
     - Every transient deck holds the step to 20 ns. Breakpoints every 4 ns through the first 128 ns of each period were tried in its place and still gave three wrong decisions in 40 clocks at tt, because the rest of the period ran at 100 ns (doc/failures.md). The channel and startup measurements read VREF - OUT at each rising edge and the bit captured before the next falling edge, and fail on any disagreement beyond the 10 mV offset budget.
     - pytest case test_channel_fails_on_a_wrong_decision (one wrong clock, named in the message). CI at every corner, and the full-scale rows (L2). The other latch state is run by ``make review`` (R2). The channel transient of 260 clocks takes 13 to 16 minutes of CPU on the extracted core with KLU in CI, against a 3-minute budget, and stays in signoff/pending.
   * - L2
     - serious
     - No bench ran past +3.0 nA, and +9.5 nA left regulation with the 100 ns step.
     - The bench full_scale runs the channel deck at +10.0 and -10.0 nA and counts 64 clocks after 16, with the regulation and decision checks of the channel. Its figure is the count less 64 (Iin + Ip)/(Ip + In) with the nominal halves of 10.13 nA.
     - Rows full_scale_positive and full_scale_negative (since one row, full_scale_count, T3) at every corner, within 2 ones: count errors of -0.59 to +0.41 ones at +10.0 nA and -0.41 ones at -10.0 nA over tt, ss and ff (extracted).
   * - L3
     - serious
     - Each DAC half had 0.70% of mismatch with its mirrors, so mean less 3 sigma was 9.90 nA (source) and 9.88 nA (sink).
     - Units of 10 series devices of 20 µm (4 µm wide in the sink, 8 µm in the source), 0.22% and 0.20% per unit by hand, with the masters and the feed moved into the dac leaf and drawn common-centroid beside their units. Both halves are trimmed by the length of their source-end device to 10.13 nA, so Ip + In is 20.26 nA.
     - Rows full_scale_source_spread and full_scale_sink_spread at tt on 30 samples (extracted): 10.062 nA and 10.063 nA. R8 and R9 below. The offset row stays met: 46 pA.
   * - L4
     - moderate
     - The comparator's offset was not measured, though the OUT window of R7 rests on 10 mV at 3 sigma.
     - The bench comparator_offset bisects the decision threshold of each sample to 20 µV over 13 single decisions, at a 1 ns maximum step.
     - Row comparator_offset, 30 samples at tt: mean less and plus 3 sigma -6.43 and +5.04 mV (``signoff sim signoff/channel.toml comparator_offset --corner tt``).
   * - L5
     - moderate
     - The crossings of the specification's ranges were not run.
     - ``make crossings`` runs the offset, ota and comparator benches (the shortest of the bias and DAC, the integrator and the comparator) at ff with 1.62 V, ss with cap and resistors low, ff with cap and resistors high, ss at 70 °C, and tt at 0 °C and 70 °C.
     - Every row of those benches is met at every crossing (last run below). No case needed a row of its own.
   * - L6
     - serious
     - The comparator held its sample through the whole high half-period, and reconnecting the hold capacitors stepped ELEC by 10 to 35 mV every period.
     - The StrongARM resets itself once the latch holds the bit, and the sampling gates reopen when that reset is complete, about 15 to 40 ns after the rising edge. The drawn core then coupled BIT and BITB into the DUMP line and the cascode drains (20 fF and 7 fF), which stepped ELEC by up to 18 mV at every BIT edge, and the steering lines were moved off those wires.
     - Rows elec_disturbance (channel, every corner) and elec_disturbance_full_scale (+10 and -10 nA, every corner) hold the largest \|ELEC - VREF\| over every stored point of the counted clocks to 4 mV: 1.95, 1.62 and 2.21 mV at tt, ss and ff at +3.0 nA, and at most 1.69 mV at ±10 nA (extracted). The limit is twice the 2 mV regulation window, which the measurement already holds outside 5 ns after each clock and BIT edge.
   * - L7
     - serious
     - Regulation was judged at one instant a period, mid-period, just before the disturbance of L6.
     - ELEC within 2 mV of VREF, OUT within 0.33 to 0.87 V, and BIT against BITB are judged on every stored point of each counted period, with 5 ns of blanking after each clock edge. BIT may equal BITB for at most 2 ns, while one of them switches.
     - pytest cases test_channel_fails_on_a_spike_after_mid_period and test_period_faults_judge_every_stored_point (a spike inside the blanking passes, one 2 µs after the falling edge fails). CI at every corner.
   * - L8
     - moderate
     - The ota bench held the clock low only, the easier phase.
     - The ota bench and the integrator's core_ota run with the clock held low and held high, in both DAC states and at three levels of OUT, and the rows take the worst. S8 below adds the phase with the sampling gates off, which the held-high case had missed.
     - Rows ota_gain, ota_phase_margin and core_gain at every corner. At tt the worse phase gives 69.0 dB and 83.2° at tt, and the worst corner (ff) 67.8 dB and 82.9°.
   * - L9
     - low
     - The held benches left the latch metastable at its operating point.
     - A .nodeset does not survive the gmin stepping of the held operating point, so the bench ties Q (and, with the clock held high, the comparator's self-timed end) to its rail through 10 kOhm, which carries no current once the node sits there.
     - Each held bench prints latch_q and fails when Q and QB are less than 80% of VDD apart (pytest case test_held_operating_point_window).

The first review also worked these cases through and found them to hold: the loop polarity, the count formula, the 4.9 pA step, the power budget, the noise of the DAC halves, the headroom of the OTA and DAC at ss, leakage at ff, comparator metastability at 100 kHz, charge injection and kickback, and the decimator's counter widths.

Cases from the review of the plan after the specification
----------------------------------------------------------

The plan's run time and the work after the specification were reviewed with the figures of the drawn core's CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P1
     - serious
     - One 260-clock channel transient costs 14 to 15 CPU minutes and the model bench's own transistor run 12 to 13 more, so CI costs about 150 CPU minutes against 90, and the array and the chopped integrator would multiply it.
     - One command bench per corner (channel) runs the transistor channel once and the model from the same start. DAC units of two 100 µm devices were tried and refused by signoff's model set, whose bins end at 20.2 µm (pending row dac_long_devices). The PMOS master and the feed went from five units to four, 344 transistors against 366. Crosstalk and the chopped mode follow with their issues.
     - The README gives CI's CPU minutes and the channel transient's from the final CI run. After the merged master stacks and the 500 ns step of T2 and the stepped records of T3, the CI run of commit 1c78013 took 62.1 CPU minutes and the transient 4.25 CPU minutes at tt, so the pending rows channel_runtime and ci_cpu_minutes, which carried twelve and two attempts, are gone.
   * - P2
     - serious
     - With nominal devices the chop rows never exercise chopping.
     - Goes to the chopped integrator's work.
     - None yet.
   * - P3
     - serious
     - A listed macro would hide its leaves' layouts from the channel benches.
     - The channel configuration lists the bias, the integrator, the comparator and the clamp, each with its layout, so every held-loop, comparator and model bench simulates extracted leaves (the integrator and the bias from the project's merged extractions, the comparator and the clamp from signoff's own). The macro (layout/channel.tcl, spice/macro.spice) has a configuration of its own, signoff/macro.toml, with DRC and the kit's density rules, LVS, extraction and the row macro_count on the merged extraction of the whole macro at every corner. The channel netlist's loads between blocks are the macro's extraction less its leaves' (``make wires``).
     - The macro's configuration in CI: DRC with density, LVS and pex pass and macro_count reads 166, 166 and 166 at tt, ss and ff (CI run of commit 0d77951). With IREF lowered to 80 nA (``signoff sim signoff/macro.toml macro_channel --corner tt --at iref=80e-9``, run of 09:09 on 2026-12-24) the macro counts 175 ones and the row misses. signoff's notes on the channel configuration name only the bench cells as simulated from their SPICE netlists.
   * - P4
     - moderate
     - A crosstalk check on the count passes a 60 pA error.
     - Goes to the channel array's work (charge balance with the integrator's residue).
     - None yet.
   * - P5
     - moderate
     - A readout loaded on CLK and shifted on an asynchronous SCLK races the windows.
     - Goes to the channel array's readout.
     - None yet.

Cases from the review of the second landing
-------------------------------------------

The drawn core, the model, the decimator, the flow and the datasheet were read as netlists, layout, waveforms and reports, and run in copies at other inputs and with changed parameters.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - serious
     - make sim failed in a fresh clone, because it built the netlists and not the core's GDS.
     - The sim target builds the layout too.
     - ``make sim`` in a fresh clone of commit 4cd7f0f with an empty HOME: 166 ones, 10.27 µW, model_agreement 0, exit 0, in 18 minutes and 30 CPU minutes. Repeated in a fresh clone of commit 5519b82, which also builds the merged extraction: 166 ones, 9.33 µW, model_agreement 0, exit 0, in 3.8 minutes and 6.1 CPU minutes, and in one of commit fc5b157, with the electrode clamp: the same figures in 4.3 minutes and 6.8 CPU minutes.
   * - S2
     - serious
     - The full-scale rows could not fail with a DAC half below the input: the count error over 64 clocks reads the same whether the loop balances or not.
     - The full_scale bench prints the headroom, Cint times the slope of OUT at the rising edges over the longest run of the majority bit, signed towards VREF.
     - Rows full_scale_headroom_positive and full_scale_headroom_negative (since one row, full_scale_headroom, T3) at every corner (0.121 and 0.120 nA at tt, 0.108 and 0.107 at ss, 0.136 and 0.136 at ff, CI run of commit 4cd7f0f). With IREF at 97 nA at tt (``signoff sim signoff/channel.toml full_scale --corner tt --at iref=97e-9``, repeated by ``make review``) they read -0.165 and -0.166 nA and miss, while the count rows still pass at +0.41 and -0.41. pytest case test_full_scale_headroom_fails_on_a_drifting_out.
   * - S3
     - serious
     - model_agreement could not catch a wrong model, because over 256 clocks the count depends only on the input and the DAC currents.
     - The channel bench prints the fractional counts ones - Ceff (OUT_end - OUT_start) / (T (Ip + In)) of the transistors and of the model over the same clocks, at +3.0 nA over 256 clocks and at -7.37 nA over 128, and their difference.
     - Rows model_fraction and model_fraction_negative, within 0.05 of a count at every corner (+0.002, +0.014 and +0.002 at +3.0 nA, -0.006, -0.010 and -0.006 at -7.37 nA, at tt, ss and ff, CI run of commit 4cd7f0f). A copy of the model with 1 fC more on every BIT rise read +0.431 and +0.074 at tt (channel bench, run of 20:35 on 2026-12-23, on the core before the redraw) and missed both, while model_agreement still read 0. pytest cases in tests/test_record.py and the Icarus case with a wrong charge per edge.
   * - S4
     - serious
     - No circuit fault moved a figure of the model in CI.
     - The bench model_comparator finds the model's comparator offset exactly as the channel bench does, and the comparator fault names its row.
     - Row model_comparator_offset within 10 mV at every corner (0.04, 0.01 and 0.09 mV at tt, ss and ff, and the faults check passed, CI run of commit 4cd7f0f). The planted tests/faults/comparator_input_width.patch moves it to 76.4, 52.8 and 90.6 mV at tt, ss and ff (patched copy, run of 20:55 on 2026-12-23), and the faults check passed in both CI runs.
   * - S5
     - serious
     - CI cost 150 to 165 CPU minutes, with two transistor channels per corner and DAC stacks of ten 20 µm devices.
     - As P1. The 100 µm units are refused by signoff's model set, so the stacks stay at ten devices.
     - README, from the final CI run (191 CPU minutes and 34.5 minutes on 8 cores, the 260-clock transient 15.1 to 16.3 CPU minutes, CI run of commit 4cd7f0f). Pending rows channel_runtime, ci_cpu_minutes and dac_long_devices.
   * - S6
     - serious
     - The substrate ring and the deep n-well's ring reached their nets through one corner each, about 18 and 12 kOhm to the far side.
     - Metal 1 over both rings with full contact rows on every side, one continuous loop each, with the VSUB pin and the VDD tie on it.
     - layout/rings.py on the GDS in ``make test``: tap, li and met1 on at least 95% of every side, contact rows without a gap over 1 µm, one met1 piece, and a tie. It fails every side of both rings on the landed core. pytest cases in tests/test_rings.py with generated GDS files, one side or layer missing each.
   * - S7
     - moderate
     - The extraction counts 46 fF between ELEC and OUT over the MIM, which the top plate shields in silicon, so OUT's simulated swing is about 5% small.
     - Pending row extraction_mim_overlap with a reason that starts with 'tool:'. OUT's extremes at full scale are held to 0.33 to 0.87 V with their distance from VREF scaled by 1.052.
     - Rows full_scale_out_low_mim and full_scale_out_high_mim at every corner (OUT from 0.380 to 0.804 V at ff, the worst corner, CI run of commit 4cd7f0f). The full-scale records at ff of the run of 19:44 on 2026-12-23 (core before the redraw), read again with the distance scaled by 1.3 and 1.4 in place of 1.052, give a lowest OUT of 0.329 V at +10.0 nA and a highest of 0.870 V at -10.0 nA, and each row misses.
   * - S8
     - moderate
     - The ota bench's clock-high case repeated the clock-low one, because END was tied high and reopened the sampling gates.
     - A third phase holds the clock high with the gates off, the StrongARM held in its reset and the hold capacitors biased through 1 TOhm, and the rows take the worst of the three phases. The bench fails unless SAMPLE is high in the first two phases and low in the third.
     - Rows ota_gain, ota_phase_margin and core_gain at every corner (gain at least 66.5, 67.7 and 63.8 dB and phase margin at least 67.7°, 68.1° and 66.9° at tt, ss and ff, the margin's worst in the gates-off phase, CI run of commit 4cd7f0f). The gates-off phase is the worse one for the phase margin: 71.2° at tt against 83.2° with the gates on, before the OTA's larger reference (ota bench, run of 19:35 on 2026-12-23). pytest case test_sampling_gates_must_match_the_phase.
   * - S9
     - moderate
     - ELEC sits 0.25 to 0.38 V off VREF for about 90 µs of the start-up at ss.
     - The cause is found: the OTA's tail comes up late and the start-up aid overdrives both DAC halves until PSRC and NSNK recover (doc/failures.md). The mend is not built yet.
     - Row startup_elec_peak on the largest \|ELEC - VREF\| from the end of the supply ramp, at 600 mV from the unmended design (170, 324 and 447 mV at tt, ss and ff, CI run of commit 4cd7f0f). A copy with the bias that never starts reads 1434 mV at tt and misses (startup bench, run of 21:06 on 2026-12-23). Pending row startup_quiet_dac.
   * - S10
     - minor
     - BIT rose 5 to 7 ns later than it fell.
     - Latch gates at L = 0.5 µm with 19 fF loads, and a 0.5 µm BIT driver to keep its edges off the DAC's switching.
     - The channel bench prints the longest rise and fall delays and their difference at every corner (longest rise less longest fall -1.32, -3.25 and -0.65 ns at tt, ss and ff, CI run of commit 4cd7f0f; pending row bit_delay_skew). In the comparator bench rise less fall is within -0.15 to +1.23 ns at tt and +0.47 to +1.07 ns at ff; at ss it spans -2.38 to +1.76 ns with the StrongARM's own input-dependent delay (runs of 20:44 to 20:46 on 2026-12-23).
   * - S11
     - minor
     - The INL depended on where the 4096-clock window fell.
     - The inl bench takes INL from fractional counts, and prints the single-window figure and its rounding apart.
     - Stretch row inl at every corner (1.66, 1.12 and 2.31 LSB at tt, ss and ff against 2.44, 1.76 and 2.76 from single windows, CI run of commit 4cd7f0f).
   * - S12
     - minor
     - The comparator's sampling kick reaches the shared VREF.
     - Goes to the channel array's work, which gives the comparator a copy of VREF of its own.
     - None yet.
   * - S13
     - minor
     - The DAC columns were not common-centroid: the source unit sat 5.9 µm and the sink 2.8 µm from their masters.
     - Written-out column orders, PMOS D M M S M M D and NMOS D M M F M M F M S M F M M F M M D, at one pitch, with the trimmed segment drawn alone at the supply end.
     - layout/centroid.py on a flat extraction in ``make test`` fails a role more than 0.1 µm from its masters; on the landed core it reads 5.902, 2.798 and 0.657 µm (source, sink, feed) and fails (run on a copy of the landed core, 2026-12-23). pytest cases in tests/test_centroid.py.
   * - S14
     - minor
     - Antennas and density are not signed off.
     - Magic's antenna check with the kit's ratios (layout/antenna.py) runs in ``make test`` on every drawn cell and on the macro, and fails on a violation, on extraction errors and on a log that does not reach its end. The macro blocks fill over the MIM, ELEC's lines and the clamp, and its configuration runs the kit's density rules.
     - pytest cases in tests/test_antenna.py: a minimum NMOS with 150 µm of metal 1 on its gate fails and one with 5 µm passes, a missing cell and garbled or unfinished logs fail. In the CI run of commit 0d77951 the integrator, comparator, bias, clamp and macro have no violation, and the macro passes DRC with the kit's density rules. A flattened copy of the core also gives no violation (run of 07:30 on 2026-12-24), so the hierarchical check sees the gates inside the generated device cells.
   * - S15
     - minor
     - ELEC's capacitance to the substrate came mostly from metal 2 over bare substrate.
     - The n-well on CS spans the input pair's height up to the INN track, under those buses.
     - Extracted ELEC to VSUB 4.47 fF against 6.25 fF (integrator extraction of the redrawn core, run of 20:40 on 2026-12-23).
   * - S16
     - minor
     - rst_n had no synchroniser, the shortest decision delay came from no CI run, and the supply current was read point-wise.
     - The datasheet states the release requirement of rst_n. The channel bench prints the shortest decision delay and the supply charge per period.
     - Datasheet (Pins). Channel bench at every corner (shortest decision 13.2, 19.5 and 11.1 ns and supply charge 57.1, 56.8 and 57.1 pC per period at tt, ss and ff, CI run of commit 4cd7f0f. The flow's SDC now takes 11.0 ns as the shortest decision).
   * - S17
     - serious
     - At ff, at inputs of -6 to -9 nA, ELEC sat 2.05 mV below VREF in every BIT-1 period.
     - The OTA's reference is 1.5 times larger (4.6 µA in the input pair), and the sampling gates reopen slowly.
     - Rows elec_disturbance_interior and count_interior (since replaced by input_interior, T3) at +6.5, +8.5, -6.5 and -8.5 nA at every corner over 16 counted clocks, with the regulation and decision checks, and the channel bench's -7.37 nA record judged the same way (largest \|ELEC - VREF\| 2.73, 2.33 and 3.00 mV within 5 ns of an edge, count errors within ±0.29, and at -7.37 nA no regulation fault with a peak of 2.00, 1.56 and 2.22 mV at tt, ss and ff, CI run of commit 4cd7f0f). The previous bias and comparator give three regulation faults at ff and -6.5 nA (run of 20:58 on 2026-12-23), so both rows fail.

Cases from the review of the third landing
------------------------------------------

The repairs of the second review were read as netlists, waveforms and records of the CI run, and run in copies. Runs named by time were made on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - T1
     - serious
     - ELEC still left VREF at every power-up, by up to 446 mV at ff, and the row on it held 600 mV, set from that design.
     - The start-up aid brings NSNK up from below and stops short of the master's level (a detector on NSNK against a weak pull-up), a servo pulls PSRC down only while a replica of the source half carries less than about 60% of what NSNK sets, and PCAS is pulled on the same signal, so neither DAC half runs above nominal. Because nothing regulates ELEC until the supply passes about 1.0 V (tt) to 1.3 V (ss), an electrode clamp, a native NMOS from ELEC to VREF whose gate is coupled to VDD and released once NSNK is up, holds the electrode from power-up. The row is judged from power-up at the 50 mV an electrode tolerates.
     - Row startup_elec_peak at 50 mV from power-up, every corner (7.5, 6.8 and 9.9 mV at tt, ss and ff, with settle_clocks 6, 9 and 3, CI run of commit 1c78013). Without the clamp the mended aid reads 163, 282 and 125 mV (CI run of commit 5519b82), and a copy with the former aid reads 446.5 mV at ff (startup bench, run of 03:45 on the core before the DAC merge), so both fail. The offset bench with the clamp reads -51.6 to +44.6 pA at tt, as without it (run of 05:01).
   * - T2
     - serious
     - A clock of the channel transient cost 3.2 to 3.5 CPU seconds, mostly in parallel copies of the master and feed stacks and in time points forced by the 20 ns step.
     - The NMOS master, the feed and the PMOS master are each one stack with mult, strapped node by node on metal 3 in the layout, and the channel simulates the project's own extraction with parallel transistors merged and shorted dummies dropped (layout/merge.py, 75 transistors in place of 344). Transient decks take a 500 ns maximum step with a breakpoint source every 10 ns from 20 ns before to 100 ns after each rising edge (benches/breakpoints.inc).
     - The 260-clock record at tt, ss and ff with the new step against the 20 ns reference, on the core before the merge: no differing bit, fractional counts within 0.0004, ELEC's peak within 0.013 mV and OUT within 0.074 mV at the edges, 27 to 33% less CPU (runs of 02:03 to 02:55). The merged core alone took 4.38 CPU minutes at tt with 166 ones (run of 02:16). In the CI run of commit 5519b82 the 260-clock transient took 3.79, 3.93 and 3.69 CPU minutes at tt, ss and ff, and in that of commit 1c78013, with the electrode clamp, 4.25, 4.45 and 4.20, within the 5-minute aim and above the 3-minute goal. Copies with one strap via left out (LVS fails), with merge.py writing m one short (pex fails) and without a column's end dummy (centroid check fails) were each seen to fail.
   * - T3
     - serious
     - CI went to 191 and 206 CPU minutes, with twelve interior and six full-scale transients and the bias fault rerunning the start-up bench.
     - One stepped record per corner for the four interior inputs and one for the two ends of the range, each window judged on its own and its figures printed once a window under one name (rows full_scale_count, full_scale_headroom and input_interior replace the pairs and count_interior). The bias fault (the PCAS branch's gate on VSS) names full_scale_sink, an operating-point row of the offset bench.
     - The patched copy reads 9.77, 9.44 and 9.86 nA for the source and 9.74, 9.78 and 9.60 nA for the sink at tt, ss and ff, so both full-scale rows miss at every corner (offset bench, run of 04:15). A slip of the NCAS copy's gate was tried first and gave no value at ff, which signoff's faults check counts as no catch (doc/failures.md). With IREF at 97 nA the headroom row misses in both windows (-0.165 and -0.166 nA) while full_scale_count passes (run of 03:11, the core before the DAC merge). input_interior misses in all four windows with IREF at 90 nA (+0.57 to +1.05 nA off) while the count errors stay within 1.3 ones (run of 03:10). The CI run of commit 5519b82 took 55.9 CPU minutes and 9.8 minutes on 8 cores, and that of commit 1c78013 62.1 CPU minutes and 10.6 minutes, against 90 (README).
   * - T4
     - serious
     - The locked corners of the comparator, the bias and the macro stood in no configuration and no pending row.
     - Pending rows comparator, bias and macro until their configurations exist.
     - signoff/pending, printed by ``make test``.
   * - T5
     - serious
     - The crossings table was older than the bias and comparator changes, and the OTA's larger reference cost 43% of the power and 4 dB of gain at ff.
     - The OTA reference is 0.31 µA with OTAN equal to it, so the VCP sink takes its tail unit, and ota.sch gives these currents. Its Vdsat and node-level comments were not measured again.
     - Interior inputs at 0.31 µA: ELEC peak at most 3.19 mV with no regulation fault at any corner (interior runs of 03:09 to 03:19 on the core before the DAC merge; 3.36 mV at ff in the CI run of commit 5519b82). ``make crossings`` on the final design (run of 04:00), in the crossings table below. Power 9.33 µW at tt, OTA gain at least 68.5, 68.9 and 66.0 dB and phase margin at least 69.6°, 70.0° and 68.7° at tt, ss and ff (CI run of commit 5519b82).
   * - T6
     - moderate
     - The 46 fF that the extraction counted between ELEC and OUT came from the MIM's full top-plate contact, not from the command, and the long-device row was a constraint of the models, not a fault of the command.
     - The MIM is drawn with a tenth of its top plate contacted at its right edge. The 'tool:' row is dropped, and the long-device row is an attempt of channel_runtime.
     - Extracted ELEC to OUT beside the MIM 10.37 fF against 46.17 fF, ELEC to VSUB 3.83 fF (``signoff extract``, run of 02:13). The OUT rows at full scale are scaled by the remaining 1.2%. The ff full-scale record of the CI run of commit 1c78013, read again with a scale of 1.3, gives a highest OUT of 0.887 V at -10.0 nA and full_scale_out_high_mim misses. The lowest OUT stays at 0.46 V even then, because the stepped windows at +10.0 nA end before OUT reaches the low end of its 156-clock sawtooth, so full_scale_out_low_mim could fail only on a far larger error; the per-point OUT window of the regulation check (0.33 to 0.87 V) stands beside it.
   * - T7
     - moderate
     - The model's fractional count moves with the charges per edge and Cint but not with the OTA's gain or the comparator's offset.
     - The model takes OUT's tracking level, RTRACK times the period's current through Cint, with RTRACK measured as the real part of OUT per ampere at 100 kHz on the held loop. The channel bench restarts the model at each counted edge from the transistors' OUT and bit and compares OUT one clock later, because the freely running model decides 6 of 256 clocks differently at ss and each such clock costs about 200 mV.
     - Rows model_out_rms and model_out_rms_negative within 0.3 mV at every corner (0.018, 0.021 and 0.025 mV at +3.0 nA and 0.025, 0.051 and 0.027 mV at -7.37 nA at tt, ss and ff, CI run of commit 5519b82). Copies of the channel bench at tt whose model takes a gain of 100 or 5 mV more comparator offset read 1.79 and 29.7 mV (1.26 and 29.8 mV at -7.37 nA) and miss both rows, while model_agreement and both fractional rows still pass (runs of 04:21). pytest cases on the recorded tt channel: gain 100, ±5 mV of offset, no tracking level and Cint 1% high each fail the row.
   * - T8
     - minor
     - The INL stretch row misses at ff because the switch pairs' charges into ELEC are unbalanced.
     - Not mended. Each switch pair's shared node carries about 21 fF of extracted wiring, and a wider PMOS dump switch halves the schematic's imbalance. With that switch at 0.84 µm in the schematic and in a copy of the merged extraction the row reads 2.06 LSB at ff (run of 06:15), so the wiring's share is the larger; a shorter cascode-drain route is not built.
     - inl bench at ff on copies (runs of 2026-12-24), pending row inl_stretch.
   * - T9
     - minor
     - The centroid check passed a column without its end dummy, several comments held stale figures, and the datasheet did not say what the start-up peak does to an electrode.
     - layout/centroid.py requires a full dummy row at both ends of each column. The comments of the rows and the pending list take the figures of the final runs, and the datasheet gives the start-up peak and its charge.
     - pytest cases centroid_missing_dummy and centroid_short_dummy. A copy without the PMOS column's bottom dummy passes LVS and fails the check.
   * - T10
     - minor
     - Seven benches included the standard cells by one machine's kit path.
     - Every deck includes them through $PDK_ROOT.
     - ``PDK_ROOT`` pointing at a copy of the kit elsewhere: the comparator bench passed at tt. A pytest case fails on any deck that names an absolute kit path.
   * - T11
     - moderate
     - The channel command bench ran +3.0 nA whatever input it was given.
     - The bench runs the transistors and the model at the input it is given and fails on a parameter it does not use.
     - ``signoff sim signoff/channel.toml channel --corner ff --at iin=-6.1e-9`` counts 51 ones against 50.91 ideal, the model 51. The model_comparator bench with an input set fails with "bench comparator does not use the parameter iin".
   * - T12
     - moderate
     - Driving VREF, the ota bench counted common mode as gain: 66.6 dB at ff (CI, 0d77951), not 63.9 (CI, d2ebcee).
     - Common mode removed, loop gain from currents into ELEC and OUT.
     - Rows ota_gain, ota_phase_margin, core_gain, pytest.

Review runs outside CI
----------------------

``make review`` (review/run.sh) makes these runs, most of them in copies of the project under build/review, and ``make crossings`` (review/crossings.sh) the runs at the crossings of the ranges. The channel benches in them simulate the extracted core.

- **R2, other latch state.** ``signoff sim signoff/channel.toml channel --corner tt --at start_bit=1`` gives 166 ones, 7.18 µW and an ELEC peak of 1.95 mV on the extracted core, against 165 ones from the first state in CI, so the two agree within one. It was run at tt only.
- **R10, diagnostic copy at ss.** The NMOS p-wells of the DAC and of the OTA are moved onto their own ac sources while the deep n-well diodes stay on VSUB, in the schematic (``--schematic``), since the drawn core has no such split. Its last run, on the first-cut DAC, gave 0.0829 µA/V from the substrate paths in both DAC states, while the sink's p-well alone would add 0.098 µA/V with BIT 0 and 0.111 µA/V with BIT 1 and the OTA's NMOS p-well 0.398 µA/V. Without the deep n-well the sum would exceed the 0.25 µA/V limit. It has not been repeated on the resized DAC.
- **R1, uncancelled copy.** review/no_cancel.patch leaves the faradaic DC at zero in the bulk bench. The bench then fails its operating-point check at tt, as it must (last run on the first-cut DAC).
- **R8, one sink unit.** review/sink_unit.sp holds one sink unit at the NSNK and drain voltages of the offset bench at tt. Over 200 mismatch samples its current has sigma over mean of 0.224%, against 0.22% by hand.
- **S2, DAC halves below the input.** ``signoff sim signoff/channel.toml full_scale --corner tt --at iref=97e-9`` sets both halves near 9.83 nA. Its run of 19:37 on the landed core read headroom -0.165 nA at +10.0 nA and -0.166 nA at -10.0 nA, so both headroom rows missed, while the count errors (+0.41, -0.41) passed. ``make review`` repeats it and fails unless both rows miss.
- **R9, five draws of the offset bench.** ``signoff sim signoff/channel.toml offset --corner tt --seed N`` for N from 1 to 5, each over 30 samples, on the extracted core with both halves at 10.13 nA. The offset column gives the worse of mean plus and mean less 3 sigma.

  .. list-table::
     :header-rows: 1

     * - Seed
       - Offset, worst of mean ± 3 sigma
       - Source, mean less 3 sigma
       - Sink, mean less 3 sigma
     * - 1
       - +57 pA
       - 10.053 nA
       - 10.043 nA
     * - 2
       - +51 pA
       - 10.058 nA
       - 10.061 nA
     * - 3
       - -54 pA
       - 10.058 nA
       - 10.067 nA
     * - 4
       - +45 pA
       - 10.053 nA
       - 10.065 nA
     * - 5
       - -60 pA
       - 10.054 nA
       - 10.047 nA

Crossings of the ranges
~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` runs the offset bench (bias and DAC), the ota bench (OTA and integrator loop, all three clock phases) and the comparator bench at each crossing, with nominal devices and the leaves extracted. Every row of those benches is met at every crossing. The figures below are from its run of 21:04 on 2026-12-24 with the benches of commit e501d22. The lowest gain, 62.7 dB at ss and 70 °C, is 2.7 dB above the limit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Source, sink
     - OTA gain, worst
     - Phase margin, worst
     - Comparator: wrong decisions, longest BIT = BITB
   * - ff at 1.62 V, 70 °C
     - 10.128, 10.129 nA
     - 63.2 dB
     - 67.4°
     - 0, 0.66 ns
   * - ss with cap and resistors low
     - 10.127, 10.128 nA
     - 69.5 dB
     - 70.5°
     - 0, 1.24 ns
   * - ff with cap and resistors high
     - 10.128, 10.129 nA
     - 63.9 dB
     - 67.8°
     - 0, 0.47 ns
   * - ss at 70 °C
     - 10.127, 10.129 nA
     - 62.7 dB
     - 67.8°
     - 0, 1.06 ns
   * - tt at 0 °C
     - 10.128, 10.128 nA
     - 70.0 dB
     - 70.1°
     - 0, 0.74 ns
   * - tt at 70 °C
     - 10.128, 10.129 nA
     - 66.0 dB
     - 68.1°
     - 0, 0.73 ns
