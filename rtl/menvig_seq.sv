// Access sequencer for the Menvig macro. An access takes eight phases of the
// 800 MHz clock: the select line closes the row's footer one phase before the
// word line rises, a read fires the sense amplifiers as the word line falls,
// and precharge returns only after the write drivers let go. Every output
// comes straight from a register, so the macro sees no decode glitches.
`timescale 1ps/1ps

module menvig_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        req,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  output logic [3:0]  a_q,
  output logic [15:0] d_q,
  output logic        sel_en,
  output logic        wl_en,
  output logic        pre_n,
  output logic        wen,
  output logic        sae,
  output logic        busy
);

  logic [2:0] phase;
  logic       we_q;

  // next state
  logic       start;
  logic       busy_next;
  logic [2:0] phase_next;
  logic       write_next;

  assign start      = req && (!busy || phase == 3'd7);
  assign busy_next  = start || (busy && phase != 3'd7);
  assign phase_next = start ? 3'd0 : phase + 3'd1;
  assign write_next = start ? we : we_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy   <= 1'b0;
      phase  <= 3'd0;
      we_q   <= 1'b0;
      a_q    <= 4'd0;
      d_q    <= 16'd0;
      sel_en <= 1'b0;
      wl_en  <= 1'b0;
      pre_n  <= 1'b0;
      wen    <= 1'b0;
      sae    <= 1'b0;
    end else begin
      busy  <= busy_next;
      phase <= busy_next ? phase_next : 3'd0;

      if (start) begin
        we_q <= we;
        a_q  <= addr;
        d_q  <= din;
      end

      // phase table
      sel_en <= busy_next && phase_next <= 3'd4;
      pre_n  <= busy_next && phase_next <= 3'd4;
      wl_en  <= busy_next && (phase_next == 3'd1 || (write_next && phase_next == 3'd2));
      wen    <= busy_next && write_next && phase_next >= 3'd1 && phase_next <= 3'd3;
      sae    <= busy_next && !write_next && phase_next >= 3'd2 && phase_next <= 3'd3;
    end
  end

endmodule
