// Behavioural model of the macro's win outputs, with wake-up and switching delays.
`timescale 1ns / 1ps

module wta_outputs_model (
  input  logic        pd,
  input  logic [15:0] scene,  // channels that the network would assert
  output logic [15:0] win
);

  realtime wake_ns = 1500.0;  // bias start-up and first decision after pd falls
  realtime rise_ns [16];
  realtime fall_ns [16];

  logic        awake = 1'b0;
  logic [15:0] target;
  logic [15:0] settled = '0;

  task timing(input int channel, input realtime rise, input realtime fall);
    rise_ns[channel] = rise;
    fall_ns[channel] = fall;
  endtask

  initial begin
    for (int channel = 0; channel < 16; channel++) timing(channel, 400.0, 400.0);
  end

  // WAKE-UP
  always begin
    wait (pd === 1'b0);
    fork
      #(wake_ns) awake = 1'b1;
      @(posedge pd);
    join_any
    disable fork;
    wait (pd !== 1'b0);
    awake = 1'b0;
  end

  // OUTPUTS
  // A change shorter than a channel's delay is swallowed, as in the output
  // stage; power-down forces every output low at once.
  assign target = scene & {16{awake}};

  for (genvar channel = 0; channel < 16; channel++) begin : output_stage
    always begin
      wait (target[channel] !== settled[channel]);
      fork
        #(target[channel] ? rise_ns[channel] : fall_ns[channel]) settled[channel] = target[channel];
        @(target[channel]);
      join_any
      disable fork;
    end
  end

  assign win = settled & {16{pd === 1'b0}};

endmodule
