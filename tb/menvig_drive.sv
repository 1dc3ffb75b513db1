// Drives the transistor macro from ngspice through d_cosim. It runs the
// access sequencer from its own 800 MHz clock, plays a program of writes,
// reads, accesses cut by a reset and clock-stopped retention windows, and
// counts every read bit that differs from a reference copy of the memory (an
// unknown level counts too). The deck states how many reads, writes and
// resets its program must make, and every bit of an access that did not run
// counts as an error.
`timescale 1ps/1ps

module menvig_drive #(
  parameter int PERIOD_PS = 1250
) (
  input  logic [15:0] q,
  output logic [25:0] ctrl
);

  localparam int STEPS = 256;
  localparam logic [3:0] OP_END = 4'd0, OP_WRITE = 4'd1, OP_READ = 4'd2, OP_HOLD = 4'd3,
                         OP_CUT_WRITE = 4'd4, OP_CUT_READ = 4'd5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        clock_on = 1'b0;
  logic        done_never = 1'b0;
  logic        hold = 1'b0;
  logic        req = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'd0;

  logic [3:0]  a_q;
  logic [15:0] d_q;
  logic        sel_en, wl_en, pre_n, wen, sae, busy;

  menvig_seq seq (
    .clk, .rst_n, .req, .we, .addr, .din,
    .a_q, .d_q, .sel_en, .wl_en, .pre_n, .wen, .sae, .busy
  );

  assign ctrl = {hold, sae, wen, pre_n, wl_en, sel_en, d_q, a_q};

  // clock, stopped low during retention windows
  always begin
    if (clock_on) begin
      #(PERIOD_PS / 2) clk = ~clk;
    end else begin
      clk = 1'b0;
      @(posedge clock_on);
    end
  end

  logic [23:0] plan [STEPS];
  logic [15:0] memory [16];
  string       program_file, memory_file;
  int          expect_reads, expect_writes;
  int          expect_resets = 0;
  int          reset_ps = 0;
  int          missing_accesses;
  int          bit_errors = 0;
  int          reads = 0;
  int          writes = 0;
  int          resets = 0;

  // One request held from a falling edge to the next, so that the sequencer
  // takes it on the rising edge between them, the access edge.
  task automatic request(input logic write, input logic [3:0] address, input logic [15:0] data,
                         output realtime access_edge);
    @(negedge clk);
    req  = 1'b1;
    we   = write;
    addr = address;
    din  = data;
    @(posedge clk);
    access_edge = $realtime;
    @(negedge clk);
    req = 1'b0;
  endtask

  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
    realtime access_edge;

    request(write, address, data, access_edge);

    // sample q on the phase-6 edge
    repeat (6) @(posedge clk);
    if (write) begin
      memory[address] = data;
      writes++;
    end else begin
      for (int b = 0; b < 16; b++)
        if (q[b] !== memory[address][b]) bit_errors++;
      reads++;
    end
    @(posedge clk);
  endtask

  // An access that rst_n cuts reset_ps after its access edge. rst_n stays low
  // over one rising edge, and the sequencer takes a request again on the
  // sixth edge after it rises. The word being written is then unknown.
  task automatic cut_access(input logic write, input logic [3:0] address, input logic [15:0] data);
    realtime access_edge;

    request(write, address, data, access_edge);
    #(access_edge + reset_ps - $realtime) rst_n = 1'b0;
    if (write) memory[address] = 'x;
    resets++;
    @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (5) @(posedge clk);
  endtask

  initial begin
    if (!$value$plusargs("program:%s", program_file) || !$value$plusargs("memory:%s", memory_file)
        || !$value$plusargs("reads:%d", expect_reads) || !$value$plusargs("writes:%d", expect_writes)) begin
      $display("menvig_drive: +program:FILE, +memory:FILE, +reads:N and +writes:N are required");
      $finish;
    end
    void'($value$plusargs("resets:%d", expect_resets));
    if ($value$plusargs("reset_ps:%d", reset_ps) && reset_ps <= PERIOD_PS / 2) begin
      $display("menvig_drive: +reset_ps must be over half a clock period");
      $finish;
    end
    for (int i = 0; i < STEPS; i++) plan[i] = '0;
    $readmemh(program_file, plan);
    $readmemh(memory_file, memory);

    // Reset with the clock running, then play the program. The sequencer
    // takes its first request on the sixth edge after rst_n rises.
    clock_on = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (5) @(posedge clk);

    for (int i = 0; i < STEPS && plan[i][23:20] != OP_END; i++) begin
      case (plan[i][23:20])
        OP_WRITE: access(1'b1, plan[i][19:16], plan[i][15:0]);
        OP_READ:  access(1'b0, plan[i][19:16], plan[i][15:0]);
        OP_HOLD: begin
          // the hold length is given in units of 100 ns
          @(negedge clk);
          clock_on = 1'b0;
          hold = 1'b1;
          #(plan[i][15:0] * 100000);
          hold = 1'b0;
          clock_on = 1'b1;
          repeat (2) @(posedge clk);
        end
        OP_CUT_WRITE, OP_CUT_READ:
          if (reset_ps > 0) cut_access(plan[i][23:20] == OP_CUT_WRITE, plan[i][19:16], plan[i][15:0]);
          else bit_errors = bit_errors + 16;
        default: bit_errors = bit_errors + 16;
      endcase
    end

    missing_accesses = (reads > expect_reads ? reads - expect_reads : expect_reads - reads)
                     + (writes > expect_writes ? writes - expect_writes : expect_writes - writes)
                     + (resets > expect_resets ? resets - expect_resets : expect_resets - resets);
    bit_errors += 16 * missing_accesses;

    $display("\nreads = %0d", reads);
    $display("writes = %0d", writes);
    if (expect_resets > 0 || resets > 0) $display("resets = %0d", resets);
    $display("missing_accesses = %0d", missing_accesses);
    $display("bit_errors = %0d", bit_errors);

    // ending this thread inside ngspice trips an assertion in the Icarus runtime
    @(posedge done_never);
  end

endmodule
