// Real-number model of the channel, advanced once per clock by charge balance at ELEC.
`timescale 1ns / 1ps

module channel_model #(
  parameter real PERIOD = 10e-6,             // s
  parameter real CINT = 1e-12,               // F
  parameter real CELECTRODE = 1e-12,         // F, sensor
  parameter real GAIN = 2800.0,              // OTA DC gain, V/V
  parameter real RTRACK = 0.0,               // Ohm, OUT at an edge above the charge per A of the period's current
  parameter real ISOURCE = 10.13e-9,         // A into ELEC, BIT low
  parameter real ISINK = 10.13e-9,           // A out of ELEC, BIT high
  parameter real ILEAK = 0.0,                // A into ELEC
  parameter real QRISE = 0.0,                // C into ELEC per BIT rise
  parameter real QFALL = 0.0,                // C into ELEC per BIT fall
  parameter real COMPARATOR_OFFSET = 0.0,    // V, BIT rises once VREF - OUT exceeds it
  parameter real VREF = 0.6,                 // V
  parameter real OUT_START = 0.6,            // V at the first modelled edge
  parameter bit  BIT_START = 1'b0            // BIT before the first modelled edge
) (
  input  logic clk,
  output logic bit_out
);

  real iin = 0.0;                            // A into ELEC, set by the testbench
  real out = OUT_START;                      // V, OUT at the last rising edge
  real previous;                             // A through Cint in the period that ends at this edge
  real present;                              // A through Cint in the period that starts
  real charge;

  // The OTA's finite gain moves ELEC by -dOUT/GAIN, which charges both capacitors on ELEC.
  localparam real CEFFECTIVE = CINT * (1.0 + (1.0 + CELECTRODE / CINT) / GAIN);

  initial bit_out = BIT_START;

  // The OTA carries each period's current through Cint with ELEC a little off VREF, so OUT at an edge sits
  // RTRACK times that current above the charge it holds, and the level moves only when the current does.

  // DECISION, THEN ONE PERIOD OF CHARGE
  always @(posedge clk) begin : step
    logic decision;
    decision = (VREF - out) > COMPARATOR_OFFSET;
    previous = iin + ILEAK + (bit_out ? -ISINK : ISOURCE);
    present = iin + ILEAK + (decision ? -ISINK : ISOURCE);
    charge = PERIOD * present;
    if (decision && !bit_out) charge = charge + QRISE;
    if (!decision && bit_out) charge = charge + QFALL;
    out = out - charge / CEFFECTIVE + RTRACK * (present - previous);
    bit_out <= decision;
  end

endmodule
