`timescale 1ns / 1ps

// seq_reset: reset asserted mid-sequence, with requests active and the clock running, then
// released; every output of rtl/komet_rx_seq.sv must be known (0 or 1) from the release on.
// The registers start unknown (x) in simulation, so the first reset is the one that clears
// them. Three sequencers (PRECHARGE_COUNT 2, 1, 7) take the same stimulus.
//
// After each release every output is sampled 1 ps after the release (before any gated
// clock edge), then at each falling clock edge and 100 ps after each rising edge for
// WINDOW cycles, and at each change of an output in that stretch; under reset, 1 ps after
// the assertion and 1 ps before the release (stricter than the release alone). Each unknown sample
// prints "UNKNOWN <time> ns <sequencer> <output>=<value>: <when>". A stimulus that can't
// reach the state it wants to reset in prints "error: ...". The last line is
// "unknown_outputs = N".
module seq_reset;

  localparam realtime T = 4.0;
  localparam int WINDOW = 40;
  localparam logic [1:0] S_SLEEP = 2'd0, S_PRECHARGE = 2'd1, S_RECEIVE = 2'd2, S_TRANSMIT = 2'd3;

  logic clk = 1'b0, rst_n = 1'b1, rx_req = 1'b0, tx_req = 1'b0;
  always #(T / 2) clk = ~clk;  // rising edges at 2, 6, 10 ... ns

  logic [4:0] out2, out1, out7;  // {bias_en, pchg, rx_on, tx_on, ready}
  komet_rx_seq #(.PRECHARGE_COUNT(2)) dut2 (
    .clk(clk), .rst_n(rst_n), .rx_req(rx_req), .tx_req(tx_req),
    .bias_en(out2[4]), .pchg(out2[3]), .rx_on(out2[2]), .tx_on(out2[1]), .ready(out2[0]));
  komet_rx_seq #(.PRECHARGE_COUNT(1)) dut1 (
    .clk(clk), .rst_n(rst_n), .rx_req(rx_req), .tx_req(tx_req),
    .bias_en(out1[4]), .pchg(out1[3]), .rx_on(out1[2]), .tx_on(out1[1]), .ready(out1[0]));
  komet_rx_seq #(.PRECHARGE_COUNT(7)) dut7 (
    .clk(clk), .rst_n(rst_n), .rx_req(rx_req), .tx_req(tx_req),
    .bias_en(out7[4]), .pchg(out7[3]), .rx_on(out7[2]), .tx_on(out7[1]), .ready(out7[0]));

  int unknown = 0;
  int samples = 0;
  int errors = 0;
  int releases = 0;
  bit watching = 1'b0;  // inside a stretch after a release
  string what = "";

  function automatic string pin(input int i);
    case (i)
      4: return "bias_en";
      3: return "pchg";
      2: return "rx_on";
      1: return "tx_on";
      default: return "ready";
    endcase
  endfunction

  task automatic sample_one(input string name, input logic [4:0] o, input string when);
    for (int i = 4; i >= 0; i--) begin
      samples++;
      if (o[i] !== 1'b0 && o[i] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN %.3f ns %s %s=%b: %s, %s", $realtime, name, pin(i), o[i], what, when);
      end
    end
  endtask

  task automatic sample_all(input string when);
    sample_one("count2", out2, when);
    sample_one("count1", out1, when);
    sample_one("count7", out7, when);
  endtask

  task automatic error(input string msg);
    errors++;
    $display("error: %.3f ns %s: %s", $realtime, what, msg);
  endtask

  // every cycle of the stretch, and every change of an output in it
  always @(negedge clk) if (watching) sample_all("falling clock edge");
  always @(posedge clk) if (watching) begin
    #0.1;
    sample_all("100 ps after a rising clock edge");
  end
  always @(out2) if (watching) sample_one("count2", out2, "output change");
  always @(out1) if (watching) sample_one("count1", out1, "output change");
  always @(out7) if (watching) sample_one("count7", out7, "output change");

  task automatic after_edge(input realtime off);
    @(posedge clk);
    #(off);
  endtask

  // the state register of the project's sequencer, to time the reset in a given state
  task automatic wait_for_state(input logic [1:0] want, input int max_cycles);
    int n;
    n = 0;
    while (dut2.state !== want && n < max_cycles) begin
      @(posedge clk);
      #0.001;
      n++;
    end
    if (dut2.state !== want)
      error($sformatf("state %b after %0d cycles, wanted %0d", dut2.state, max_cycles, want));
  endtask

  // assert reset now, hold it to `off` ns after the hold-th rising edge (the requests take
  // their release values half-way), release it, then watch
  task automatic reset_and_watch(input int hold, input realtime off, input logic rx_at_release,
                                 input logic tx_at_release);
    rst_n = 1'b0;
    #0.001;
    sample_all("1 ps after reset asserted");
    repeat (hold) @(posedge clk);
    #(off / 2);
    rx_req = rx_at_release;
    tx_req = tx_at_release;
    #(off / 2 - 0.001);
    sample_all("1 ps before the release");
    #0.001;
    rst_n = 1'b1;
    releases++;
    watching = 1'b1;
    #0.001;
    sample_all("1 ps after the release, before any gated clock edge");
    repeat (WINDOW) @(posedge clk);
    #0.5;
    watching = 1'b0;
  endtask

  initial begin
    // power-up: registers unknown, clock running, a receive request active
    what = "power-up";
    #0.5;
    rx_req = 1'b1;
    #9.8;
    if (dut2.state !== 2'bxx)
      $display("info: state register before the first reset is %b, not unknown", dut2.state);
    else
      $display("info: state register before the first reset is %b", dut2.state);
    reset_and_watch(3, 1.3, 1'b1, 1'b0);

    // reset in PRECHARGE with rx_req held through the release
    what = "reset in PRECHARGE, rx_req held";
    rx_req = 1'b0;
    repeat (8) @(posedge clk);
    after_edge(0.7);
    rx_req = 1'b1;
    wait_for_state(S_PRECHARGE, 10);
    #1.2;
    reset_and_watch(2, 2.9, 1'b1, 1'b0);

    // reset in PRECHARGE, requests changing under reset, release 1 ps before an edge
    what = "reset in PRECHARGE, tx_req at release";
    rx_req = 1'b0;
    repeat (8) @(posedge clk);
    after_edge(0.7);
    rx_req = 1'b1;
    wait_for_state(S_PRECHARGE, 10);
    #2.5;
    reset_and_watch(3, 3.999, 1'b1, 1'b1);

    // reset in RECEIVE
    what = "reset in RECEIVE, rx_req held";
    tx_req = 1'b0;
    rx_req = 1'b1;
    wait_for_state(S_RECEIVE, 20);
    after_edge(3.1);
    reset_and_watch(4, 1.7, 1'b1, 1'b0);

    // reset in RECEIVE, released exactly on a rising clock edge
    what = "reset in RECEIVE, release on a clock edge";
    wait_for_state(S_RECEIVE, 20);
    after_edge(0.6);
    reset_and_watch(2, 4.0, 1'b1, 1'b0);

    // reset in TRANSMIT with both requests held
    what = "reset in TRANSMIT, both requests held";
    tx_req = 1'b1;
    wait_for_state(S_TRANSMIT, 20);
    after_edge(2.2);
    reset_and_watch(3, 0.4, 1'b1, 1'b1);

    // reset in TRANSMIT, requests dropped under reset: the gate closes after the release
    what = "reset in TRANSMIT, requests dropped";
    rx_req = 1'b0;
    wait_for_state(S_TRANSMIT, 20);
    after_edge(1.1);
    reset_and_watch(3, 2.3, 1'b0, 1'b0);

    // reset in SLEEP during the asynchronous start
    what = "reset in SLEEP during the asynchronous start";
    repeat (4) @(posedge clk);
    after_edge(0.3);
    rx_req = 1'b1;
    #0.5;
    reset_and_watch(1, 1.9, 1'b1, 1'b0);

    rx_req = 1'b0;
    tx_req = 1'b0;
    repeat (10) @(posedge clk);
    $display("info: %0d releases, %0d output samples after them, %0d unknown", releases, samples, unknown);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

  initial begin
    #1000000;
    $display("error: time-out at 1 ms, the test did not finish");
    $finish(0);
  end

endmodule
