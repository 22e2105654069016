* comparator_offset: decision threshold by bisection over single decisions

.include ../spice/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param first_edge=1u
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0
vsub vsub 0 0
vref vref_source 0 {vref}
rref vref_source vref 1k

* INN AT VREF PLUS THE TRIAL DIFFERENCE, DRIVEN LIKE THE INTEGRATOR OUTPUT
* 20 kOhm and 0.5 pF stand for the OTA's closed-loop output impedance near the decision.
vinnref inn_reference 0 {vref}
vdifference inn_source inn_reference dc 0
rinn inn_source inn 20k
cinn inn 0 0.5p

* CLOCK THROUGH A KIT BUFFER
vclock clock_source 0 pulse(0 {vdd} {first_edge} 1n 1n 5u 10u)
xclockbuffer clock_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_2

* LOADS OF THE CHANNEL
xclockinverter clk 0 0 vbench vbench clkb sky130_fd_sc_hd__inv_1
xcapture clkb bit 0 0 vbench vbench captured sky130_fd_sc_hd__dfxtp_1
cbit bit vsub 15f
cbitb bitb vsub 15f

xcomparator vdd vss vsub clk vref inn bit bitb comparator

* Every trial starts from BIT 0, so only a decision of 1 has to flip the latch.
.ic v(xcomparator.q)=0 v(xcomparator.qb)={vdd}

* One decision per trial, 1 us of sampling and 300 ns after the rising edge at a 1 ns step. The bracket
* of +-20 mV is checked first, then eleven halvings leave 20 uV.
.control
let low = -0.02
let high = 0.02
let trial = 0
echo "difference bit bitb vdd" > comparator_offset.dat
repeat 13
  if trial = 0
    let difference = low
  else
    if trial = 1
      let difference = high
    else
      let difference = (low + high) / 2
    end
  end
  alter vdifference dc = $&difference
  tran 0.5n 1.3u 0 1n
  let last = length(v(bit)) - 1
  let bitlevel = v(bit)[last]
  let bitblevel = v(bitb)[last]
  let supply = v(vdd)[last]
  echo "$&difference $&bitlevel $&bitblevel $&supply" >> comparator_offset.dat

  * INN above the threshold gives BIT 0
  if trial > 1
    if bitlevel > supply / 2
      let low = difference
    else
      let high = difference
    end
  end
  let trial = trial + 1
  destroy all
end
.endc
.end
