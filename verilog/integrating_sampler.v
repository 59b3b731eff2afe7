`timescale 1ns / 1ps

module integrating_sampler #(
  parameter real DOUT_VALID = 1000.0,
  parameter real OFFSET = 0.0,
  parameter real RESET_HOLD = 90.0,
  parameter real BIAS_NOMINAL = 20e-9,
  parameter real BIAS_LEAST = 0.7,
  parameter real BIAS_GREATEST = 1.3
) (
  inout wire VDD,
  inout wire VSS,
  input real INP,
  input real INN,
  input real IBIAS,
  input logic CLK,
  output logic DOUT
);

  // supply and bias in range
  wire powered = VDD === 1'b1 && VSS === 1'b0
                 && IBIAS >= BIAS_LEAST * BIAS_NOMINAL && IBIAS <= BIAS_GREATEST * BIAS_NOMINAL;

  real integral = 0.0;
  real difference = 0.0;
  realtime changed = 0.0;
  realtime released = 0.0;
  logic phase = 1'bx;
  logic whole = 1'b0;
  logic decision = 1'bx;
  logic [31:0] edges = 0;
  logic [32:0] arrival = 'x;

  assign DOUT = powered ? decision : 1'bx;

  always @(INP, INN, CLK, powered) begin

    // integral in V ns of the difference held since the last change, from the reset release on
    if (phase === 1'b0 && $realtime > released)
      integral += difference * ($realtime - (changed > released ? changed : released));
    difference = INP - INN - OFFSET;
    changed = $realtime;

    // power lost or clock unknown, any decision on its way dropped
    if (!powered || $isunknown(CLK) || $isunknown(phase) && phase !== CLK) begin
      whole = 1'b0;
      decision = 1'bx;
      edges += 1;
    end

    // clear and decide
    case ({phase, CLK})
      2'b10: begin
        integral = 0.0;
        whole = powered;
        released = $realtime + RESET_HOLD;
      end
      2'b01: begin
        decision = 1'bx;
        edges += 1;
        arrival <= #DOUT_VALID {edges, whole && $realtime >= released && integral != 0.0 ? integral > 0.0 : 1'bx};
      end
    endcase
    phase = CLK;
  end

  // a later rising edge takes the place of a decision still on its way
  always @(arrival)
    if (arrival[32:1] === edges)
      decision = arrival[0];

endmodule
