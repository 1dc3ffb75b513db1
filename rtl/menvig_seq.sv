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
  logic       ready;  // registered (!busy || phase == 7): a request starts
                      // through one gate, not through a phase compare

  // A request starts an access only when the last one is in its final phase
  // or there is none, and in those phases the word line, write and sense
  // phases are all off. So the next value of those outputs follows from the
  // registers alone, and only busy, phase, the select line, precharge and
  // the captured inputs wait for req: the input path is one gate and a mux
  // long at 800 MHz.
  logic       start;
  logic       going;  // the access goes on to the next phase

  assign start = req && ready;
  assign going = busy && phase != 3'd7;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy   <= 1'b0;
      ready  <= 1'b1;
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
      busy  <= start || going;
      ready <= !start && (!going || phase == 3'd6);
      phase <= (start || !going) ? 3'd0 : phase + 3'd1;

      if (start) begin
        we_q <= we;
        a_q  <= addr;
        d_q  <= din;
      end

      // phase table, by the phase that comes next: 0 to 4 the select line on
      // and precharge off, 1 the word line (1 and 2 on a write), 1 to 3 the
      // write drivers, 2 and 3 the sense amplifiers
      sel_en <= start || (going && phase <= 3'd3);
      pre_n  <= start || (going && phase <= 3'd3);
      wl_en  <= going && (phase == 3'd0 || (we_q && phase == 3'd1));
      wen    <= going && we_q && phase <= 3'd2;
      sae    <= going && !we_q && (phase == 3'd1 || phase == 3'd2);
    end
  end

endmodule
