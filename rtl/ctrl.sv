`default_nettype none

module ctrl (
  input  wire       CLK,
  input  wire       RST_N,
  input  wire       EN_REQ,
  input  wire [1:0] BAND_REQ,
  output wire       EN,
  output wire [1:0] BAND,
  output wire       READY,
  output wire       BAND_ERR
);

  localparam logic [6:0] WAKE_WAIT = 7'd64;
  localparam logic [6:0] BAND_WAIT = 7'd16;

  // reset asserted at once, released on a clock edge
  logic rst_meta, rst_n_sync;
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      rst_meta   <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_n_sync <= rst_meta;
    end
  end

  logic       en_q, en_req_q, ready_q, band_err_q, moving_q;
  logic [1:0] band_q, target_q;
  logic [6:0] count_q;

  // requests
  wire en_rise      = EN_REQ && !en_req_q;
  wire band_legal   = BAND_REQ != 2'd3;
  wire band_refused = !band_legal;
  wire band_change  = band_legal && !moving_q && BAND_REQ != band_q;

  // hold-off counter: the larger of what remains and the new wait
  logic [6:0] count_left, count_next;
  always_comb begin
    count_left = (count_q != 7'd0) ? count_q - 7'd1 : 7'd0;
    count_next = count_left;
    if (en_rise && count_next < WAKE_WAIT)
      count_next = WAKE_WAIT;
    if (moving_q && count_next < BAND_WAIT)
      count_next = BAND_WAIT;
  end

  // EN falls one clock after EN_REQ, READY with it at once
  wire en_next    = EN_REQ || en_req_q;
  wire ready_next = EN_REQ && en_next && count_next == 7'd0 && !band_change && !moving_q;

  always_ff @(posedge CLK or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      en_q       <= 1'b0;
      en_req_q   <= 1'b0;
      ready_q    <= 1'b0;
      band_err_q <= 1'b0;
      moving_q   <= 1'b0;
      band_q     <= 2'd0;
      target_q   <= 2'd0;
      count_q    <= 7'd0;
    end else begin
      en_req_q <= EN_REQ;
      en_q     <= en_next;
      ready_q  <= ready_next;
      count_q  <= count_next;

      // READY drops on the request, BAND moves one clock later
      if (band_change) begin
        moving_q <= 1'b1;
        target_q <= BAND_REQ;
      end else if (moving_q) begin
        moving_q <= 1'b0;
        band_q   <= target_q;
      end

      if (band_refused)
        band_err_q <= 1'b1;
      else
        band_err_q <= 1'b0;
    end
  end

  assign EN       = en_q;
  assign BAND     = band_q;
  assign READY    = ready_q;
  assign BAND_ERR = band_err_q;

endmodule

`default_nettype wire
