`timescale 1ns / 1ps

// One sequencer (rtl/komet_rx_seq.sv) beside its reference model, with the checks that run
// all the time. Every failed check prints one line "FAIL <time> ns <harness>: <what>" and
// adds one to failures.
module seq_harness #(
  parameter int unsigned PRECHARGE_COUNT = 2,
  parameter NAME = "count2"
) (
  input logic clk,
  input logic rst_n,
  input logic rx_req,
  input logic tx_req,
  input bit   checking   // set by the bench from the first assertion of reset on
);

  localparam realtime T = 4.0;       // clock period, ns
  localparam realtime EPS = 0.0005;  // below the 1 ps resolution
  localparam logic [1:0] S_SLEEP = 2'd0, S_PRECHARGE = 2'd1, S_RECEIVE = 2'd2, S_TRANSMIT = 2'd3;

  logic bias_en, pchg, rx_on, tx_on, ready;
  logic m_bias_en, m_pchg, m_rx_on, m_tx_on, m_ready;

  komet_rx_seq #(.PRECHARGE_COUNT(PRECHARGE_COUNT)) dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .rx_req (rx_req),
    .tx_req (tx_req),
    .bias_en(bias_en),
    .pchg   (pchg),
    .rx_on  (rx_on),
    .tx_on  (tx_on),
    .ready  (ready)
  );

  seq_ref_model #(.PRECHARGE_COUNT(PRECHARGE_COUNT)) model (
    .clk    (clk),
    .rst_n  (rst_n),
    .rx_req (rx_req),
    .tx_req (tx_req),
    .bias_en(m_bias_en),
    .pchg   (m_pchg),
    .rx_on  (m_rx_on),
    .tx_on  (m_tx_on),
    .ready  (m_ready)
  );

  wire gated_clk = dut.gated_clk;
  wire [1:0] dut_state = dut.state;

  int failures = 0;
  int compares = 0;
  int gated_edges = 0;        // every rising edge of the gated clock
  int sleep_cycles = 0;       // clock cycles counted as settled SLEEP
  int sleep_edges = 0;        // gated clock edges in those cycles
  int receive_entries = 0;
  int transmit_entries = 0;
  int arm_changes = 0;        // RECEIVE <-> TRANSMIT changes seen on the arms

  task automatic fail(input string what);
    failures++;
    $display("FAIL %.3f ns %s: %s", $realtime, NAME, what);
  endtask

  function automatic string outs(input logic b, p, r, t, y);
    return $sformatf("bias_en=%b pchg=%b rx_on=%b tx_on=%b ready=%b", b, p, r, t, y);
  endfunction

  // the outputs against the model
  task automatic compare(input string when);
    compares++;
    if ({bias_en, pchg, rx_on, tx_on, ready} !== {m_bias_en, m_pchg, m_rx_on, m_tx_on, m_ready})
      fail($sformatf("%s: outputs %s, model %s (model state %0d)", when,
                     outs(bias_en, pchg, rx_on, tx_on, ready),
                     outs(m_bias_en, m_pchg, m_rx_on, m_tx_on, m_ready), model.state));
  endtask

  // each cycle at the falling edge and 100 ps after the rising edge, and 10 ps after each
  // change of a request or of reset (the bench keeps its changes off these instants)
  always @(negedge clk) if (checking) compare("mid-cycle");
  always @(posedge clk) if (checking) begin
    #0.1;
    compare("after the edge");
  end
  always @(rx_req or tx_req or rst_n) if (checking) begin
    #0.01;
    compare("after an input change");
  end

  // outputs low at once under reset
  always @(negedge rst_n) if (checking) begin
    #0.001;
    if ({bias_en, pchg, rx_on, tx_on, ready} !== 5'b0)
      fail($sformatf("1 ps after reset asserted: %s", outs(bias_en, pchg, rx_on, tx_on, ready)));
  end
  always @(bias_en or pchg or rx_on or tx_on or ready)
    if (checking && rst_n === 1'b0 && {bias_en, pchg, rx_on, tx_on, ready} !== 5'b0)
      fail($sformatf("output changed under reset: %s", outs(bias_en, pchg, rx_on, tx_on, ready)));

  // break-before-make: never both arms on, not even for a delta cycle, and the arm that
  // turns on finds the other one off for at least a whole cycle
  realtime rx_off_at = -1.0e9, tx_off_at = -1.0e9;
  bit rx_was_on = 1'b0, tx_was_on = 1'b0;
  always @(rx_on or tx_on) if (checking && rx_on === 1'b1 && tx_on === 1'b1)
    fail("rx_on and tx_on high together");
  always @(negedge rx_on) if (checking && rx_was_on) rx_off_at = $realtime;
  always @(negedge tx_on) if (checking && tx_was_on) tx_off_at = $realtime;
  always @(posedge rx_on) if (checking) begin
    rx_was_on = 1'b1;
    if (tx_was_on && $realtime - tx_off_at < 1.0e8) begin
      if ($realtime - tx_off_at < T - EPS)
        fail($sformatf("rx_on rose %.3f ns after tx_on fell, less than one cycle", $realtime - tx_off_at));
      else if ($realtime - tx_off_at < 2 * T - EPS)
        arm_changes++;
    end
  end
  always @(posedge tx_on) if (checking) begin
    tx_was_on = 1'b1;
    if (rx_was_on && $realtime - rx_off_at < 1.0e8) begin
      if ($realtime - rx_off_at < T - EPS)
        fail($sformatf("tx_on rose %.3f ns after rx_on fell, less than one cycle", $realtime - rx_off_at));
      else if ($realtime - rx_off_at < 2 * T - EPS)
        arm_changes++;
    end
  end
  always @(negedge rst_n) begin
    rx_was_on = 1'b0;
    tx_was_on = 1'b0;
  end

  // the gated clock: a rising edge only with a rising edge of the clock (the gate opens
  // and closes while the clock is high or by making the low phase shorter), never a high
  // pulse shorter than the clock's, never unknown once reset has been asserted
  realtime gated_rose_at = -1.0e9;
  always @(posedge gated_clk) begin
    gated_edges++;
    if (checking && clk !== 1'b1)
      fail("gated clock rose while the clock was low (glitch on the gated clock)");
    gated_rose_at = $realtime;
  end
  always @(negedge gated_clk) if (checking && $realtime - gated_rose_at < T / 2 - EPS)
    fail($sformatf("gated clock high for %.3f ns, less than the clock's high phase",
                   $realtime - gated_rose_at));
  always @(gated_clk) if (checking && gated_clk !== 1'b0 && gated_clk !== 1'b1)
    fail("gated clock unknown");

  // settled SLEEP: the model asleep with nothing pending at this edge and at the last one,
  // and no request since; the gate must then stay shut
  int quiet = 0;
  bit activity = 1'b0;
  int edges_at_negedge = 0;
  always @(rx_req or tx_req or rst_n) activity = 1'b1;
  always @(posedge clk) begin
    if (model.asleep() && !activity && rx_req === 1'b0 && tx_req === 1'b0) quiet++;
    else quiet = 0;
    activity = 1'b0;
  end
  always @(negedge clk) begin
    if (checking && quiet >= 2) begin
      sleep_cycles++;
      if (gated_edges != edges_at_negedge) begin
        sleep_edges += gated_edges - edges_at_negedge;
        fail($sformatf("%0d gated clock edge(s) in a settled SLEEP cycle", gated_edges - edges_at_negedge));
      end
    end
    edges_at_negedge = gated_edges;
  end

  // every entry to RECEIVE comes from PRECHARGE, which lasted exactly the count; sampled
  // mid-cycle from the design's own state register
  logic [1:0] last_state = S_SLEEP;
  int pre_run = 0;
  always @(negedge clk) if (checking) begin
    if (dut_state === S_RECEIVE && last_state !== S_RECEIVE) begin
      receive_entries++;
      if (last_state !== S_PRECHARGE)
        fail($sformatf("RECEIVE entered from state %0d, not from PRECHARGE", last_state));
      else if (pre_run != PRECHARGE_COUNT)
        fail($sformatf("precharge lasted %0d cycles before RECEIVE, the count is %0d", pre_run, PRECHARGE_COUNT));
    end
    if (dut_state === S_TRANSMIT && last_state !== S_TRANSMIT) transmit_entries++;
    if (dut_state === S_PRECHARGE) pre_run = last_state === S_PRECHARGE ? pre_run + 1 : 1;
    else pre_run = 0;
    last_state = dut_state;
  end

  // outputs never unknown once reset has been released
  always @(bias_en or pchg or rx_on or tx_on or ready)
    if (checking && rst_n === 1'b1 && ^{bias_en, pchg, rx_on, tx_on, ready} === 1'bx)
      fail($sformatf("unknown output: %s", outs(bias_en, pchg, rx_on, tx_on, ready)));

  // ---------------------------------------------------------------------------------------
  // for the directed cases of the bench

  realtime bias_rose_at = -1.0e9, pchg_rose_at = -1.0e9, rx_rose_at = -1.0e9;
  realtime pchg_fell_at = -1.0e9, ready_rose_at = -1.0e9;
  int out_changes = 0, receive_side_rises = 0;
  always @(posedge bias_en) begin bias_rose_at = $realtime; receive_side_rises++; end
  always @(posedge pchg)    begin pchg_rose_at = $realtime; receive_side_rises++; end
  always @(posedge rx_on)   begin rx_rose_at = $realtime;   receive_side_rises++; end
  always @(negedge pchg)    pchg_fell_at = $realtime;
  always @(posedge ready)   ready_rose_at = $realtime;
  always @(bias_en or pchg or rx_on or tx_on or ready) out_changes++;

  function automatic logic [4:0] outputs();
    return {bias_en, pchg, rx_on, tx_on, ready};
  endfunction

  task automatic expect_outputs(input logic [4:0] want, input string when);
    if (outputs() !== want)
      fail($sformatf("%s: %s, expected %s", when, outs(bias_en, pchg, rx_on, tx_on, ready),
                     outs(want[4], want[3], want[2], want[1], want[0])));
  endtask

  task automatic expect_state(input logic [1:0] want, input string when);
    if (dut_state !== want) fail($sformatf("%s: state %0d, expected %0d", when, dut_state, want));
  endtask

  // wait, at most max_cycles rising edges, for the state register to hold want
  task automatic wait_for_state(input logic [1:0] want, input int max_cycles, input string when);
    int n;
    n = 0;
    while (dut_state !== want && n < max_cycles) begin
      @(posedge clk);
      #0.001;
      n++;
    end
    if (dut_state !== want)
      fail($sformatf("%s: state %0d after %0d cycles, expected %0d", when, dut_state, max_cycles, want));
  endtask

  int edges_mark = 0, changes_mark = 0, receive_side_mark = 0, receive_entries_mark = 0;
  task automatic mark_edges();
    edges_mark = gated_edges;
  endtask
  task automatic expect_no_edges_since_mark(input string when);
    if (gated_edges != edges_mark)
      fail($sformatf("%s: %0d edge(s) of the gated clock, expected none", when, gated_edges - edges_mark));
  endtask
  task automatic mark_changes();
    changes_mark = out_changes;
  endtask
  task automatic expect_no_changes_since_mark(input string when);
    if (out_changes != changes_mark)
      fail($sformatf("%s: outputs changed %0d time(s), expected steady", when, out_changes - changes_mark));
  endtask
  task automatic mark_receive_side();
    receive_side_mark = receive_side_rises;
  endtask
  task automatic expect_receive_side_quiet(input string when);
    if (receive_side_rises != receive_side_mark)
      fail($sformatf("%s: bias_en, pchg or rx_on rose %0d time(s), expected to stay low", when,
                     receive_side_rises - receive_side_mark));
  endtask
  task automatic mark_receive_entries();
    receive_entries_mark = receive_entries;
  endtask
  task automatic expect_no_receive_entry(input string when);
    if (receive_entries != receive_entries_mark)
      fail($sformatf("%s: RECEIVE entered, expected not", when));
  endtask

  // rx_req rose at t0 in a settled SLEEP and was held; e1 is the first rising edge after t0.
  // bias_en, pchg and rx_on rise at t0; after two synchroniser edges the state is
  // PRECHARGE at the third, for PRECHARGE_COUNT cycles, so pchg falls and ready rises at
  // e1 + (2 + PRECHARGE_COUNT) cycles.
  task automatic expect_receive_timing(input realtime t0, input realtime e1);
    realtime want;
    want = e1 + (2 + PRECHARGE_COUNT) * T;
    if (bias_rose_at < t0 - EPS || bias_rose_at > t0 + EPS ||
        pchg_rose_at < t0 - EPS || pchg_rose_at > t0 + EPS ||
        rx_rose_at < t0 - EPS || rx_rose_at > t0 + EPS)
      fail($sformatf("asynchronous start: bias_en, pchg, rx_on rose at %.3f, %.3f, %.3f ns, rx_req at %.3f ns",
                     bias_rose_at, pchg_rose_at, rx_rose_at, t0));
    if (pchg_fell_at < want - EPS || pchg_fell_at > want + EPS)
      fail($sformatf("pchg fell at %.3f ns, expected %.3f ns (%0d synchroniser cycles and a count of %0d from the edge at %.3f ns)",
                     pchg_fell_at, want, 2, PRECHARGE_COUNT, e1));
    if (ready_rose_at < want - EPS || ready_rose_at > want + EPS)
      fail($sformatf("ready rose at %.3f ns, expected %.3f ns", ready_rose_at, want));
  endtask

  task automatic summary();
    $display("info: %s: %0d comparisons, %0d RECEIVE entries, %0d TRANSMIT entries, %0d arm changes, %0d gated clock edges, %0d of them in %0d settled SLEEP cycles, %0d failures",
             NAME, compares, receive_entries, transmit_entries, arm_changes, gated_edges, sleep_edges,
             sleep_cycles, failures);
  endtask

endmodule
