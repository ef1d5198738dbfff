`timescale 1ns / 1ps
`default_nettype none

module ctrl_tb;

  localparam real HALF_PERIOD = 15.625;
  localparam int RANDOM_CLOCKS = 100000;
  localparam int MAX_CLOCKS = 150000;
  localparam int SEED = 1;
  localparam int BAND_CLOCKS = 16;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic       EN_REQ = 1'b0;
  logic [1:0] BAND_REQ = 2'd0;

  wire       EN, READY, BAND_ERR;
  wire [1:0] BAND;
  wire       model_en, model_ready, model_band_err;
  wire [1:0] model_band;

  int failures = 0;
  int clock = 0;
  int seed = SEED;

  ctrl dut (
    .CLK, .RST_N, .EN_REQ, .BAND_REQ,
    .EN, .BAND, .READY, .BAND_ERR
  );

  ctrl_ref model (
    .CLK, .RST_N, .EN_REQ, .BAND_REQ,
    .EN(model_en), .BAND(model_band), .READY(model_ready), .BAND_ERR(model_band_err)
  );

  always #(HALF_PERIOD) CLK = !CLK;

  function automatic void check(input string name, input logic [1:0] got, input logic [1:0] want);
    if (got !== want) begin
      failures++;
      if (failures <= 40)
        $display("clock %0d: %s is %0b, the model has %0b", clock, name, got, want);
    end
  endfunction

  function automatic void expect_that(input bit holds, input string what);
    if (!holds) begin
      failures++;
      $display("clock %0d: %s", clock, what);
    end
  endfunction

  // every output against the model, once a clock between edges
  int ready_rises, band_moves, refusals, resets;
  bit counting = 1'b0;
  logic model_ready_before, model_band_err_before;
  logic [1:0] model_band_before;

  always @(negedge CLK) begin
    clock++;
    check("EN", EN, model_en);
    check("BAND", BAND, model_band);
    check("READY", READY, model_ready);
    check("BAND_ERR", BAND_ERR, model_band_err);

    if (counting) begin
      ready_rises += model_ready && !model_ready_before;
      band_moves += model_en && model_band != model_band_before;
      refusals += model_band_err && !model_band_err_before;
    end
    model_ready_before = model_ready;
    model_band_before = model_band;
    model_band_err_before = model_band_err;
  end

  task automatic clocks(input int count);
    repeat (count) @(negedge CLK);
  endtask

  // READY low for wait_clocks clocks from now, high on the next
  task automatic ready_after(input int wait_clocks, input string what);
    int early = 0;
    for (int k = 0; k < wait_clocks; k++) begin
      if (READY !== 1'b0)
        early++;
      clocks(1);
    end
    expect_that(early == 0, $sformatf("%s: READY high during the %0d-clock wait", what, wait_clocks));
    expect_that(READY === 1'b1, $sformatf("%s: READY not high %0d clocks after", what, wait_clocks));
  endtask

  task automatic steady(input int count, input logic [1:0] band, input logic band_err, input string what);
    int moved = 0;
    for (int k = 0; k < count; k++) begin
      if (READY !== 1'b1 || EN !== 1'b1 || BAND !== band || BAND_ERR !== band_err)
        moved++;
      clocks(1);
    end
    expect_that(moved == 0, $sformatf("%s: outputs moved on %0d of %0d clocks", what, moved, count));
  endtask

  task automatic wake(input string what);
    EN_REQ = 1'b1;
    clocks(1);
    expect_that(EN === 1'b1, {what, ": EN did not rise on the edge that saw EN_REQ"});
    ready_after(64, what);
  endtask

  task automatic sleep(input string what);
    EN_REQ = 1'b0;
    clocks(1);
    expect_that(READY === 1'b0, {what, ": READY still high on the edge that saw EN_REQ low"});
    expect_that(EN === 1'b1, {what, ": EN fell on the edge that saw EN_REQ low"});
    clocks(1);
    expect_that(EN === 1'b0, {what, ": EN still high a clock after EN_REQ fell"});
  endtask

  // READY falls on the request edge, BAND moves on the next
  task automatic change_band(input logic [1:0] code, input string what);
    logic [1:0] from_band;
    from_band = BAND;
    BAND_REQ = code;
    clocks(1);
    expect_that(READY === 1'b0, {what, ": READY still high on the edge that saw the request"});
    expect_that(BAND === from_band, {what, ": BAND moved on the request edge"});
    expect_that(BAND_ERR === 1'b0, {what, ": BAND_ERR set by a legal request"});
    clocks(1);
    expect_that(BAND === code, {what, ": BAND did not move one clock after the request"});
    expect_that(READY === 1'b0, {what, ": READY high as BAND moved"});
  endtask

  // asserted and released between edges
  task automatic pulse_reset(input int hold_clocks);
    #4 RST_N = 1'b0;
    resets += counting;
    if (hold_clocks > 0)
      clocks(hold_clocks);
    #6 RST_N = 1'b1;
  endtask

  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic random_run(input int count);
    int en_rate, band_rate;
    for (int k = 0; k < count; k++) begin
      // one change in 2, 8, 32, 128 or 512 clocks, drawn afresh every 2000 clocks
      if (k % 2000 == 0) begin
        en_rate = 2 << (2 * random_below(5));
        band_rate = 2 << (2 * random_below(5));
      end
      clocks(1);
      if (random_below(en_rate) == 0)
        EN_REQ = !EN_REQ;
      if (random_below(band_rate) == 0)
        BAND_REQ = random_below(8) == 0 ? 2'd3 : 2'(random_below(3));
      if (random_below(10000) == 0)
        pulse_reset(random_below(3));
    end
  endtask

  initial begin
    #1 RST_N = 1'b0;
    clocks(3);
    #6 RST_N = 1'b1;
    clocks(4);

    // wake-up and band change from ready
    wake("wake-up");
    change_band(2'd1, "band change");
    ready_after(BAND_CLOCKS, "band change");

    // refused code, then the current band again: no move, no wait
    BAND_REQ = 2'd3;
    clocks(1);
    expect_that(BAND_ERR === 1'b1, "code 3: BAND_ERR not set");
    steady(10, 2'd1, 1'b1, "code 3");
    BAND_REQ = 2'd1;
    clocks(1);
    expect_that(BAND_ERR === 1'b0, "code 3: BAND_ERR not cleared by the current band");
    steady(10, 2'd1, 1'b0, "request of the current band");

    // refused code cleared by a new band
    BAND_REQ = 2'd3;
    clocks(3);
    change_band(2'd2, "band change after code 3");
    ready_after(BAND_CLOCKS, "band change after code 3");

    // band change early in the wake-up wait: READY waits for the wake-up
    sleep("sleep");
    clocks(5);
    EN_REQ = 1'b1;
    clocks(20);
    change_band(2'd0, "band change in the wake-up wait");
    ready_after(43, "band change in the wake-up wait");

    // band change at the end of the wake-up wait: READY waits the band hold-off after BAND
    sleep("sleep");
    clocks(5);
    EN_REQ = 1'b1;
    clocks(62);
    change_band(2'd2, "band change at the end of the wake-up wait");
    ready_after(BAND_CLOCKS, "band change at the end of the wake-up wait");

    // EN_REQ low in the wake-up wait, then a fresh wake-up
    sleep("sleep");
    clocks(3);
    EN_REQ = 1'b1;
    clocks(30);
    sleep("EN_REQ low in the wake-up wait");
    clocks(2);
    wake("wake-up after a cut wait");

    // EN_REQ low in the band wait
    change_band(2'd1, "band change before EN_REQ low");
    clocks(1);
    sleep("EN_REQ low in the band wait");
    expect_that(READY === 1'b0, "EN_REQ low in the band wait: READY high");
    wake("wake-up after the band wait");

    // EN_REQ low for one clock: EN holds, the wait starts again
    EN_REQ = 1'b0;
    clocks(1);
    expect_that(READY === 1'b0, "one clock low: READY still high");
    EN_REQ = 1'b1;
    clocks(1);
    expect_that(EN === 1'b1, "one clock low: EN fell");
    ready_after(64, "one clock low");

    // EN_REQ falls while BAND is in flight
    BAND_REQ = 2'd0;
    clocks(1);
    expect_that(READY === 1'b0, "EN_REQ low in flight: READY high on the request edge");
    EN_REQ = 1'b0;
    clocks(1);
    expect_that(BAND === 2'd0 && EN === 1'b1, "EN_REQ low in flight: BAND did not move with EN high");
    clocks(1);
    expect_that(EN === 1'b0, "EN_REQ low in flight: EN still high");
    wake("wake-up after EN_REQ low in flight");

    // EN_REQ falls on the request edge
    BAND_REQ = 2'd2;
    EN_REQ = 1'b0;
    clocks(1);
    expect_that(READY === 1'b0 && EN === 1'b1 && BAND === 2'd0, "EN_REQ low with a request: wrong outputs on the request edge");
    clocks(1);
    expect_that(EN === 1'b0 && BAND === 2'd2, "EN_REQ low with a request: BAND did not move as EN fell");
    wake("wake-up after EN_REQ low with a request");

    // a second request while BAND is in flight
    BAND_REQ = 2'd1;
    clocks(1);
    BAND_REQ = 2'd0;
    for (int k = 0; k < 8 && BAND !== 2'd0; k++) begin
      expect_that(READY === 1'b0, "second request in flight: READY high before BAND settled");
      clocks(1);
    end
    expect_that(BAND === 2'd0, "second request in flight: BAND did not reach the second request");
    ready_after(BAND_CLOCKS, "second request in flight");

    // code 3 while BAND is in flight: the move lands, the code is refused
    BAND_REQ = 2'd2;
    clocks(1);
    BAND_REQ = 2'd3;
    clocks(1);
    expect_that(BAND === 2'd2 && BAND_ERR === 1'b1, "code 3 in flight: BAND did not land or BAND_ERR not set");
    ready_after(BAND_CLOCKS, "code 3 in flight");

    // reset in the wake-up wait, asserted between edges and released through two flops
    sleep("sleep before reset");
    BAND_REQ = 2'd1;
    EN_REQ = 1'b1;
    clocks(30);
    #4 RST_N = 1'b0;
    #1 expect_that({EN, BAND, READY, BAND_ERR} === 5'b0, "reset: outputs not cleared between edges");
    check("EN at reset", EN, model_en);
    check("BAND at reset", BAND, model_band);
    check("READY at reset", READY, model_ready);
    check("BAND_ERR at reset", BAND_ERR, model_band_err);
    clocks(2);
    #5 RST_N = 1'b1;
    clocks(2);
    expect_that(EN === 1'b0, "reset: EN rose within two clocks of release");
    clocks(1);
    expect_that(EN === 1'b1, "reset: EN not high on the third clock after release");
    clocks(1);
    expect_that(BAND === 2'd1, "reset: BAND did not move to the request after release");
    ready_after(63, "wake-up after reset");

    // seeded random run
    counting = 1'b1;
    random_run(RANDOM_CLOCKS);
    counting = 1'b0;
    $display("random run: %0d clocks, seed %0d, %0d READY rises, %0d band moves with EN high, %0d refusals, %0d resets",
             RANDOM_CLOCKS, SEED, ready_rises, band_moves, refusals, resets);
    expect_that(ready_rises >= 120 && band_moves >= 1400 && refusals >= 500 && resets >= 5,
                "random run: the stimulus reached too few events");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2 * HALF_PERIOD * MAX_CLOCKS);
    $fatal(1, "ctrl_tb: ended early at clock %0d, the cases did not finish", clock);
  end

endmodule

`default_nettype wire
