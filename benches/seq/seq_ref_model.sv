`timescale 1ns / 1ps

// Reference model of the sequencer, written from the state table of "Komet-Rx
// architecture" (sections Sequencer, Power-down and Wake-up), not from the RTL.
// It runs on the free clock: while the real design has its clock gated off nothing in it
// may change, so a model that steps on every edge must agree with it cycle for cycle.
//
//   state      bias_en pchg rx_on tx_on ready   leaves on
//   SLEEP         0     0    0     0     0      rx_req, tx_req
//   PRECHARGE     1     1    1     0     0      count done (PRECHARGE_COUNT cycles), rx_req low, tx_req
//   RECEIVE       1     0    1     0     1      rx_req low, tx_req
//   TRANSMIT      0     0    0     1     1      tx_req low (to PRECHARGE if rx_req, else SLEEP)
//
// Timing taken from the same sections:
// - each request passes a two-stage synchroniser; the state changes at the edge after it;
// - tx_req has priority everywhere;
// - every entry to RECEIVE passes through PRECHARGE, which lasts PRECHARGE_COUNT cycles;
// - outputs are registered with the state;
// - break-before-make: the arm that turns on waits one cycle on every entry to TRANSMIT
//   and on the entry to PRECHARGE from TRANSMIT; ready rises with a settled arm;
// - asynchronous start: in SLEEP (settled for a full cycle, so an arm that just went off
//   stays off a cycle) rx_req without tx_req raises bias_en, pchg and rx_on at once;
// - reset: asynchronous assertion, all outputs low; release through two clock edges.
module seq_ref_model #(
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

  localparam int M_SLEEP = 0, M_PRECHARGE = 1, M_RECEIVE = 2, M_TRANSMIT = 3;

  int state = M_SLEEP;       // before the first reset the bench does not compare
  int came_from = M_SLEEP;   // the state before the last change
  bit fresh = 1'b0;          // first cycle after a change of state
  int pre_cycles = 0;        // cycles spent in PRECHARGE, the present one included
  bit rx_s1 = 1'b0, rx_s2 = 1'b0, tx_s1 = 1'b0, tx_s2 = 1'b0;
  int release_edges = 0;     // rising edges since the release of reset, two needed
  bit live;

  assign live = (rst_n === 1'b1) && release_edges >= 2;

  // asleep and with nothing pending: the bench expects no edge on the gated clock
  // from the second such cycle on
  function automatic bit asleep();
    return live && state == M_SLEEP && !rx_s1 && !rx_s2 && !tx_s1 && !tx_s2;
  endfunction

  always @(posedge clk or negedge rst_n) begin : step
    int nxt;
    if (!rst_n) begin
      state         <= M_SLEEP;
      came_from     <= M_SLEEP;
      fresh         <= 1'b0;
      pre_cycles    <= 0;
      rx_s1         <= 1'b0;
      rx_s2         <= 1'b0;
      tx_s1         <= 1'b0;
      tx_s2         <= 1'b0;
      release_edges <= 0;
    end else if (release_edges < 2) begin
      release_edges <= release_edges + 1;
    end else begin
      rx_s1 <= rx_req;
      rx_s2 <= rx_s1;
      tx_s1 <= tx_req;
      tx_s2 <= tx_s1;
      nxt = state;
      case (state)
        M_SLEEP:
          if (tx_s2)      nxt = M_TRANSMIT;
          else if (rx_s2) nxt = M_PRECHARGE;
        M_PRECHARGE:
          if (tx_s2)                              nxt = M_TRANSMIT;
          else if (!rx_s2)                        nxt = M_SLEEP;
          else if (pre_cycles >= PRECHARGE_COUNT) nxt = M_RECEIVE;
        M_RECEIVE:
          if (tx_s2)       nxt = M_TRANSMIT;
          else if (!rx_s2) nxt = M_SLEEP;
        M_TRANSMIT:
          if (!tx_s2) nxt = rx_s2 ? M_PRECHARGE : M_SLEEP;
        default: nxt = M_SLEEP;
      endcase
      fresh      <= nxt != state;
      came_from  <= state;
      pre_cycles <= nxt != M_PRECHARGE ? 0 : state == M_PRECHARGE ? pre_cycles + 1 : 1;
      state      <= nxt;
    end
  end

  always @* begin
    bias_en = 1'b0;
    pchg    = 1'b0;
    rx_on   = 1'b0;
    tx_on   = 1'b0;
    ready   = 1'b0;
    if (live) begin
      case (state)
        M_SLEEP:
          if (!fresh && rx_req === 1'b1 && tx_req === 1'b0) begin
            bias_en = 1'b1;
            pchg    = 1'b1;
            rx_on   = 1'b1;
          end
        M_PRECHARGE: begin
          bias_en = 1'b1;
          pchg    = 1'b1;
          rx_on   = !(fresh && came_from == M_TRANSMIT);
        end
        M_RECEIVE: begin
          bias_en = 1'b1;
          rx_on   = 1'b1;
          ready   = 1'b1;
        end
        M_TRANSMIT: begin
          tx_on = !fresh;
          ready = !fresh;
        end
        default: ;
      endcase
    end
  end

endmodule
