`timescale 1ns / 1ps
`default_nettype none

module ctrl_reset_tb;

  localparam real HALF_PERIOD = 15.625;
  localparam int SETTLE_CLOCKS = 80;
  localparam int MAX_CLOCKS = 2000;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic       EN_REQ = 1'b0;
  logic [1:0] BAND_REQ = 2'd0;

  wire       EN, READY, BAND_ERR;
  wire [1:0] BAND;

  int reset_x = 0;
  int samples = 0;
  int resets = 0;
  bit watching = 1'b0;

  ctrl dut (
    .CLK, .RST_N, .EN_REQ, .BAND_REQ,
    .EN, .BAND, .READY, .BAND_ERR
  );

  always #(HALF_PERIOD) CLK = !CLK;

  // unknown or floating output bits, from the first assertion on
  function automatic void sample();
    if (watching) begin
      samples++;
      reset_x += $countbits({EN, BAND, READY, BAND_ERR}, 1'bx, 1'bz);
    end
  endfunction

  always @(negedge CLK) sample();
  always @(posedge CLK) #1 sample();

  task automatic clocks(input int count);
    repeat (count) @(negedge CLK);
  endtask

  // a state missed through a fault in ctrl is noted only, because the reset is still tested from where ctrl stands
  task automatic assert_reset(input string state, input bit reached);
    if (!reached)
      $display("ctrl_reset_tb: the state %s was not reached before reset", state);
    RST_N = 1'b0;
    resets++;
    watching = 1'b1;
    #0.5 sample();
  endtask

  task automatic release_reset(input int hold_clocks, input real offset);
    clocks(hold_clocks);
    #(offset) RST_N = 1'b1;
    clocks(SETTLE_CLOCKS);
  endtask

  initial begin
    // power-up: reset before the first clock, released with a wake-up and a band request waiting
    EN_REQ = 1'b1;
    BAND_REQ = 2'd2;
    #1 assert_reset("power-up", 1'b1);
    release_reset(4, 5.0);

    // mid wake-up wait
    EN_REQ = 1'b0;
    clocks(3);
    EN_REQ = 1'b1;
    clocks(20);
    #3 assert_reset("mid wake-up wait", EN === 1'b1 && READY === 1'b0);
    release_reset(2, 7.0);

    // mid band move: past the request edge, before BAND moves
    BAND_REQ = 2'd1;
    #21 assert_reset("mid band move", EN === 1'b1 && READY === 1'b0 && BAND === 2'd2);
    release_reset(1, 3.0);

    // band hold-off, inputs changing while reset is held
    BAND_REQ = 2'd0;
    clocks(3);
    #9.5 assert_reset("band hold-off", READY === 1'b0 && BAND === 2'd0);
    EN_REQ = 1'b0;
    BAND_REQ = 2'd2;
    clocks(2);
    EN_REQ = 1'b1;
    release_reset(1, 11.0);

    // BAND_ERR set, a short pulse between two edges, released with code 3 still requested
    BAND_REQ = 2'd3;
    clocks(5);
    #27 assert_reset("BAND_ERR set", BAND_ERR === 1'b1);
    release_reset(0, 2.0);

    // asserted again while the release is still in the synchroniser
    BAND_REQ = 2'd1;
    clocks(2);
    #6 assert_reset("BAND_ERR cleared", BAND_ERR === 1'b0 && BAND === 2'd1);
    clocks(1);
    #6 RST_N = 1'b1;
    clocks(1);
    #6 assert_reset("synchroniser mid-release", EN === 1'b0);
    release_reset(1, 6.0);

    $display("reset test: %0d resets, %0d samples of 5 output bits", resets, samples);
    $display("reset_x = %0d", reset_x);
    $finish;
  end

  initial begin
    #(2 * HALF_PERIOD * MAX_CLOCKS);
    $fatal(1, "ctrl_reset_tb: ended early, the cases did not finish in %0d clocks", MAX_CLOCKS);
  end

endmodule

`default_nettype wire
