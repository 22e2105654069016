* Integrator held at its operating point, clock stopped, bit driven from kit buffers

.include ../spice/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param bitstate=0 clockstate=0 endstate=0 rheld=1e20 revaluate=1e20 ifar=0 rhold=1 rbench=1e20 acsub=0 acin=0 acref=0 asub=0 ain=0

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0
vsub vsub 0 dc 0 ac {acsub} sin(0 {asub} 1meg)
iref vdd iref {iref}
vref vref_source 0 dc {vref} ac {acref}
rref vref_source vref 1k

* ELECTRODE AND FARADAIC SOURCE
celectrode elec 0 1p
ifaradaic 0 faradaic dc {ifar} ac {acin} sin({ifar} {ain} 1meg)
vfaradaic faradaic elec 0

* OPERATING POINT HELPERS
* rhold ties ELEC to VREF for the first operating point; rbench is the 100 GOhm across Cint.
vhold hold vref 0
rhold elec hold {rhold}
rbench elec out {rbench}

* BIT FROM KIT BUFFERS, CLOCK HELD
vbit bit_source 0 {bitstate*vdd}
xbitbuffer bit_source 0 0 vbench vbench bit sky130_fd_sc_hd__buf_2
xbitinverter bit_source 0 0 vbench vbench bitb sky130_fd_sc_hd__inv_2
vclock clock_source 0 {clockstate*vdd}
xclockbuffer clock_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_2

* CHANNEL WITH THE BIT PATH BROKEN
xbias vdd vss vsub psrc pcas nsnk ncas otap otan bias
xintegrator vdd vss vsub vref elec out bit bitb iref psrc pcas nsnk ncas otap otan integrator
xclamp vdd vss vsub elec vref nsnk clamp
xcomparator vdd vss vsub clk vref out comparator_bit comparator_bitb comparator
xwires vdd vss vsub out bit bitb psrc pcas nsnk ncas otap otan elec vref iref wires

* LATCH STATE
* The latch is bistable at DC, and the operating point's gmin stepping ignores a .nodeset and leaves it
* between the rails, so 10 kOhm to a rail sets it to the state that drives the DAC. With the clock held high
* the self-timed end of the decision is set the same way: high as it stands once a decision has resolved and
* the sampling gates have reopened, low while the decision is under way and the gates are off, which is when
* the DAC switches. Once a node sits at its rail its resistor carries no current.
vlatch latch_level 0 {bitstate*vdd}
rlatch xcomparator.q latch_level 10k
vend end_level 0 {endstate*vdd}
rend xcomparator.end end_level 10k

* HELD NODES
* With the sampling gates off the hold capacitors float, so rheld gives them the DC level of their inputs and
* leaves them apart from OUT and VREF above a fraction of a hertz. A decision under way is no static state, so
* revaluate holds the StrongARM in its reset instead; with the gates off its state does not reach OUT.
rheldp xcomparator.gp vref {rheld}
rheldn xcomparator.gn out {rheld}
revaluate xcomparator.evalb vdd {revaluate}
