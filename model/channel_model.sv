// Real-number model of the channel, advanced once per clock by charge balance at ELEC.
`timescale 1ns / 1ps

module channel_model #(
  parameter real PERIOD = 10e-6,             // s
  parameter real CINT = 1e-12,               // F
  parameter real CELECTRODE = 1e-12,         // F, sensor
  parameter real GAIN = 2800.0,              // OTA DC gain, V/V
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
  real idac;
  real charge;

  // The OTA's finite gain moves ELEC by -dOUT/GAIN, which charges both capacitors on ELEC.
  localparam real CEFFECTIVE = CINT * (1.0 + (1.0 + CELECTRODE / CINT) / GAIN);

  initial bit_out = BIT_START;

  // DECISION, THEN ONE PERIOD OF CHARGE
  always @(posedge clk) begin : step
    logic decision;
    decision = (VREF - out) > COMPARATOR_OFFSET;
    idac = decision ? -ISINK : ISOURCE;
    charge = PERIOD * (iin + ILEAK + idac);
    if (decision && !bit_out) charge = charge + QRISE;
    if (!decision && bit_out) charge = charge + QFALL;
    out = out - charge / CEFFECTIVE;
    bit_out <= decision;
  end

endmodule
