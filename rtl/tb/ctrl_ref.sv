`default_nettype none

module ctrl_ref (
  input  wire        CLK,
  input  wire        RST_N,
  input  wire        EN_REQ,
  input  wire  [1:0] BAND_REQ,
  output logic       EN,
  output logic [1:0] BAND,
  output logic       READY,
  output logic       BAND_ERR
);

  localparam int WAKE_CLOCKS = 64;
  localparam int BAND_CLOCKS = 16;

  int edges_since_release;
  bit asked;
  int next_band;
  int hold;

  function automatic int larger(input int a, input int b);
    return a > b ? a : b;
  endfunction

  // outputs change on the clock edge only, so the testbench reads them between edges
  always @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      edges_since_release = 0;
      asked = 0;
      next_band = -1;
      hold = 0;
      EN = 0;
      BAND = 0;
      READY = 0;
      BAND_ERR = 0;
    end else if (edges_since_release < 2) begin
      // two-flop release: the third edge after RST_N rises is the first active one
      edges_since_release++;
    end else begin
      hold = larger(hold - 1, 0);

      // band request
      if (next_band >= 0) begin
        BAND = 2'(next_band);
        next_band = -1;
        hold = larger(hold, BAND_CLOCKS);
      end else if (BAND_REQ != 2'd3 && BAND_REQ != BAND) begin
        next_band = BAND_REQ;
      end

      // wake-up
      if (EN_REQ && !asked)
        hold = larger(hold, WAKE_CLOCKS);

      EN = EN_REQ || asked;
      READY = EN_REQ && hold == 0 && next_band < 0;
      BAND_ERR = BAND_REQ == 2'd3;
      asked = EN_REQ;
    end
  end

endmodule

`default_nettype wire
