# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix.

## Bias and DAC

- **Deep n-well diodes forward biased.** The supply read 2.3e11 A. The diode symbol's lower pin is the anode, and the diodes had been drawn reversed. The anode now sits on the p-well or substrate side.
- **Operating point aborted at ss.** A 0.42 by 20 µm NMOS failed the BSIM4 parameter check (negative Pclm) at ss. The device is now 1 µm wide.
- **Source current 2.5% high.** One wide master cascode against 1 µm unit cascodes shifted the stack drains by 50 mV through the narrow-width threshold shift, with only 0.2 V across the stacks. Every unit now has its own 1 µm cascode, and the stacks see 0.27 to 0.31 V.
- **Width trim not linear.** Trimming the unit width near 1 µm moved the two halves unequally (+0.5% W gave +0.18% Ip, −0.5% gave −0.65% In). The current is trimmed by the length of the source-end segment of each stack instead.
- **False current into ELEC after every BIT edge.** With ngspice's default charge tolerance (10 fC) a decaying tail of −27 nA at 0.1 µs, still 0.4 nA at 50 µs, appeared with no node moving. In the channel at ff it showed as one sample with ELEC 2.04 mV from VREF and a count of 165 instead of 166. Every bench now sets chgtol to 1e-18. A setting of 1e-16 ran the channel transient in 2.8 minutes instead of 4.6, but then the comparator decided wrongly for two clocks with 107 mV and 236 mV at its inputs at tt, starting from the other latch state, and the loop left regulation. The same deck at 1e-18 counts 166 with no fault, so 1e-18 stays and the channel transient misses its 3-minute budget.
- **DAC halves outside the full scale over mismatch.** Units of 1 by 100 µm gave 0.70% sigma per half with the mirrors, and mean less 3 sigma of 30 samples fell to 9.90 nA (source) and 9.88 nA (sink). The units are now 4 by 200 µm (sink) and 8 by 200 µm (source), each as ten series segments, for 0.23% and 0.25% per half by hand.
- **Start-up of 79 clocks.** The larger units put about eight times the gate area of the first cut on NSNK and sixteen times on PSRC. IREF alone took about 300 µs to charge NSNK, the 50 nA feed about 600 µs to pull PSRC down, and the startup bench settled at clock 79. A start-up aid in the bias now charges NSNK through a follower and pulls PSRC to VSS until NCAS comes up, and the bench settles at clock 23 at tt.
- **Start-up aid stuck on at ff.** With its pull-up gated by NCAS, the aid stayed on at ff, because the pull-up still had 1.24 V across its gate at 1.98 V, and NSNK sat 24 mV high. With both detector devices on NCAS, the pull-up's own gate area coupled NCAS to 0.6 V during the supply ramp, and the aid stopped before NSNK was up. The pull-up is now gated by NSNK and the pull-down by NCAS, so the aid is off once the cascode gates are up at every corner.

- **Source spread missed on the drawn core.** With the halves at 10.10 nA, the extracted core's mismatch draw gave the source 0.33% over 30 samples and mean less 3 sigma of 9.993 nA, against 10.017 nA on the schematic's draw. Both halves are now trimmed to 10.13 nA by a source-end device of 17.35 µm in place of 17.9 µm, which keeps Ip + In at 20.26 nA and gives 10.062 and 10.063 nA on the extracted core.

- **DAC units of 100 µm devices refused.** A stack of two 100 µm devices per unit was to cut the channel's transistor count, but the extracted core stopped with "could not find a valid modelname" on an 8/100 µm pfet. signoff simulates with the kit's combined model set, whose 1.8 V nfet and pfet bins end at L = 20.2 µm, although the kit's reference model files reach 100 µm. The units stay stacks of ten 20 µm devices, and the run time stays pending.

- **Planted fault no longer caught.** The start-up fault tied the gate of the DAC's IREF pass device to VSS in dac.sch. Once the channel simulated the DAC from the drawn core, the patched schematic no longer reached the channel's benches, and the startup row still passed at tt and ss in the patched copy, so the faults check failed. The fault now ties the gate of the bias's PCAS branch device to VSS, in the bias leaf that the channel still simulates as a schematic.

