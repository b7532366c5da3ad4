// Reset test of the readout logic: unknown inputs while held, known outputs after release.
`timescale 1ns / 1ps

module wta_readout_reset_tb;

  localparam realtime PERIOD_NS = 1000.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        pd;
  logic [5:0]  settle_count;
  logic [15:0] win;
  logic [3:0]  index;
  logic        valid;

  wta_readout dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .pd           (pd),
    .settle_count (settle_count),
    .win          (win),
    .index        (index),
    .valid        (valid)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // UNKNOWN OUTPUTS
  // Each of the five output bits counts once if it is ever unknown after the
  // first release of reset, in any phase.
  logic       checking = 1'b0;
  logic [4:0] unknown_phase = '0;
  logic [4:0] unknown_all = '0;

  function automatic logic [4:0] unknown_bits(input logic [4:0] outputs);
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      unknown_bits[bit_index] = (outputs[bit_index] !== 1'b0) && (outputs[bit_index] !== 1'b1);
    end
  endfunction

  always @(valid or index or posedge clk or negedge clk) begin
    #0.01;
    if (checking) begin
      unknown_phase |= unknown_bits({valid, index});
      unknown_all   |= unknown_bits({valid, index});
    end
  end

  function automatic int ones(input logic [4:0] bits);
    ones = 0;
    for (int bit_index = 0; bit_index < 5; bit_index++) ones += bits[bit_index];
  endfunction

  // A phase ends with the logic awake; woke says whether valid showed the
  // winner, so a logic that never leaves reset cannot pass unseen.
  task automatic end_phase(input string name, input int channel);
    int woke;
    repeat (12) @(posedge clk);
    #1;
    woke = (valid === 1'b1 && index === 4'(channel));
    $display("phase %s unknown %0d woke %0d", name, ones(unknown_phase), woke);
    unknown_phase = '0;
  endtask

  // PHASES
  initial begin
    #1;
    rst_n = 1'b0;
    pd = 1'b1;
    win = 'x;
    settle_count = 'x;
    #3000 pd = 1'b0;
    #2000;
    win = 16'h0080;
    settle_count = 6'd2;
    @(posedge clk);
    #300 rst_n = 1'b1;
    checking = 1'b1;
    end_phase("power_up", 7);

    #400 pd = 1'b1;
    #10;
    win = 'x;
    settle_count = 'x;
    #4000;
    win = 16'h0800;
    settle_count = 6'd0;
    @(posedge clk);
    #300 pd = 1'b0;
    end_phase("pd_mid_run", 11);

    #400 rst_n = 1'b0;
    #10;
    win = 'x;
    settle_count = 'x;
    #4000;
    win = 16'h0004;
    settle_count = 6'd5;
    @(posedge clk);
    #300 rst_n = 1'b1;
    end_phase("rst_n_mid_run", 2);

    #400 rst_n = 1'b0;
    pd = 1'b1;
    #10;
    win = 'x;
    settle_count = 'x;
    #3000 rst_n = 1'b1;
    #2000;
    win = 16'h2000;
    settle_count = 6'd1;
    @(posedge clk);
    #300 pd = 1'b0;
    end_phase("pd_after_reset", 13);

    $display("unknown outputs %0d", ones(unknown_all));
    $finish;
  end

endmodule
