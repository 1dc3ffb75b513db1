// One write and one read of the far word through menvig_seq and the model at
// the supply and temperature given on the command line, then the model's
// idle current over temperature at that supply.
`timescale 1ps/1ps

module menvig_model_corner;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        req = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'd0;
  logic [3:0]  a_q;
  logic [15:0] d_q, q;
  logic        sel_en, wl_en, pre_n, wen, sae, busy;
  real         vdd = 1.2;
  real         temp_c = 25.0;
  real         idle_ua, access_ns, hold_mv;

  localparam logic [15:0] WORD = 16'h5555;

  menvig_seq sequencer (.clk, .rst_n, .req, .we, .addr, .din, .a_q, .d_q,
                        .sel_en, .wl_en, .pre_n, .wen, .sae, .busy);

  menvig_model macro (.A(a_q), .D(d_q), .SEL_EN(sel_en), .WL_EN(wl_en), .PRE_N(pre_n),
                      .WEN(wen), .SAE(sae), .Q(q), .vdd, .temp_c, .idle_ua, .access_ns,
                      .hold_mv);

  always #625 clk = ~clk;

  task automatic access(input logic write, input logic [15:0] word);
    @(negedge clk);
    req = 1'b1;
    we = write;
    addr = 4'd15;
    din = word;
    @(negedge clk);
    req = 1'b0;
    repeat (8) @(negedge clk);
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd");
    if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "no +temp");
    // the sequencer takes its first request on the sixth edge after reset
    #2000 rst_n = 1'b1;
    repeat (5) @(posedge clk);

    access(1'b1, WORD);
    access(1'b0, 16'd0);
    $display("read_word %h", q);
    $display("expected_word %h", WORD);
    $display("model_access_ns %.4f", access_ns);
    $display("model_idle_ua %.6f", idle_ua);
    $display("model_hold_mv %.2f", hold_mv);

    // idle current over the range, at this supply
    for (int celsius = -40; celsius <= 125; celsius += 5) begin
      temp_c = celsius;
      #1;
      $display("idle_curve %0d %.6f", celsius, idle_ua);
    end
    $finish;
  end

endmodule