- **Planted fault rescued by the start-up aid.** With the PCAS branch's gate slipped to VSS, the offset bench's operating point at tt found the PSRC servo's PCAS pull standing in for the dead branch, and the halves read 9.77 and 9.74 nA, a miss of little more than 2%. A slip of MPQ's gate, the copy into the NCAS diode, took the sink to 0.0002 nA instead, but at ff its source half carried 1.03 µA, which put ELEC 1.03 µV from VREF through the bench's 1 Ohm hold, the measurement refused the operating point, and signoff's faults check counted a run with no value as no catch (CI run of the merged branches, 2026-12-24). The fault is back on the PCAS branch, whose halves read 9.44 to 9.86 nA over the corners, below the 10 nA full scale at every corner (offset bench on the patched copy, 2026-12-24).
- **Start-up excursion of the electrode.** At ss ELEC is -196 mV from VREF at the end of the supply ramp and +318 mV at 26 µs, back within 4 mV only near 120 µs. The OTA's tail, derived from NSNK, comes up only at about 13 µs. The start-up aid pulls PSRC to VSS and overcharges NSNK (0.82 V against 0.61 V), so both DAC halves run far above 10.13 nA until PSRC recovers with the master's own time constant (about 60 µs) and NSNK, which has no pull-down, discharges. Holding the cascode lines off would not help, because PCAS and NCAS also bias the masters' cascodes and would stall their recovery. The aid now brings NSNK up from below and stops 18 to 72 mV short of the master's level, and a servo pulls PSRC down only until a replica of the source half carries about 60% of what NSNK sets, so neither half runs above nominal. After the ramp ELEC stays within 46, 210 and 42 mV at tt, ss and ff (the ss figure is the ramp's own lag at its end) and within 4 mV from 20 µs, against 170, 324 and 447 mV before and 4 mV only from about 120 µs.
- **Electrode off VREF during the supply ramp.** With the start-up aid mended, ELEC still lagged VREF by 163, 282 and 125 mV at tt, ss and ff from power-up (CI run of commit 5519b82), because VREF ramps with the supply and nothing regulates ELEC until the supply passes about 1.0 V (tt) to 1.3 V (ss). Even with its bias up the OTA tracked the ramp 110 to 150 mV behind at tt from 5 to 9 µs. A native NMOS clamp from ELEC to VREF now holds the electrode from power-up, its gate coupled to VDD by 200 fF and released by a weak pull-down on NSNK once the bias is up, and ELEC stays within 7.6, 6.8 and 9.5 mV of VREF from power-up (startup bench runs of 2026-12-24).
- **Clamp's release device failed the initial timepoint at ss.** A 0.42 by 20 µm NMOS as the clamp's pull-down stopped the startup bench at ss at its initial timepoint ("Timestep too small", named at the bias's p-well diode), while tt and ff ran; without that device, or at 0.5 by 20 µm, the bench ran at ss. The release device is 0.5 µm wide.
- **PSRC pull-down stalled at its own threshold.** A PMOS pull-down on PSRC, gated by the servo's comparison node, stopped near 1.0 V at tt, where PSRC settles at 0.72 V, because its source is PSRC itself. The source half stayed off, OTAN with it, and ELEC drifted 185 mV from VREF at 120 µs. An inverter now drives an NMOS pull-down.
- **Start-up aid on at ff with its pull-up gated by NSNK.** With the detector on NSNK and the pull-up gated by NSNK, the pull-up's current followed the supply so closely that the threshold ran from 104 mV below the master's level (ss, 1.62 V, 0 °C) to 12 mV above it (ff, 1.98 V, 70 °C) in a DC sweep against a replica of the master, and at ff the aid never turned off. The pull-up's gate is now on VSS, which leaves the threshold 18 to 72 mV below the master's level over 1.62 to 1.98 V and 0 to 70 °C.
- **Pull-up too slow to start in the ramp.** A pull-up of 25 devices of 1/20 µm, gated on VSS, needed about 30 µs to charge its own channel, so the aid started 15 to 30 µs after the ramp and ELEC stayed 200 mV from VREF at ss until then. The pull-up is now two devices of 0.5/20 µm, and the detector is 30/20 µm to match its larger current.
- **Start-up aid held on in the operating point.** With the PCAS pull gated by the start node, 6 of 30 mismatch samples of the offset bench found a second operating point with the aid on. NCAS sat at 1.35 V, the master's cascode gave its stacks more drain voltage, the master's level fell to 0.518 V, below the detector's threshold, and the source half read 105 nA. The PCAS pull now follows the PSRC servo, whose own comparison falls as NSNK falls, and all 30 samples hold the halves at 10.04 nA or more.


## OTA

- **Floating NMOS cascode gate.** The gates were labelled VCN while the bias diode node was OTAN, so the operating point failed and silently became a transient one. The cascode gates now sit on OTAN.
- **Gain of 46 dB.** The mirror load was in triode (0.08 V across it) and the pair had 0.31 V with a short cascode. A longer triode device under OTAN, cascodes at L = 3 µm and the mirror at L = 4 µm fixed it.
- **Gain of 55 dB.** A wider cascode-gate generator left only 0.08 V across the input pair. It is now 0.7 by 4 µm, which leaves about 0.15 V.
- **Input pair out of headroom at ss.** The pfet_01v8 threshold at L = 1 µm put the pair's common source at VDD at 1.62 V. The pair now has L = 0.35 µm, so the common source stays within 1.24 to 1.45 V, and the cascodes are low-threshold devices to keep their gate near 0.6 V.
- **Transconductance below the plan.** The pfet reaches only about 17/V of gm/Id, so 1.5 µA per input device gives 26 µS instead of 45 µS and the loop crosses unity near 3 MHz. The 3 µA tail was kept for the power budget. The bulk paths into OUT weigh about twice as much as the plan assumed, and the bulk figure still holds with margin.

- **ELEC below its window inside the range at ff.** At an input between -6 and -9 nA the rarer DAC state (BIT 1) carries 16 to 19 nA through Cint, and the OTA's tracking error held ELEC 1.0 to 1.45 mV below VREF through those periods. The sampling gates' reopening about 19.5 ns after the rising edge put a further 0.5 mV on VREF, so ELEC read -2.05 to -2.14 mV from VREF outside the blanking and the channel failed its regulation check at -7.37 nA. The bias now gives the OTA a 1.5 times larger reference (4.6 µA in the input pair), and the comparator's sampling gates reopen slowly, which removed the spike. The worst judged point at ff is now -1.42 mV (interior runs at ff, 21:21 to 21:34 on 2026-12-23).

## Comparator

- **Every decision at 0.33 V read 1.** A clocked tail device put 38 fC of kickback per edge onto the inputs, which moved VREF through its 1 kOhm. Clocked switches between the input drains and the latch nodes replaced the tail.
- **Decisions followed the previous bit.** A 5 ns maximum time step in the block testbench was too coarse for the regeneration. The testbench now steps at 1 ns or less.
- **Offset 3 sigma above 10 mV.** The latch devices were too small. The latch PMOS, latch NMOS and switches were enlarged to 4/1, 2/1 and 4/0.5 µm.
- **Slow decisions at 0.87 V.** Latch NMOS at L = 2 µm took 1.2 µs and drew 231 nA on average. L is now 1 µm.
- **Wrong first decision at ss.** In the channel at ss the latch sometimes flipped the wrong way and back within about 170 ns, with OUT 18.9 mV from VREF. The flip happened inside one 45 ns time step while both latch inputs were still high, and it is gone with a 2 ns maximum step, so it was a time-step artefact of the slow evaluation and not a fault of the latch. The comparator bench now runs with a 2 ns maximum step.
- **Count 163 at ss from slow decisions.** The first input pair (4/3 µm, standard threshold) carried only about 50 nA at 0.6 V at ss, so decisions took 200 ns when BIT rose and 540 ns when it fell. The unequal delays left a net charge on every pair of transitions, and the channel read 163 ones at ss with a 20 ns maximum step, although its DC currents balance at 166.0. Both inputs at 0.87 V never decided. The comparator now samples INP and INN onto 800 fF hold capacitors while the clock is low and evaluates with a low-threshold 6/6 µm pair, which decides in about 30 ns at ss. Its kickback stays inside the block, and the ss count is 166.
- **Latch state lost during a slow evaluation.** With the sampled inputs the NAND latch could still be upset while both StrongARM outputs rose together. Each inverter ahead of the latch now has its NMOS source on the other StrongARM output, so SETB or RESETB falls only on a resolved difference, and the latch devices are 1 µm long with 75 fF on Q and QB. BITB is driven from BIT through one inverter so that the slower latch does not leave BIT equal to BITB.
- **Leakage at ff.** Standard-threshold PMOS pull-ups at L = 0.15 µm leaked 32 nA each at ff and 70 °C, which brought the comparator to 201 nA. The logic pull-ups are now high-threshold devices.
- **Electrode steps at the falling clock edge.** The hold capacitors kept the input sampled at the rising edge through the whole high half-period while OUT integrated on. Reconnecting them at the falling edge put about 30 fC into OUT, and ELEC stepped by 10.6 mV below and 20.9 mV above VREF at +3.0 nA at tt, every period. The sampling gates now reopen within the decision: the StrongARM resets itself once the latch holds the bit, and the gates reopen when that reset is complete. Over the 256 counted periods at +3.0 nA, |ELEC - VREF| now stays within 2.5 mV at tt and 3.0 mV at ff, set by the opening of the gates, the DAC's switching and the integrator's own tracking error.
- **Reconnecting on a resolved decision stepped OUT.** A first version reopened the gates as soon as SETB or RESETB fell. The input pair's drains were still recovering then, and the gate charge that they had pulled held GN 22 mV below OUT, which went into OUT and moved ELEC by 4.4 mV. Reconnecting only after the reset removed it.
- **Bit lost by an early reset.** The reset was first taken from BIT, which switches when QB crosses its threshold, before Q has fallen. The StrongARM released RESETB too early and the latch returned to its old state. The reset now waits for the latch's second node: BITB low after a 1 and Q low (through QN and QNN) after a 0.
- **Keeper fight at ss.** The NMOS keeper of END (0.42/1 µm) held END at 0.49 V against the high-threshold set path at ss and drew 12 µA. The keepers are now 0.42/8 µm and 0.42/4 µm, and the set paths have standard-threshold devices.
- **Delay stage of long devices.** A delay built from always-on 1/20 µm NMOS devices in series showed an internal node at 19 V in the transient, which no real circuit does. The delay was dropped in favour of the completion detection above.
- **Offset of 64 mV sigma.** The first core fed the input pair's drains through clocked drain switches. At balance the latch PMOS and NMOS took nearly all of the supply, the input pair sat in deep triode with about 0.15 V across it, and the drain switches and latch PMOS set the branch current. A 2 mV gate shift of either moved the threshold by 18 mV, a gain of about 9. Over 30 samples at tt the threshold spread to 3 sigma of 192 mV. The core is now a StrongARM with a tail switch and the pair's drains on XP and XN, reset low, so the pair integrates in saturation before the latch engages. The latch devices then reach the input with gains below 0.1, and 3 sigma is -6.4 to +5.0 mV.
- **Channel charge of the pair stepped OUT.** With the tail off, the common source first floated during reset and drifted down to the pair's threshold. Each decision then charged the pair's channel, which lifted GP and GN by 60 to 90 mV, and the charge had not returned when the gates reopened, so ELEC stepped by 10 to 16 mV. The common source is now reset to VSS with XP and XN.
- **Slow integration at ss.** With 85 fF integration capacitors and a 6/6 µm pair the decision took 89 ns at ss. Capacitors of 2/2 µm, low-threshold latch PMOS devices and the pair as two 6/3 µm fingers (the same area) bring it to 42 ns.

- **BIT rose 5 to 7 ns after it fell.** The rising path crossed both NAND gates of the latch at L = 1 µm with their 75 fF load capacitors, so every run of ones was short by 0.10 to 0.14 fC. The latch gates are now 0.5 µm long with 19 fF loads. In the comparator bench rise less fall is -0.15 to +1.23 ns at tt and +0.47 to +1.07 ns at ff (runs of 20:44 to 20:46 on 2026-12-23). At ss it spans -2.38 to +1.76 ns, set by the StrongARM's own delay, which depends on the sign and size of its input.
- **Sharper BIT edges kicked VREF.** The faster latch steepened BIT's edges from 0.5 to 0.9 ns to 0.2 ns, and the DAC switches then put -1.8 mV on ELEC - VREF just before BIT crossed mid-supply, outside the blanking. The BIT driver is now 0.5 µm long, for 0.35 to 0.4 ns edges. A long BITB inverter as well made the two switch pairs overlap and still left -1.6 mV, so BITB keeps 0.15 µm.

## Benches

- **Wrong decisions between breakpoints.** In place of a maximum step, breakpoints every 4 ns over the first 128 ns after each rising edge were tried, so that only the decision is resolved finely. A repeated PWL dropped some of its breakpoints in some periods, and with pulse sources placing every breakpoint the comparator still decided wrongly three times in 40 clocks at tt (BIT 0 with OUT 104 mV and 167 mV below VREF, and BIT 1 with OUT 31 mV above), although every step through those decisions was shorter than 4 ns. The StrongARM had evaluated with 100 ns steps through the rest of the period. A maximum step of 20 ns over the whole period made no wrong decision in 256 clocks at tt, so every transient bench holds the step to 20 ns (5.3 minutes of CPU for the channel transient at tt).
- **Latch between the rails in the held benches.** A `.nodeset` on the latch nodes did not survive the operating point, because the operating point of the held loop needs gmin stepping, which drops the node set, and the latch settled at Q = QB (0.62 V at ss, 0.70 V at tt, 0.78 V at ff). A 100 kOhm resistor to the wanted rail left Q at 0.78 V at ff. The held benches now tie Q (and, with the clock held high, the StrongARM outputs) to their rail through 10 kOhm, which carries no current once the node sits there, and fail unless the latch is decided.

- **Operating point of the held loop.** The first small-signal decks used ngspice variable names followed by `-` and `.`, which ngspice took as part of the name, so no data was written. File names now use `{$name}`.
- **Noise spectrum plot.** The name of the noise plot depends on the plots made before it, so the deck selects the plot before the integrated noise instead of a fixed name.

- **Regulation failed at ff at every BIT edge.** Judging ELEC on every stored point, the startup bench never settled at ff and the channel failed there, with ELEC 2.02 to 2.13 mV below VREF on a single stored point about 1 ns after each BIT edge, where the DAC's switching charge passes. The regulation check now also blanks 5 ns after each BIT edge, as after each clock edge, and the electrode rows hold the peak over every point to 4 mV. At ff the startup settles at clock 14 and the channel's peak is 2.2 mV.
- **Channel run out of time.** The channel transient on the extracted core took more than the bench's 15 minutes at tt and was stopped. Its time-out and the startup bench's are now 30 minutes. Device bypass ran it 19% faster but read the peak of ELEC as 3.2 mV where the full evaluation gives 1.9 mV, and a charge tolerance of 1e-16 ran it 40% faster with the same bits over 15 clocks but read the peak 0.28 mV lower from fewer stored points, so the channel and full-scale benches keep 1e-18. The startup bench, whose figure is a clock count, runs at 1e-16 and gives the same clocks at every corner (4, 15 and 14).

- **Latch undecided with the sampling gates off.** The ota bench's third phase first held END low with the clock high, so that the gates are off as they are while the DAC switches. The StrongARM then evaluated in the operating point and fought the latch's 10 kOhm tie, and Q sat at 1.53 V. Since a decision under way is no static state, the phase now holds the StrongARM in its reset through 1 kOhm on its evaluate node, and gives the floating hold capacitors their inputs' DC level through 1 TOhm. With the gates off the StrongARM's state does not reach OUT.
- **Held loop lost with a sense source on OUT.** The ota bench's test current into OUT first ran through a 0 V source, so that its current could be written. With that extra branch the first operating point of the gates-off phase failed gmin and source stepping at ss (ota bench run on 2026-12-24). The test current is now an ideal source on OUT alone, and the deck writes the magnitude it reads back from that source beside the sweep.

- **Model's OUT apart from the transistors' at ss.** The rms difference of the model's and the transistors' OUT at the 256 counted edges at +3.0 nA was 1.23 mV at tt with every bit the same, but 18.1 mV at ss (14.8 mV at -7.37 nA), where the model, run freely from the transistors' start, decided 6 of 256 clocks differently and each differing clock costs about 200 mV of OUT. At tt the one-clock difference was +1.96 mV after each BIT fall and -1.96 mV after each rise, exactly 97 kOhm times the change of the current through Cint: the OTA holds ELEC off VREF by the period's current over its transconductance, and OUT follows. The model now takes that level as RTRACK, measured at 100 kHz on the held loop (122, 104 and 145 kOhm at tt, ss and ff), and the rows compare OUT one clock at a time from the transistors' state, 0.018 to 0.051 mV rms at every corner (channel bench runs of 04:10 to 04:15 on 2026-12-24). The freely running model still decides 6 clocks differently at ss.

## Layout

- **Every via drawn 1000 times too small.** The kit's via helpers read the box in internal units, and the script had switched Magic to micron units, so each helper refused its box. The script keeps Magic's default units and converts the box values itself.
- **Metal1 minimum area at unused gate contacts.** The generator gives every finger its own small poly contact pad (0.07 µm² of met1), under the 0.083 µm² minimum wherever it stays unconnected. A met1 bar now joins the pads on both sides of every device, used or not.
- **Guard rings of unequal height between subcells.** Devices of different widths abutted on a shared ring, and Magic refuses contact layers that partly overlap between subcells. Such devices now stand 0.5 µm apart with their rings joined on local interconnect along the top.
- **Source reached VSS only through the p-well.** The shared ring of the two long bias devices, tied to VSS by a contact, was an island once the devices beside it stood apart, and LVS found the source joined to VSS only through the well. The local-interconnect bridge above joins it to the rest.
- **ELEC shorted to OUT.** The MIM generator always draws a via3 strip from the bottom plate to met4 along its right side. An ELEC strap on met4 that left the top plate to the right crossed it. ELEC now leaves the top plate downwards and passes below the strip.
- **Met2 lines clashing at the channel.** A gate line and a source line 0.455 µm apart in a 1 µm wide stack row met the via2 of the other at its track. Lines of one row now stay at least 0.475 µm apart.
- **One met2 line in a minimum switch pair.** The 0.42 µm wide switch pair holds a single met2 line across its strips, which the common node needs. Its gate contacts leave on met1 beyond the guard ring, and ELEC and DUMP leave on the outer strips' met1.
- **ELEC shorted to BITB.** Taking the PMOS switch pair's BITB contact further down, to keep its line off the ELEC strip, ran it into the NMOS pair's ELEC strip, which rises at the same place. The contact stays just below the pair, and its line crosses the ELEC strip on met2 (0.2 fF from BITB to ELEC in extraction).
- **Steering edges coupled into ELEC and VREF.** BIT and BITB ran on met2 from the switches to the DAC channel beside the DUMP and cascode-drain buses, and on met3 tracks beside the DUMP track. Extraction gave 20.2 fF from BIT to VREF and about 7 fF from each steering line to each common node of the switch pairs. On the extracted core at +10 nA (tt), ELEC moved +12.1 mV and -17.6 mV from VREF at the BIT edges and the regulation check failed. The steering lines now leave the gates on met2 stubs of about 2 µm to met4 risers beside the switches, with their ports there and no track in the channel. Extraction now gives at most 0.48 fF from BIT or BITB to VREF, either common node, ELEC or OUT, and the largest excursion of ELEC over the full-scale runs is 1.5 mV.
- **First well under the inverting-input buses too narrow.** A 1.2 µm strip of n-well under each metal-2 bus took ELEC's capacitance to VSUB only from 6.25 to 5.32 fF, because the fringe still reached the substrate beside it. The n-well on CS now spans the input pair's full height up to the INN track, and the extraction gives 4.47 fF.
- **Ring metal across ELEC.** The NMOS switch's ELEC strip rose on met1 through the top side of the deep n-well's ring, where the ring's new met1 would have shorted it to VDD. The strip now crosses the ring on met2.
- **Inverting input cut off by the smaller MIM contact.** With the top plate contacted over a tenth of its width at its right edge, the inverting input's met4 strap, which had met the fully covered top plate at its left, touched nothing, and LVS found ELEC without the input pair's gates. The inverting input now joins ELEC's met4 line below the MIM, and the extraction gives 10.4 fF from ELEC to OUT beside the MIM instead of 46.2 fF.
- **Clamp's VREF and VSS strips open.** The first clamp script placed each generated device by its fixed bounding box, but the generator puts the corner of its diffusion and poly at the box. Both devices sat 0.155 µm lower than computed, the met1 risers of VREF and VSS stopped short of their strips, and LVS found those strips on nets of their own. The script now places the devices by their diffusion and poly.
- **Hold's met3 beside the coupling capacitor.** The via stack that takes hold up to the top plate stood 0.4 µm from the bottom plate's met3, where the rules ask 1.2 µm to other met3 (capm.2b) and 1.34 µm from the MIM (capm.11). The capacitor was moved right, so the stack's met3 is now 1.3 µm from the bottom plate and 1.5 µm from the MIM.
- **Top-plate contact of 0.2 µm met4.** With the capacitor lowered over the release device, the met4 between the hold stack and the contact pad, both drawn at fixed heights, was only 0.2 µm tall (met4.1). The pad is now centred on the stack's height.
- **OTA reference 3.5% low in the drawn bias.** The OTAP sink (MNO, 11.8/20 µm) was drawn as two halves about the PCAS branch device, so that the pair shares one centroid. Each 5.9 µm half falls in the 5 to 7 µm model bin of nfet_01v8 at L = 20 µm, where one 11.8 µm device sits in the bin above, and the extracted bias gave 301 nA into OTAP against 312 nA from the schematic (bias bench runs at tt of 06:06 on 2026-12-24). The schematic now holds the two halves too, each 6.1 µm wide, and both give 313 nA.
- **Comparator threshold 11 mV off on its first drawing.** The first comparator layout had its rows left-aligned, the input pair in ABBA order and the StrongARM's devices spread over the rows, so the two sides' nets took unequal routes. Extraction gave 26.9 fF on XP against 24.7 fF on XN and 37.2 fF on SET against 40.6 fF on RESET, and HOLD, ENDB and BITB coupled 1.5 to 2.3 fF into RESET but less into SET. On the channel's benches at tt the threshold moved to 8.1 to 15.5 mV over 30 samples (16.8 mV at 3 sigma) and the model's to -11.4 mV (run of 06:09 on 2026-12-24). The StrongARM's rows are now mirror images across one axis with the input pair side by side, and the pair nets are routed first and share tracks, which gives 14.7 and 14.5 fF on XP and XN, 20.6 and 21.0 fF on SET and RESET, and a nominal threshold of 0.99, 1.14 and 1.57 mV at tt, ss and ff (comparator sign-off run of 06:38 on 2026-12-24). The channel's benches at tt then give -1.5 to 6.4 mV over 30 samples (-4.8 and 7.7 mV at 3 sigma) and -0.99 mV for the model (run of 06:31).
- **Comparator threshold moved by merging rows.** Merging the StrongARM's two NMOS rows into one mirrored row, with the tail's reset switch moved to the logic, moved the nominal threshold to -4.5, -3.1 and -6.7 mV at tt, ss and ff (comparator sign-off run of 06:40 on 2026-12-24), although the placement was still a mirror image, because other nets' tracks then passed the two sides unequally. The two rows were kept.
- **Comparator row blind to a drawn offset.** A first row on the comparator alone held the wrong final decisions of the comparator bench to zero, and it passed at every corner on the drawing with the 11 mV threshold (run of 06:07), because the smallest input it judges is 20 mV. The row now holds the extracted comparator's nominal threshold to 3.5 mV, which leaves 6.5 mV of the channel's 10 mV to the 6.3 mV of mismatch at 3 sigma. That drawing reads 11.4, 7.3 and 16.1 mV on it at tt, ss and ff (run of 06:39).
- **Sampling gates' hold line coupled into OUT.** On the extracted comparator the line that turns the PMOS sampling halves off came down through the StrongARM's rows 1 µm from INN's crossing, and the gate drops of both PMOS halves ran 1.1 µm from the crossings of INP and INN. Extraction gave 1.08 fF from HOLD to INN and 0.54 fF to INP, against 0.10 fF from SAMPLE. HOLD's rising edge put +1.67 fC into OUT at every rising clock edge where the schematic puts -0.19 fC, OUT stepped up 2.3 mV, and ELEC - VREF reached +2.09 mV and stayed above 2 mV until about 16 ns after the edge, so the interior rows failed at tt (run of 07:10). At ff the full-scale run held ELEC at +2.31 mV 17 ns after every edge and the startup run never settled (runs of 07:28). The crossings of INP and INN now keep 3 µm from the lines of SAMPLE and HOLD and pass beyond the row ends, mirrored, while every other net keeps its column. Extraction gives 0.22 and 0.20 fF from HOLD to INN and INP, the charge into OUT is -0.05 fC by 3 ns after the edge, and the worst judged ELEC - VREF is +1.15 mV in the interior run at tt (run of 07:18) and -1.36 mV in the full-scale run at ff, and the startup run at ff settles in 6 clocks (runs of 07:22).
- **Drawn threshold moved by the freed columns.** In a first version of that mend the columns that INP and INN left were taken by CS and HOLD, which then passed the INP side closer than the INN side (3.41 against 1.78 fF from CS and 1.22 against 0.61 fF from HOLD to GP and GN). The drawn threshold moved from 0.99 to 4.25 mV at tt (run of 07:16). A column left by an input now stays empty.
- **Unused gate contacts under the metal 1 minimum area.** On single-finger devices of 0.15 µm, a gate bar between the strips is 0.24 by 0.26 µm, under the 0.083 µm² minimum. The comparator's bars now reach over the strips' ends, 0.145 µm beyond the strips' own metal.
- **Contact rows of abutting guard rings.** The generator's own metal over the guard rings (viagl, viagr, viagt, viagb) put contact rows of two abutting subcells on the shared ring at different places, with 674 contact spacing errors and slivers of metal 1. The ring metal and its contacts are now drawn in the top cell over each ring's centreline, where the shared sides coincide.
- **Routing channels 31 tracks high.** With one met3 track for each net in each channel the first comparator drawing was 152 µm high. Nets whose spans do not overlap now share a track, which took that drawing to 106 µm.
- **Met2 lines that can't be ordered.** In some channels one net dropped beside another's riser and the other the same way elsewhere, so no track order kept the met2 lines apart. Such a net now takes one track for its drops and one for its risers, joined by a jumper clear of every other line.
- **Two via2 cuts too close.** Two lines of one net that landed 0.3 µm apart on a track each had a via2. Lines of a net within 0.6 µm of each other now share one via2, their pads joined on met2.
- **Short tracks lengthened into their neighbours.** Tracks were lengthened to 1 µm after packing, and one ran within 0.3 µm of the next net's track on the same line. The minimum length is now applied before packing.
- **Macro's stacked vias under the metal 3 minimum area.** Where the macro takes a clamp port from metal 2 to metal 4 in one stack, the metal 3 between via2 and via3 was only their enclosures, 0.16 µm² against 0.24. Every stack that passes through metal 3 now carries a 0.6 µm square pad there.
- **Merge script refused the macro's extraction.** Magic wrote one dummy's junction perimeter as 1.0131k, which the merge script read as no number, so the macro had no merged netlist. It now reads SPICE scale suffixes, with pytest cases for each.
- **Held-loop operating point lost without the comparator's dummies.** With the comparator's extraction merged (20 shorted dummies dropped, the input pair's two fingers folded), and also with only the dummies dropped, the ota bench's operating point with the sampling gates off and OUT held at 0.33 V failed gmin and source stepping at tt and ended with OUT at 0 V, and the model bench's transition deck stopped on "timestep too small" at ss (runs of 07:08 and 07:21 on 2026-12-24). signoff's own extraction, dummies included, converges at tt, ss and ff, so the channel simulates the comparator from it.

## Decimator and flow

- **Hold repair stopped at its buffer limit.** A 1 ns clock uncertainty in the first SDC also counted against hold, which left the short counter paths at -0.8 ns at the fast corner, and repair_timing stopped at RSZ-0060. The uncertainty is gone, leaving the 5% derate and the propagated clock, and the flow then closes hold with 0.19 ns to spare.
- **Known outputs read as unknown.** Under Icarus 13, $isunknown on a concatenation of outputs returned 1 with every bit known. The reset test checks each output on its own.
- **One wrong window failed every later clock.** The first testbench compared the held count with the expected count of the latest window, so a single wrong window gave 28,678 failures. It now checks that count holds the value loaded at the end of its window, so each wrong window fails once.

## Run time

- **Start-up at ff out of regulation with KLU.** With KLU and the startup bench's charge tolerance of 1e-16, one stored point 20 ns after a BIT fall at clock 21 read ELEC 2.9 mV from VREF at ff, beyond the 2 mV window and the 5 ns blanking, and the bench settled at clock 51. The sparse solver's run had the same bits and no point there. The startup bench now takes the channel bench's 1e-18, with which KLU gives 14 clocks at ff and 4 at tt in the same CPU time as before.
- **Charge per BIT rise spread with KLU.** With KLU the model bench's transition deck gave charges per BIT rise that spread 0.13 fC over the counted clocks at tt and ff, beyond the bench's 0.1 fC check, where the sparse solver gives a spread inside it at every corner. The transition deck stays on the sparse solver, and costs about a minute more.
- **Start-up bench at the clocked decks' 500 ns step.** With the breakpoint source and a 500 ns maximum step the start-up bench at ss settled one clock later (10 against 9) and gave ELEC's peak after the ramp as 2.94 against 5.08 mV (runs of 06:16 on 2026-12-24), for 118 against 171 CPU seconds, so the start-up bench keeps its 20 ns step.
