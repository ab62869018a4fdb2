`timescale 1ns / 1ps

module komet_rx_seq #(
  parameter int unsigned PRECHARGE_COUNT = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic rx_req,
  input  logic tx_req,
  output logic bias_en,
  output logic pchg,
  output logic rx_on,
  output logic tx_on,
  output logic ready
);

  if (PRECHARGE_COUNT < 1 || PRECHARGE_COUNT > 7) begin : g_count_range
    $error("PRECHARGE_COUNT must lie from 1 to 7");
  end

  typedef enum logic [1:0] {
    SLEEP     = 2'd0,
    PRECHARGE = 2'd1,
    RECEIVE   = 2'd2,
    TRANSMIT  = 2'd3
  } state_t;

  state_t state, next_state;
  logic [1:0] reset_sync;
  logic [1:0] rx_sync, tx_sync;
  logic [2:0] count;
  logic idle_q;
  logic bias_q, pchg_q, rx_q, tx_q, ready_q;
  logic reset_done_n, rx_seen, tx_seen, rx_start;
  logic clock_on, gated_clk;
  logic no_req, req_held_n;

  assign reset_done_n = reset_sync[1];
  assign rx_seen = rx_sync[1];
  assign tx_seen = tx_sync[1];

  // static clock gate
  // The gated clock rests high, so a request that opens it never makes a short high
  // pulse, and it closes only just after a rising edge. In SLEEP no clock pin toggles.
  // A request holds the gate open through req_held_n until the first rising edge after it
  // has gone, so a request that ends before an edge (shorter than the clock's low phase)
  // can't close the gate while the clock is low, which would make a rising edge of its own.
  assign clock_on = rx_req | tx_req | ~req_held_n | (state != SLEEP) | ~idle_q | (|rx_sync) | (|tx_sync) | ~reset_done_n;
  komet_rx_clock_gate clock_gate (
    .clk      (clk),
    .enable   (clock_on),
    .gated_clk(gated_clk)
  );

  // request hold for the clock gate: cleared at once by a request, set again by the first
  // gated rising edge without one
  assign no_req = ~(rx_req | tx_req);
  always_ff @(posedge gated_clk or negedge no_req) begin
    if (!no_req) req_held_n <= 1'b0;
    else         req_held_n <= 1'b1;
  end

  // reset, asserted at once, released on the gated clock
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  // request synchronisers
  always_ff @(posedge gated_clk or negedge reset_done_n) begin
    if (!reset_done_n) begin
      rx_sync <= 2'b00;
      tx_sync <= 2'b00;
    end else begin
      rx_sync <= {rx_sync[0], rx_req};
      tx_sync <= {tx_sync[0], tx_req};
    end
  end

  // next state, transmit first
  always_comb begin
    next_state = state;
    unique case (state)
      SLEEP:
        if (tx_seen)      next_state = TRANSMIT;
        else if (rx_seen) next_state = PRECHARGE;
      PRECHARGE:
        if (tx_seen)                           next_state = TRANSMIT;
        else if (!rx_seen)                     next_state = SLEEP;
        else if (count == PRECHARGE_COUNT - 1) next_state = RECEIVE;
      RECEIVE:
        if (tx_seen)       next_state = TRANSMIT;
        else if (!rx_seen) next_state = SLEEP;
      TRANSMIT:
        if (!tx_seen && rx_seen)  next_state = PRECHARGE;
        else if (!tx_seen) next_state = SLEEP;
    endcase
  end

  always_ff @(posedge gated_clk or negedge reset_done_n) begin
    if (!reset_done_n) begin
      state <= SLEEP;
      count <= '0;
      idle_q <= 1'b1;
    end else begin
      state <= next_state;
      count <= (state == PRECHARGE && next_state == PRECHARGE) ? count + 3'd1 : 3'd0;
      idle_q <= (state == SLEEP);
    end
  end

  // registered outputs
  // Entering TRANSMIT, and entering PRECHARGE from TRANSMIT, the arm that turns on
  // waits one cycle, so both series arms are off for that cycle.
  always_ff @(posedge gated_clk or negedge reset_done_n) begin
    if (!reset_done_n) begin
      bias_q  <= 1'b0;
      pchg_q  <= 1'b0;
      rx_q    <= 1'b0;
      tx_q    <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      bias_q  <= next_state == PRECHARGE || next_state == RECEIVE;
      pchg_q  <= next_state == PRECHARGE;
      rx_q    <= (next_state == PRECHARGE || next_state == RECEIVE) && state != TRANSMIT;
      tx_q    <= next_state == TRANSMIT && state == TRANSMIT;
      ready_q <= next_state == RECEIVE || (next_state == TRANSMIT && state == TRANSMIT);
    end
  end

  // asynchronous start of a receive slot from SLEEP
  // idle_q falls one cycle after the registered outputs rise, so the hand-over is glitch-free.
  // idle_q also lags a change from SLEEP to TRANSMIT, so that state blocks the start:
  // TRANSMIT keeps bias_en, pchg and rx_on low from its first cycle on.
  assign rx_start = rx_req & ~tx_req & idle_q & (state != TRANSMIT) & reset_done_n;

  assign bias_en = bias_q | rx_start;
  assign pchg    = pchg_q | rx_start;
  assign rx_on   = rx_q | rx_start;
  assign tx_on   = tx_q;
  assign ready   = ready_q;

endmodule

// static clock gate, one kit cell after synthesis so that no logic is merged into it
module komet_rx_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_nand2b_1 gate (
    .A_N(clk),
    .B  (enable),
    .Y  (gated_clk)
  );
`else
  assign gated_clk = clk | ~enable;
`endif

endmodule
