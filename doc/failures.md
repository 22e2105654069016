# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix.

## Bias and DAC

- **Deep n-well diodes forward biased.** The supply read 2.3e11 A. The diode symbol's lower pin is the anode, and the diodes had been drawn reversed. The anode now sits on the p-well or substrate side.
- **Operating point aborted at ss.** A 0.42 by 20 µm NMOS failed the BSIM4 parameter check (negative Pclm) at ss. The device is now 1 µm wide.
- **Source current 2.5% high.** One wide master cascode against 1 µm unit cascodes shifted the stack drains by 50 mV through the narrow-width threshold shift, with only 0.2 V across the stacks. Every unit now has its own 1 µm cascode, and the stacks see 0.27 to 0.31 V.
- **Width trim not linear.** Trimming the unit width near 1 µm moved the two halves unequally (+0.5% W gave +0.18% Ip, −0.5% gave −0.65% In). The current is trimmed by the length of the source-end segment of each stack instead.
- **False current into ELEC after every BIT edge.** With ngspice's default charge tolerance (10 fC) a decaying tail of −27 nA at 0.1 µs, still 0.4 nA at 50 µs, appeared with no node moving. In the channel at ff it showed as one sample with ELEC 2.04 mV from VREF and a count of 165 instead of 166. Every bench now sets chgtol to 1e-18. A setting of 1e-16 ran the channel transient in 2.8 minutes instead of 4.6, but then the comparator decided wrongly for two clocks with 107 mV and 236 mV at its inputs at tt, starting from the other latch state, and the loop left regulation. The same deck at 1e-18 counts 166 with no fault, so 1e-18 stays and the channel transient misses its 3-minute budget.

## OTA

- **Floating NMOS cascode gate.** The gates were labelled VCN while the bias diode node was OTAN, so the operating point failed and silently became a transient one. The cascode gates now sit on OTAN.
- **Gain of 46 dB.** The mirror load was in triode (0.08 V across it) and the pair had 0.31 V with a short cascode. A longer triode device under OTAN, cascodes at L = 3 µm and the mirror at L = 4 µm fixed it.
- **Gain of 55 dB.** A wider cascode-gate generator left only 0.08 V across the input pair. It is now 0.7 by 4 µm, which leaves about 0.15 V.
- **Input pair out of headroom at ss.** The pfet_01v8 threshold at L = 1 µm put the pair's common source at VDD at 1.62 V. The pair now has L = 0.35 µm, so the common source stays within 1.24 to 1.45 V, and the cascodes are low-threshold devices to keep their gate near 0.6 V.
- **Transconductance below the plan.** The pfet reaches only about 17/V of gm/Id, so 1.5 µA per input device gives 26 µS instead of 45 µS and the loop crosses unity near 3 MHz. The 3 µA tail was kept for the power budget. The bulk paths into OUT weigh about twice as much as the plan assumed, and the bulk figure still holds with margin.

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

## Benches

- **Operating point of the held loop.** The first small-signal decks used ngspice variable names followed by `-` and `.`, which ngspice took as part of the name, so no data was written. File names now use `{$name}`.
- **Noise spectrum plot.** The name of the noise plot depends on the plots made before it, so the deck selects the plot before the integrated noise instead of a fixed name.
