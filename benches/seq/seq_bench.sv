`timescale 1ns / 1ps

// seq_bench: self-checking bench of rtl/komet_rx_seq.sv against seq_ref_model.
// Three sequencers with PRECHARGE_COUNT 2 (the project's), 1 and 7 (the range's ends)
// take the same stimulus, each beside its own model (seq_harness.sv). Directed cases first,
// then random stimulus with a fixed seed. Each failed check prints a line starting with
// "FAIL"; the last line is "failures = N".
module seq_bench;

  localparam realtime T = 4.0;  // 250 MHz
  localparam realtime EPS = 0.0005;
  localparam logic [1:0] S_SLEEP = 2'd0, S_PRECHARGE = 2'd1, S_RECEIVE = 2'd2, S_TRANSMIT = 2'd3;
  parameter int RANDOM_EVENTS = 20000;  // fixed; -P overrides are for exploring only
  parameter int SEED = 20261222;

  logic clk = 1'b0, rst_n = 1'b1, rx_req = 1'b0, tx_req = 1'b0;
  bit checking = 1'b0;
  int failures = 0;
  string case_name = "power-up";
  int cases = 0;

  always #(T / 2) clk = ~clk;  // rising edges at 2, 6, 10 ... ns

  seq_harness #(.PRECHARGE_COUNT(2), .NAME("count2")) h2 (
    .clk(clk), .rst_n(rst_n), .rx_req(rx_req), .tx_req(tx_req), .checking(checking));
  seq_harness #(.PRECHARGE_COUNT(1), .NAME("count1")) h1 (
    .clk(clk), .rst_n(rst_n), .rx_req(rx_req), .tx_req(tx_req), .checking(checking));
  seq_harness #(.PRECHARGE_COUNT(7), .NAME("count7")) h7 (
    .clk(clk), .rst_n(rst_n), .rx_req(rx_req), .tx_req(tx_req), .checking(checking));

  realtime last_rise = 0.0;
  always @(posedge clk) last_rise = $realtime;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %.3f ns bench [%s]: %s", $realtime, case_name, what);
  endtask

  task automatic start_case(input string name);
    case_name = name;
    cases++;
    $display("info: %.3f ns case: %s", $realtime, name);
  endtask

  // time helpers: off ns after the next rising edge; n rising edges
  task automatic after_edge(input realtime off);
    @(posedge clk);
    #(off);
  endtask
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // the same check on the three sequencers
  `define ON_ALL(TASK) begin h2.TASK; h1.TASK; h7.TASK; end

  task automatic expect_all(input logic [4:0] want, input string when);
    `ON_ALL(expect_outputs(want, when))
  endtask

  task automatic expect_asleep(input string when);
    `ON_ALL(expect_outputs(5'b00000, when))
    `ON_ALL(expect_state(S_SLEEP, when))
  endtask

  // requests low, back to a settled SLEEP, then no edge of the gated clock for n cycles
  task automatic settle_and_count_sleep_edges(input int n);
    rx_req = 1'b0;
    tx_req = 1'b0;
    cycles(6);
    #1.0;
    expect_asleep("back in SLEEP");
    `ON_ALL(mark_edges())
    cycles(n);
    #1.0;
    `ON_ALL(expect_no_edges_since_mark($sformatf("%0d cycles of SLEEP", n)))
  endtask

  // ---------------------------------------------------------------------------------------
  // directed cases

  task automatic case_rx_alone(input realtime off);
    realtime t0, e1;
    start_case($sformatf("rx_req alone from SLEEP, %.1f ns after an edge", off));
    after_edge(off);
    `ON_ALL(mark_edges())
    t0 = $realtime;
    e1 = last_rise + T;
    rx_req = 1'b1;
    // asynchronous start: before any clock edge
    #0.001;
    `ON_ALL(expect_outputs(5'b11100, "1 ps after rx_req, asynchronous start"))
    `ON_ALL(expect_no_edges_since_mark("asynchronous start"))
    `ON_ALL(expect_state(S_SLEEP, "asynchronous start, state register"))
    cycles(2 + 7 + 4);
    #1.0;
    expect_all(5'b10101, "held rx_req, RECEIVE");
    `ON_ALL(expect_receive_timing(t0, e1))
    after_edge(1.7);
    rx_req = 1'b0;
    cycles(3);
    #0.5;
    expect_asleep("three edges after rx_req fell");
    settle_and_count_sleep_edges(40);
  endtask

  task automatic case_rx_then_tx(input int gap);
    start_case($sformatf("rx_req then tx_req %0d cycles later, both held", gap));
    after_edge(0.9);
    rx_req = 1'b1;
    cycles(gap);
    #1.3;
    tx_req = 1'b1;
    cycles(5);
    #1.0;
    expect_all(5'b00011, "both held, TRANSMIT");
    `ON_ALL(mark_changes())
    cycles(60);
    #1.0;
    `ON_ALL(expect_no_changes_since_mark("both requests held 60 cycles"))
    `ON_ALL(expect_state(S_TRANSMIT, "both requests held 60 cycles"))
    // tx_req falls with rx_req held: PRECHARGE again, then RECEIVE
    after_edge(2.5);
    tx_req = 1'b0;
    cycles(3 + 7 + 3);
    #1.0;
    expect_all(5'b10101, "tx_req dropped, rx_req held: RECEIVE");
    rx_req = 1'b0;
    settle_and_count_sleep_edges(10);
  endtask

  task automatic case_tx_then_rx(input int gap);
    start_case($sformatf("tx_req then rx_req %0d cycles later, both held", gap));
    after_edge(3.1);
    `ON_ALL(mark_receive_side())
    tx_req = 1'b1;
    cycles(gap);
    #0.4;
    rx_req = 1'b1;
    cycles(5);
    #1.0;
    expect_all(5'b00011, "both held, TRANSMIT");
    `ON_ALL(expect_receive_side_quiet("tx_req first, then rx_req"))
    `ON_ALL(mark_changes())
    cycles(60);
    #1.0;
    `ON_ALL(expect_no_changes_since_mark("both requests held 60 cycles"))
    `ON_ALL(expect_state(S_TRANSMIT, "both requests held 60 cycles"))
    after_edge(0.6);
    tx_req = 1'b0;
    cycles(3 + 7 + 3);
    #1.0;
    expect_all(5'b10101, "tx_req dropped, rx_req held: RECEIVE");
    // and back to TRANSMIT from RECEIVE
    after_edge(1.1);
    tx_req = 1'b1;
    cycles(5);
    #1.0;
    expect_all(5'b00011, "tx_req again: TRANSMIT");
    tx_req = 1'b0;
    cycles(3 + 7 + 3);
    rx_req = 1'b0;
    settle_and_count_sleep_edges(10);
  endtask

  task automatic case_tx_alone();
    start_case("tx_req alone from SLEEP");
    after_edge(1.4);
    `ON_ALL(mark_receive_side())
    tx_req = 1'b1;
    #0.001;
    expect_all(5'b00000, "1 ps after tx_req");
    cycles(8);
    #1.0;
    expect_all(5'b00011, "tx_req held: TRANSMIT");
    after_edge(2.2);
    tx_req = 1'b0;
    cycles(3);
    #0.5;
    expect_asleep("three edges after tx_req fell");
    `ON_ALL(expect_receive_side_quiet("tx_req alone"))
    settle_and_count_sleep_edges(10);
  endtask

  // a request shorter than a cycle: starting at off after an edge, lasting width
  task automatic case_short(input bit tx, input realtime off, input realtime width);
    start_case($sformatf("%s pulse of %.3f ns, %.3f ns after an edge", tx ? "tx_req" : "rx_req", width, off));
    after_edge(off);
    if (tx) tx_req = 1'b1;
    else rx_req = 1'b1;
    #(width);
    if (tx) tx_req = 1'b0;
    else rx_req = 1'b0;
    // defined outcome: back to SLEEP with all outputs low, gate shut
    cycles(12);
    #1.0;
    expect_asleep("after the short request");
    settle_and_count_sleep_edges(10);
  endtask

  // rx_req falls while the state is PRECHARGE: in count7 (7 cycles long) after entering
  // it, and, timed on the synchroniser, inside count2's and count1's precharge
  task automatic case_drop_in_precharge();
    start_case("rx_req dropped during PRECHARGE (count7)");
    `ON_ALL(mark_receive_entries())
    after_edge(0.5);
    rx_req = 1'b1;
    h7.wait_for_state(S_PRECHARGE, 10, "waiting for PRECHARGE");
    after_edge(1.5);
    rx_req = 1'b0;
    cycles(12);
    #1.0;
    expect_asleep("after rx_req dropped in PRECHARGE");
    h7.expect_no_receive_entry("rx_req dropped in PRECHARGE");
    settle_and_count_sleep_edges(5);

    start_case("rx_req dropped, seen inside PRECHARGE (count2)");
    `ON_ALL(mark_receive_entries())
    after_edge(0.5);   // E0 + 0.5
    rx_req = 1'b1;
    cycles(2);         // E2
    #0.5;
    rx_req = 1'b0;     // sampled high at E1 and E2, low at E3: PRECHARGE from E3, aborted at E5
    cycles(1);
    #1.0;
    h2.expect_state(S_PRECHARGE, "one edge after the drop");
    cycles(12);
    #1.0;
    expect_asleep("after rx_req dropped");
    h2.expect_no_receive_entry("rx_req dropped in PRECHARGE");
    h7.expect_no_receive_entry("rx_req dropped in PRECHARGE");
    settle_and_count_sleep_edges(5);

    start_case("rx_req dropped during PRECHARGE after TRANSMIT");
    `ON_ALL(mark_receive_entries())
    after_edge(0.5);
    tx_req = 1'b1;
    rx_req = 1'b1;
    cycles(8);
    #0.7;
    tx_req = 1'b0;
    h7.wait_for_state(S_PRECHARGE, 10, "waiting for PRECHARGE after TRANSMIT");
    after_edge(2.1);
    rx_req = 1'b0;
    cycles(12);
    #1.0;
    expect_asleep("after rx_req dropped");
    h7.expect_no_receive_entry("rx_req dropped in PRECHARGE after TRANSMIT");
    settle_and_count_sleep_edges(5);
  endtask

  // reset asserted in one state, requests active and clock running, then released
  task automatic assert_reset(input string where, input logic [1:0] state, input realtime off);
    after_edge(off);
    h2.expect_state(state, $sformatf("before reset in %s", where));
    rst_n = 1'b0;
    #0.001;
    expect_all(5'b00000, $sformatf("1 ps after reset asserted in %s", where));
    `ON_ALL(expect_state(S_SLEEP, $sformatf("1 ps after reset asserted in %s", where)))
    cycles(3);
    #1.1;
    expect_all(5'b00000, $sformatf("under reset, asserted in %s", where));
    rst_n = 1'b1;
  endtask

  task automatic case_reset_everywhere();
    start_case("reset in SLEEP");
    after_edge(1.0);
    assert_reset("SLEEP", S_SLEEP, 1.3);
    cycles(5);
    settle_and_count_sleep_edges(5);

    start_case("reset in SLEEP during the asynchronous start");
    after_edge(0.3);
    rx_req = 1'b1;
    #0.5;
    expect_all(5'b11100, "asynchronous start");
    assert_reset("SLEEP, asynchronous start", S_SLEEP, 0.2);
    cycles(16);
    #1.0;
    expect_all(5'b10101, "rx_req held through reset: RECEIVE");
    settle_and_count_sleep_edges(5);

    start_case("reset in PRECHARGE");
    after_edge(0.3);
    rx_req = 1'b1;
    h2.wait_for_state(S_PRECHARGE, 10, "waiting for PRECHARGE");
    #1.0;
    expect_all(5'b11100, "PRECHARGE");
    rst_n = 1'b0;
    #0.001;
    expect_all(5'b00000, "1 ps after reset asserted in PRECHARGE");
    `ON_ALL(expect_state(S_SLEEP, "1 ps after reset asserted in PRECHARGE"))
    cycles(2);
    #2.9;
    rst_n = 1'b1;
    cycles(16);
    #1.0;
    expect_all(5'b10101, "rx_req held through reset: RECEIVE");

    start_case("reset in RECEIVE");
    assert_reset("RECEIVE", S_RECEIVE, 2.6);
    rx_req = 1'b0;
    settle_and_count_sleep_edges(5);

    start_case("reset in TRANSMIT");
    after_edge(0.3);
    tx_req = 1'b1;
    cycles(6);
    #1.0;
    expect_all(5'b00011, "TRANSMIT");
    assert_reset("TRANSMIT", S_TRANSMIT, 3.3);
    cycles(10);
    #1.0;
    expect_all(5'b00011, "tx_req held through reset: TRANSMIT");

    start_case("reset in the break cycle of TRANSMIT");
    after_edge(0.3);
    tx_req = 1'b0;
    rx_req = 1'b1;
    cycles(12);
    after_edge(0.3);
    tx_req = 1'b1;
    h2.wait_for_state(S_TRANSMIT, 10, "waiting for TRANSMIT");
    #0.5;
    expect_all(5'b00000, "break cycle");
    rst_n = 1'b0;
    #0.001;
    expect_all(5'b00000, "1 ps after reset asserted in the break cycle");
    cycles(2);
    #0.8;
    rx_req = 1'b0;
    tx_req = 1'b0;
    rst_n = 1'b1;
    settle_and_count_sleep_edges(5);
  endtask

  // RECEIVE <-> TRANSMIT a few times, break-before-make watched by the harness
  task automatic case_arm_changes();
    start_case("RECEIVE <-> TRANSMIT changes");
    rx_req = 1'b1;
    repeat (4) begin
      cycles(14);
      #0.9;
      tx_req = 1'b1;
      cycles(6);
      #2.7;
      tx_req = 1'b0;
    end
    cycles(14);
    rx_req = 1'b0;
    settle_and_count_sleep_edges(5);
  endtask

  // ---------------------------------------------------------------------------------------
  // random stimulus, fixed seed, a bounded count of events

  int seed = SEED;

  function automatic realtime rand_time(input int max_ps);
    int unsigned r;
    r = $random(seed);
    return (r % max_ps) * 0.001;
  endfunction

  // wait about d, then move off the instants where the synchronisers, the model and the
  // comparisons sample (the rising edge to 150 ps after it, the falling edge), so that a
  // request never changes in the same time step as a sampling edge
  task automatic wait_off_edge(input realtime d);
    realtime phase;
    #(d);
    phase = $realtime - last_rise;
    if (phase < 0.15) #(0.15 - phase);
    else if (phase > T - 0.05) #(T - phase + 0.15);
    else if (phase > T / 2 - 0.05 && phase < T / 2 + 0.05) #(T / 2 + 0.05 - phase);
  endtask

  task automatic random_stimulus(input int events);
    int kind;
    start_case($sformatf("random stimulus, seed %0d", SEED));
    for (int i = 0; i < events; i++) begin
      kind = $unsigned($random(seed)) % 100;
      if (kind < 30) rx_req = ~rx_req;
      else if (kind < 55) tx_req = ~tx_req;
      else if (kind < 70) begin
        // a short pulse on one request
        if (kind < 63) rx_req = ~rx_req;
        else tx_req = ~tx_req;
        wait_off_edge(0.001 + rand_time(6000));
        if (kind < 63) rx_req = ~rx_req;
        else tx_req = ~tx_req;
      end else if (kind < 73) begin
        rst_n = 1'b0;
        wait_off_edge(0.01 + rand_time(12000));
        rst_n = 1'b1;
      end else if (kind < 80) begin
        rx_req = $random(seed);
        tx_req = $random(seed);
      end
      if ($unsigned($random(seed)) % 4 == 0) wait_off_edge(0.01 + rand_time(80000));
      else wait_off_edge(0.01 + rand_time(12000));
    end
    rx_req = 1'b0;
    tx_req = 1'b0;
    rst_n = 1'b1;
    settle_and_count_sleep_edges(20);
  endtask

  // ---------------------------------------------------------------------------------------

  initial begin
    // power-up: registers unknown, clock running, then reset
    #9.1;
    rst_n = 1'b0;
    #0.5;
    checking = 1'b1;
    cycles(3);
    #1.2;
    expect_all(5'b00000, "under the power-up reset");
    rst_n = 1'b1;
    cycles(4);
    settle_and_count_sleep_edges(20);

    case_rx_alone(0.3);
    case_rx_alone(2.6);
    case_rx_alone(3.9);
    case_rx_then_tx(12);   // tx_req in RECEIVE
    case_rx_then_tx(3);    // tx_req in PRECHARGE
    case_rx_then_tx(0);    // tx_req 1.3 ns after rx_req, both being synchronised
    case_tx_then_rx(8);    // rx_req in TRANSMIT
    case_tx_then_rx(1);    // rx_req while tx_req is being synchronised
    case_tx_then_rx(0);
    case_tx_alone();
    case_arm_changes();

    // shorter than a cycle
    case_short(1'b0, 2.5, 3.0);    // across a rising edge
    case_short(1'b0, 0.3, 3.0);    // high phase into low phase, no edge inside
    case_short(1'b0, 2.4, 1.2);    // inside the low phase
    case_short(1'b0, 3.9, 0.05);   // 50 ps, ending 50 ps before the edge
    case_short(1'b0, 2.3, 0.001);  // 1 ps in the low phase
    case_short(1'b0, 0.5, 1.0);    // inside the high phase
    case_short(1'b1, 2.5, 3.0);
    case_short(1'b1, 0.3, 3.0);
    case_short(1'b1, 2.4, 1.2);
    case_short(1'b1, 3.9, 0.05);
    case_short(1'b1, 0.5, 1.0);

    case_drop_in_precharge();
    case_reset_everywhere();

    start_case("tx_req pulse, then rx_req as tx_req falls");
    after_edge(0.5);
    tx_req = 1'b1;
    after_edge(0.5);
    tx_req = 1'b0;
    rx_req = 1'b1;
    cycles(16);
    #1.0;
    expect_all(5'b10101, "RECEIVE");
    rx_req = 1'b0;
    settle_and_count_sleep_edges(5);

    random_stimulus(RANDOM_EVENTS);

    start_case("end");
    checking = 1'b0;
    #0.1;
    h2.summary();
    h1.summary();
    h7.summary();
    $display("info: %0d directed and random cases, end at %.3f ns", cases, $realtime);
    failures += h2.failures + h1.failures + h7.failures;
    $display("failures = %0d", failures);
    $finish(0);
  end

  // a bench that hangs fails by having no summary line
  initial begin
    #2000000;
    $display("error: time-out at 2 ms, the bench did not finish");
    $finish(0);
  end

endmodule
