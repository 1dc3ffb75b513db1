// Self-checking bench of menvig_seq driving the macro's real-number model
`timescale 1ps/1ps

module menvig_seq_bench;

  localparam int PERIOD_PS = 1250;
  localparam int WORDS = 16;
  localparam int LAST_PHASE = 7;
  localparam int NOMINAL_ACCESSES = 2000;
  localparam int CORNER_ACCESSES = 500;
  localparam int CYCLE_LIMIT = 200000;
  localparam int REPORT_LIMIT = 20;
  localparam int RESET_DELAY_PS = 500;
  localparam int HELD_EDGES = 4;   // rising edge after rst_n falls that clears the held outputs
  localparam int READY_EDGES = 6;  // rising edge after rst_n rises that takes the first request

  // sequencer and macro
  logic        clk = 1'b0;
  bit          clock_on = 1'b1;
  logic        rst_n;
  logic        req = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'd0;

  logic [3:0]  a_q;
  logic [15:0] d_q;
  logic        sel_en, wl_en, pre_n, wen, sae, busy;
  logic [25:0] outputs;
  logic [5:0]  held;
  logic [19:0] fast;
  logic [15:0] q;

  real vdd = 1.08;
  real temp_c = 125.0;
  real idle_ua, access_ns, hold_mv;

  menvig_seq seq (
    .clk, .rst_n, .req, .we, .addr, .din,
    .a_q, .d_q, .sel_en, .wl_en, .pre_n, .wen, .sae, .busy
  );

  menvig_model macro (
    .A(a_q), .D(d_q), .SEL_EN(sel_en), .WL_EN(wl_en), .PRE_N(pre_n), .WEN(wen), .SAE(sae),
    .Q(q), .vdd, .temp_c, .idle_ua, .access_ns, .hold_mv
  );

  // Every reset value is 0. A reset clears the fast outputs at once and the
  // held ones on the fourth rising edge after it.
  assign outputs = {a_q, d_q, sel_en, wl_en, pre_n, wen, sae, busy};
  assign held = {a_q, sel_en, pre_n};
  assign fast = {d_q, wl_en, wen, sae, busy};

  // the clock stops low
  always #(PERIOD_PS / 2) if (clock_on || clk) clk = ~clk;

  // failure count
  int failures = 0;
  bit checking = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORT_LIMIT) $display("bench: %0t ps: %s", $time, what);
  endtask

  task automatic check_known(input string where);
    if ($isunknown(outputs))
      fail($sformatf("unknown output %s: a_q %b d_q %b sel_en %b wl_en %b pre_n %b wen %b sae %b busy %b",
                     where, a_q, d_q, sel_en, wl_en, pre_n, wen, sae, busy));
  endtask

  // reference memory and the access in progress
  logic [15:0] memory [WORDS];
  bit          known [WORDS];
  bit          active = 1'b0;
  int          phase = 0;
  logic        access_write;
  logic [3:0]  access_address;
  logic [15:0] access_data;
  realtime     access_start;
  int          select_first, select_last, line_first, line_last;
  int          precharge_off, write_last;
  bit          sensed;
  event        accepted;

  int accesses = 0;
  int reads_expected = 0;
  int reads_checked = 0;
  int resets = 0;

  // rising edges since rst_n last fell and rose
  int          edges_since_fall = 0;
  int          edges_since_rise = 0;
  bit          clearing = 1'b0;
  logic [5:0]  held_at_reset;

  task automatic start_access();
    active = 1'b1;
    phase = 0;
    access_write = we;
    access_address = addr;
    access_data = din;
    access_start = $realtime;
    select_first = -1;
    line_first = -1;
    precharge_off = -1;
    write_last = -1;
    sensed = 1'b0;
    accesses++;
    if (we) begin
      memory[addr] = din;
      known[addr] = 1'b1;
    end
  endtask

  task automatic observe_phase();
    if (sel_en === 1'b1) begin
      if (select_first < 0) select_first = phase;
      select_last = phase;
    end
    if (wl_en === 1'b1) begin
      if (line_first < 0) line_first = phase;
      line_last = phase;
    end
    if (pre_n === 1'b1 && precharge_off < 0) precharge_off = phase;
    if (wen === 1'b1) write_last = phase;
    if (sae === 1'b1) begin
      sensed = 1'b1;
      if (access_write) fail($sformatf("sense enable in phase %0d of a write", phase));
    end
    if (wen === 1'b1 && !access_write) fail($sformatf("write enable in phase %0d of a read", phase));
    if (a_q !== access_address || d_q !== access_data)
      fail($sformatf("a_q %h d_q %h in phase %0d, accepted %h %h",
                     a_q, d_q, phase, access_address, access_data));
  endtask

  task automatic finish_access();
    real window_ns;

    // Edges that would race in the macro must be a phase apart, which zero
    // delay simulation does not show by itself.
    if (select_first < 0 || line_first < 0 || precharge_off < 0)
      fail($sformatf("access to row %0d without select, word line or precharge off", access_address));
    else begin
      if (line_first <= select_first)
        fail($sformatf("word line from phase %0d, select line only from phase %0d",
                       line_first, select_first));
      if (select_last <= line_last)
        fail($sformatf("select line until phase %0d, word line until phase %0d", select_last, line_last));
      if (line_first <= precharge_off)
        fail($sformatf("word line from phase %0d, precharge off only from phase %0d",
                       line_first, precharge_off));
      if (access_write && write_last < 0)
        fail($sformatf("write of row %0d without write enable", access_address));
      else if (access_write && write_last <= line_last)
        fail($sformatf("write enable until phase %0d, word line until phase %0d", write_last, line_last));
    end

    if (!access_write) begin
      window_ns = ($realtime - access_start) / 1000.0;
      if (!sensed) fail($sformatf("read of row %0d without sense enable", access_address));
      if (!known[access_address])
        fail($sformatf("read of row %0d, whose contents the bench does not know", access_address));
      else if ($isunknown(q))
        fail($sformatf("q unknown at the end of a read of row %0d: %b", access_address, q));
      else if (q !== memory[access_address])
        fail($sformatf("read of row %0d: q %h, expected %h", access_address, q, memory[access_address]));
      if (!(access_ns > 0.0 && access_ns < window_ns))
        fail($sformatf("access time %.3f ns against a window of %.3f ns", access_ns, window_ns));
      reads_checked++;
    end
  endtask

  // The reference samples every output just before each edge, so a cycle is
  // seen with the values the macro had through it.
  always @(posedge clk) begin : monitor
    logic        idle_edge, settled;
    logic [24:0] previous;

    if (checking) check_known("at a clock edge");
    idle_edge = !busy && !req;
    settled = !clearing;
    previous = outputs[25:1];
    if (edges_since_fall < HELD_EDGES) edges_since_fall++;
    if (rst_n === 1'b1 && edges_since_rise < READY_EDGES) edges_since_rise++;

    if (rst_n === 1'b1) begin
      if (active) observe_phase();
      else if (settled && {sel_en, wl_en, pre_n, wen, sae} !== 5'b0)
        fail($sformatf("controls between accesses: sel_en %b wl_en %b pre_n %b wen %b sae %b",
                       sel_en, wl_en, pre_n, wen, sae));

      if (active && phase == LAST_PHASE) finish_access();

      if (req && (!active || phase == LAST_PHASE) && edges_since_rise >= READY_EDGES) begin
        start_access();
        -> accepted;
      end else if (active) begin
        if (phase == LAST_PHASE) active = 1'b0;
        else phase++;
      end
    end

    #1;
    if (checking) check_known("after a clock edge");
    if (clearing && edges_since_fall >= HELD_EDGES) begin
      if (checking && held !== '0)
        fail($sformatf("held outputs %b on rising edge %0d after a reset", held, HELD_EDGES));
      clearing = 1'b0;
    end
    if (rst_n === 1'b1) begin
      if (busy !== active) fail($sformatf("busy %b, expected %b", busy, active));
      if (idle_edge && settled && outputs[25:1] !== previous)
        fail($sformatf("outputs moved between accesses: %b to %b", previous, outputs[25:1]));
    end
  end

  // An access cut by reset leaves only the row being written unknown. Every
  // other row must keep its word, and the reset test reads them all back.
  always @(negedge rst_n) begin
    if (active && access_write) known[access_address] = 1'b0;
    active = 1'b0;
    phase = 0;
    held_at_reset = held;
    edges_since_fall = 0;
    clearing = 1'b1;
  end

  always @(posedge rst_n) edges_since_rise = 0;

  // In reset the fast outputs are 0, and the held ones keep their values
  // until they clear together.
  always @(negedge rst_n or outputs) begin
    #1;
    if (checking && rst_n !== 1'b1) begin
      check_known("in reset");
      if (fast !== '0)
        fail($sformatf("d_q %h wl_en %b wen %b sae %b busy %b in reset", d_q, wl_en, wen, sae, busy));
    end
    if (checking && clearing && held !== held_at_reset && held !== '0)
      fail($sformatf("held outputs %b after a reset, %b before it", held, held_at_reset));
  end

  // phase order, once the controls settle
  always @(sel_en or wl_en or pre_n or wen or sae) begin
    #1;
    if (checking) begin
      if (wen === 1'b1 && pre_n === 1'b0) fail("write enable while precharge is on");
      if (sae === 1'b1 && wen === 1'b1) fail("sense enable with write enable");
      if (wl_en === 1'b1 && sel_en === 1'b0) fail("word line enable without select");
    end
  end

  // clock periods, counted with the clock stopped too
  int cycles = 0;

  always #(PERIOD_PS) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      fail($sformatf("no end after %0d cycles", CYCLE_LIMIT));
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // stimulus
  integer seed = 1;

  function automatic int draw(input int limit);
    int unsigned number;
    number = $random(seed);
    return number % limit;
  endfunction

  function automatic logic [15:0] draw_word();
    logic [31:0] number;
    number = $random(seed);
    return number[15:0];
  endfunction

  // While req is low the other inputs wander, and the sequencer must ignore them.
  task automatic scramble();
    we = draw(2);
    addr = draw(WORDS);
    din = draw_word();
  endtask

  // One access. With hold set, req stays high into the next access, which
  // then starts as this one's last phase ends.
  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data,
                        input bit hold = 1'b0);
    @(negedge clk);
    req = 1'b1;
    we = write;
    addr = address;
    din = data;
    if (!write) reads_expected++;
    @(accepted);
    if (!hold) begin
      @(negedge clk);
      req = 1'b0;
      scramble();
    end
  endtask

  task automatic settle(input int idle_cycles);
    do @(negedge clk); while (active);
    repeat (idle_cycles) @(negedge clk);
  endtask

  task automatic directed();
    logic [15:0] patterns [4];
    logic [15:0] word;

    patterns = '{16'h0000, 16'hFFFF, 16'hAAAA, 16'h5555};

    // write, then read apart and back to back
    access(1'b1, 4'd5, 16'h3C96);
    settle(2);
    access(1'b0, 4'd5, draw_word());
    settle(3);
    access(1'b1, 4'd5, 16'hC369, 1'b1);
    access(1'b0, 4'd5, draw_word());
    settle(1);

    // both values in every bit of every row, neighbours inverse
    foreach (patterns[p]) begin
      for (int a = 0; a < WORDS; a++) begin
        word = a % 2 ? ~patterns[p] : patterns[p];
        access(1'b1, a, word, 1'b1);
      end
      for (int a = 0; a < WORDS; a++) access(1'b0, a, draw_word(), a < WORDS - 1);
      settle(1);
    end

    // walking one and walking zero, a different word in every row
    for (int a = 0; a < WORDS; a++) access(1'b1, a, 16'h0001 << a, 1'b1);
    for (int a = 0; a < WORDS; a++) access(1'b0, a, draw_word(), 1'b1);
    for (int a = 0; a < WORDS; a++) access(1'b1, a, ~(16'h0001 << a), 1'b1);
    for (int a = 0; a < WORDS; a++) access(1'b0, a, draw_word(), a < WORDS - 1);
    settle(1);

    // write and read back to back at every row
    for (int a = 0; a < WORDS; a++) begin
      access(1'b1, a, draw_word(), 1'b1);
      access(1'b0, a, draw_word(), a < WORDS - 1);
    end
    settle(2);

    // requests raised while busy wait for the access to end
    access(1'b1, 4'd9, 16'hC3A5);
    repeat (2) @(negedge clk);
    access(1'b0, 4'd9, draw_word());
    repeat (5) @(negedge clk);
    access(1'b1, 4'd9, 16'h5A3C, 1'b1);
    access(1'b0, 4'd9, draw_word());
    settle(1);
  endtask

  task automatic random_accesses(input int count);
    bit hold;
    logic write;

    hold = 1'b0;
    for (int i = 0; i < count; i++) begin
      if (!hold) repeat (draw(12)) @(negedge clk);
      write = draw(2);
      hold = i < count - 1 && draw(2);
      access(write, draw(WORDS), draw_word(), hold);
    end
    settle(2);
  endtask

  task automatic set_point(input real supply, input real temperature);
    settle(2);
    vdd = supply;
    temp_c = temperature;
    $display("bench: %.2f V, %.0f C", vdd, temp_c);
    repeat (2) @(negedge clk);
  endtask

  // Every row read back, after writing the row that a cut write left unknown.
  // The first request is raised as soon as rst_n is high, so it also checks
  // the edge on which the sequencer takes it.
  task automatic read_back(input bit rewrite, input logic [3:0] address);
    if (rewrite) access(1'b1, address, draw_word(), 1'b1);
    for (int a = 0; a < WORDS; a++) access(1'b0, a, draw_word(), a < WORDS - 1);
    settle(1);
  endtask

  // A request with a drawn word, held until the sequencer takes it; start is
  // the time it was taken.
  task automatic raise_request(input bit write, input logic [3:0] address, output realtime start);
    @(negedge clk);
    req = 1'b1;
    we = write;
    addr = address;
    din = draw_word();
    @(accepted);
    start = $realtime;
    #(PERIOD_PS / 4) req = 1'b0;
  endtask

  // Reset in every phase of a write and of a read, with pulses that end
  // before the next edge, span two edges and outlast the chain.
  task automatic reset_test();
    realtime start;
    logic [3:0] address;

    for (int a = 0; a < WORDS; a++) access(1'b1, a, draw_word(), a < WORDS - 1);
    settle(1);

    for (int p = 0; p <= LAST_PHASE; p++)
      for (int kind = 0; kind < 2; kind++) begin
        address = draw(WORDS);

        raise_request(kind, address, start);
        #(start + p * PERIOD_PS + RESET_DELAY_PS - $realtime) rst_n = 1'b0;
        resets++;

        case ((p + kind) % 3)
          0: #(PERIOD_PS / 4) rst_n = 1'b1;
          1: begin
            repeat (2) @(posedge clk);
            @(negedge clk) rst_n = 1'b1;
          end
          default: begin
            repeat (HELD_EDGES + 2) @(posedge clk);
            @(negedge clk) rst_n = 1'b1;
          end
        endcase

        read_back(kind, address);
      end

    // With the clock stopped a reset drops the fast outputs, and the held
    // ones wait for the clock to run again.
    for (int kind = 0; kind < 2; kind++) begin
      address = draw(WORDS);
      raise_request(kind, address, start);
      @(posedge clk) #(PERIOD_PS / 4) clock_on = 1'b0;
      #(4 * PERIOD_PS) rst_n = 1'b0;
      resets++;
      #(8 * PERIOD_PS);
      if (held !== held_at_reset)
        fail($sformatf("held outputs %b with the clock stopped, %b at the reset", held, held_at_reset));
      rst_n = 1'b1;
      #(2 * PERIOD_PS);
      if (held !== held_at_reset)
        fail($sformatf("held outputs %b with the clock stopped, %b at the reset", held, held_at_reset));
      clock_on = 1'b1;
      read_back(kind, address);
    end
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    $display("bench: seed %0d", seed);

    // The held outputs are unknown until the reset clears them.
    #1;
    rst_n = 1'b0;
    repeat (HELD_EDGES) @(posedge clk);
    #1 checking = 1'b1;
    check_known("after the first reset");
    @(negedge clk) rst_n = 1'b1;

    // the slowest point first
    set_point(1.08, 125.0);
    directed();
    random_accesses(NOMINAL_ACCESSES);

    set_point(1.08, -40.0);
    directed();
    random_accesses(CORNER_ACCESSES);

    set_point(1.32, -40.0);
    directed();
    random_accesses(CORNER_ACCESSES);

    set_point(1.32, 125.0);
    directed();
    random_accesses(CORNER_ACCESSES);

    set_point(1.08, 125.0);
    reset_test();

    if (reads_checked != reads_expected)
      fail($sformatf("%0d reads checked of %0d", reads_checked, reads_expected));
    $display("bench: %0d accesses, %0d reads checked, %0d resets", accesses, reads_checked, resets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
