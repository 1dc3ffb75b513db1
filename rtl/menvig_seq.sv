// Access sequencer for the Menvig macro. An access takes eight phases of the
// 800 MHz clock: the select line closes the row's footer one phase before the
// word line rises, a read fires the sense amplifiers as the word line falls,
// and precharge returns only after the write drivers let go. A reset drops
// wl_en, wen, sae and d_q at once, and holds sel_en, pre_n and a_q until the
// fourth rising clock edge after it, when the far word line is down. Every
// output comes straight from a register.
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

  // Reset chain. rst_n clears stage 0 at once and the clear walks down one
  // stage a clock. Stages 1 to 3 have no reset of their own, so a pulse of
  // any length reaches stage 3 on the third edge after rst_n fell. Stage 0
  // may go metastable as rst_n rises, and stage 1 reads it a cycle later.
  logic [3:0] settle;
  logic       settled;

  assign settled = &settle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) settle[0] <= 1'b0;
    else        settle[0] <= 1'b1;

  always_ff @(posedge clk)
    settle[3:1] <= settle[2:0];

  // A request starts an access only when the last one is in its final phase
  // or there is none, and in those phases the word line, write and sense
  // phases are all off. So the next value of those outputs follows from the
  // registers alone, and only busy, phase, the select line, precharge and
  // the captured inputs wait for req: the input path is one gate and a mux
  // long at 800 MHz.
  logic       start;
  logic       going;  // the access goes on to the next phase
  logic       cut;    // a reset stopped the access and the select line is still on

  assign start = req && ready;
  assign going = busy && phase != 3'd7;
  assign cut   = sel_en && !busy;

  // phase registers and the fast outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      ready <= 1'b0;
      phase <= 3'd0;
      we_q  <= 1'b0;
      d_q   <= 16'd0;
      wl_en <= 1'b0;
      wen   <= 1'b0;
      sae   <= 1'b0;
    end else begin
      busy  <= start || going;
      ready <= settled && !start && (!going || phase == 3'd6);
      phase <= (start || !going) ? 3'd0 : phase + 3'd1;

      if (start) begin
        we_q <= we;
        d_q  <= din;
      end

      // phase table, by the phase that comes next: 1 the word line (1 and 2
      // on a write), 1 to 3 the write drivers, 2 and 3 the sense amplifiers
      wl_en <= going && (phase == 3'd0 || (we_q && phase == 3'd1));
      wen   <= going && we_q && phase <= 3'd2;
      sae   <= going && !we_q && (phase == 3'd1 || phase == 3'd2);
    end
  end

  // Held outputs. After a reset they keep their value (cut) until stage 3 of
  // the chain clears them, so the row's source line stays at VSS, precharge
  // stays off and the address stays put while the word line falls. ready is
  // low until the chain is full, so start never meets the clear, and the
  // clear stays off the input path.
  always_ff @(posedge clk) begin
    if (start)           a_q <= addr;
    else if (!settle[3]) a_q <= 4'd0;

    // 0 to 4 the select line on and precharge off
    sel_en <= start || (settle[3] && ((going && phase <= 3'd3) || cut));
    pre_n  <= start || (settle[3] && ((going && phase <= 3'd3) || cut));
  end

endmodule
