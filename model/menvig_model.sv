// Real-number model of the Menvig macro, the transistor block that menvig_seq
// drives. Idle current is the sum of its blocks' leakage, each tabulated
// against supply and temperature, and read access is the chain of block
// delays from the access edge to latched data. Parameters come from block
// runs at one process corner and are loaded from a file at time zero; the
// defaults are round figures for logic benches only.
`timescale 1ps/1ps

module menvig_model (
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic        SEL_EN,
  input  logic        WL_EN,
  input  logic        PRE_N,
  input  logic        WEN,
  input  logic        SAE,
  output logic [15:0] Q,
  input  real         vdd,
  input  real         temp_c,
  output real         idle_ua,
  output real         access_ns,
  output real         hold_mv
);

  localparam int ROWS = 16;
  localparam int COLUMNS = 16;
  localparam int SUPPLIES = 3;
  localparam int TEMPS = 6;

  // table grid
  real supply_point [SUPPLIES] = '{1.08, 1.20, 1.32};
  real temp_point [TEMPS] = '{-40.0, 0.0, 25.0, 55.0, 85.0, 125.0};

  // idle leakage of one block, nA, and the idle SRC level, mV
  real row_na [SUPPLIES][TEMPS];
  real footer_na [SUPPLIES][TEMPS];
  real decoder_na [SUPPLIES][TEMPS];
  real column_na [SUPPLIES][TEMPS];
  real buffer_na [SUPPLIES][TEMPS];
  real src_mv [SUPPLIES][TEMPS];
  real cell_hold_mv [SUPPLIES][TEMPS];

  // Read path delays, ns, from the block runs at one supply and temperature.
  // Each runs from the sequencer's output (a clock-to-output after its edge)
  // to the block's output: wl_ns to the far word line, src_ns to the far SRC
  // at VSS, sae_ns to SAE at the far column; split_ns runs from the far word
  // line to a 92 mV split and sense_ns from SAE to data at the pin.
  real delay_supply = 1.08;
  real delay_temp = 25.0;
  real wl_ns = 0.6;
  real src_ns = 0.7;
  real split_ns = 0.4;
  real sae_ns = 0.45;
  real sense_ns = 0.25;

  // sequencer register clock to output, from the kit's slow Liberty
  real clock_to_q_ns = 0.398282;

  // Accesses cut by reset in the reset_access deck with the word line, select
  // line and column controls saved (run R4 of the datasheet), counted from
  // the sequencer's pins. The far word line falls below 0.1 V at most
  // 1.97 ns after WL_EN (a cut write at ss_cold, 1.08 V, 125 C), and the
  // column's precharge gate is VDD - 0.4 V at least 0.14 ns after PRE_N
  // (ff_hot, 1.32 V, -40 C); the footer, after SEL_EN, comes later. The slowest fall and the quickest
  // release are held at every corner and supply, because the model bench
  // does not measure them.
  real word_line_off_ns = 1.97;
  real release_ns = 0.14;

  // alpha-power law for the delays at another supply
  real threshold_v = 0.40;
  real alpha = 1.3;

  // parameter file
  string params_file;
  string name;
  real value;
  int fd, fields, loaded;

  function automatic void set_param(string key, real number);
    int s, t;
    if ($sscanf(key, "row_na(%d,%d)", s, t) == 2) row_na[s][t] = number;
    else if ($sscanf(key, "footer_na(%d,%d)", s, t) == 2) footer_na[s][t] = number;
    else if ($sscanf(key, "decoder_na(%d,%d)", s, t) == 2) decoder_na[s][t] = number;
    else if ($sscanf(key, "column_na(%d,%d)", s, t) == 2) column_na[s][t] = number;
    else if ($sscanf(key, "buffer_na(%d,%d)", s, t) == 2) buffer_na[s][t] = number;
    else if ($sscanf(key, "src_mv(%d,%d)", s, t) == 2) src_mv[s][t] = number;
    else if ($sscanf(key, "cell_hold_mv(%d,%d)", s, t) == 2) cell_hold_mv[s][t] = number;
    else if (key == "wl_ns") wl_ns = number;
    else if (key == "src_ns") src_ns = number;
    else if (key == "split_ns") split_ns = number;
    else if (key == "sae_ns") sae_ns = number;
    else if (key == "sense_ns") sense_ns = number;
    else if (key == "delay_supply") delay_supply = number;
    else if (key == "delay_temp") delay_temp = number;
    else if (key == "clock_to_q_ns") clock_to_q_ns = number;
    else $fatal(1, "menvig_model: unknown parameter %s", key);
  endfunction

  initial begin
    for (int s = 0; s < SUPPLIES; s++)
      for (int t = 0; t < TEMPS; t++) begin
        row_na[s][t] = 1.5 * $exp(temp_point[t] / 30.0);
        footer_na[s][t] = 0.1 * row_na[s][t];
        decoder_na[s][t] = 0.3 * $exp(temp_point[t] / 30.0);
        column_na[s][t] = 0.6 * $exp(temp_point[t] / 30.0);
        buffer_na[s][t] = 0.5 * $exp(temp_point[t] / 30.0);
        src_mv[s][t] = 250.0;
        cell_hold_mv[s][t] = 300.0;
      end

    if ($value$plusargs("menvig_params=%s", params_file)) begin
      fd = $fopen(params_file, "r");
      if (fd == 0) $fatal(1, "menvig_model: cannot open %s", params_file);
      loaded = 0;
      while (!$feof(fd)) begin
        fields = $fscanf(fd, "%s %f\n", name, value);
        if (fields == 2) begin
          set_param(name, value);
          loaded++;
        end else if (fields != -1)
          $fatal(1, "menvig_model: unreadable line in %s", params_file);
      end
      $fclose(fd);
      // 7 tables of 18, 5 delays, 3 scalars
      if (loaded != 7 * SUPPLIES * TEMPS + 5 + 3)
        $fatal(1, "menvig_model: %0d parameters in %s", loaded, params_file);
    end
  end

  // interpolation cell of the grid
  function automatic int supply_index(real v);
    int k = 0;
    while (k < SUPPLIES - 2 && v > supply_point[k + 1]) k++;
    return k;
  endfunction

  function automatic int temp_index(real temp);
    int k = 0;
    while (k < TEMPS - 2 && temp > temp_point[k + 1]) k++;
    return k;
  endfunction

  // Leakage is close to exponential in supply and temperature, so its
  // tables are blended on a log scale. Outside the grid they extrapolate
  // from the last two points.
  function automatic real log_blend(real low_low, real low_high, real high_low,
                                    real high_high, real fv, real ft);
    real low = (1.0 - ft) * $ln(low_low) + ft * $ln(low_high);
    real high = (1.0 - ft) * $ln(high_low) + ft * $ln(high_high);
    return $exp((1.0 - fv) * low + fv * high);
  endfunction

  function automatic real blend(real low_low, real low_high, real high_low,
                                real high_high, real fv, real ft);
    real low = (1.0 - ft) * low_low + ft * low_high;
    real high = (1.0 - ft) * high_low + ft * high_high;
    return (1.0 - fv) * low + fv * high;
  endfunction

  // A delay taken at delay_supply is moved to another supply by the
  // alpha-power law, t ~ V / (V - Vt)^alpha. It is held at its value over
  // temperature, because the blocks are run at the corner's own temperature.
  function automatic real delay(real at_supply, real v);
    return at_supply * (v / delay_supply)
           * $pow((delay_supply - threshold_v) / (v - threshold_v), alpha);
  endfunction

  // idle current and hold margin
  int s, t;
  real fv, ft;
  real array_ua, decoder_ua, column_ua, buffer_ua, footer_ua, src_idle_mv;

  always @* begin
    s = supply_index(vdd);
    t = temp_index(temp_c);
    fv = (vdd - supply_point[s]) / (supply_point[s + 1] - supply_point[s]);
    ft = (temp_c - temp_point[t]) / (temp_point[t + 1] - temp_point[t]);
    array_ua = ROWS * 1e-3 * log_blend(row_na[s][t], row_na[s][t + 1],
                                       row_na[s + 1][t], row_na[s + 1][t + 1], fv, ft);
    footer_ua = ROWS * 1e-3 * log_blend(footer_na[s][t], footer_na[s][t + 1],
                                        footer_na[s + 1][t], footer_na[s + 1][t + 1], fv, ft);
    decoder_ua = 1e-3 * log_blend(decoder_na[s][t], decoder_na[s][t + 1],
                                  decoder_na[s + 1][t], decoder_na[s + 1][t + 1], fv, ft);
    column_ua = COLUMNS * 1e-3 * log_blend(column_na[s][t], column_na[s][t + 1],
                                           column_na[s + 1][t], column_na[s + 1][t + 1], fv, ft);
    buffer_ua = 1e-3 * log_blend(buffer_na[s][t], buffer_na[s][t + 1],
                                 buffer_na[s + 1][t], buffer_na[s + 1][t + 1], fv, ft);
    idle_ua = array_ua + decoder_ua + column_ua + buffer_ua;
    src_idle_mv = blend(src_mv[s][t], src_mv[s][t + 1], src_mv[s + 1][t], src_mv[s + 1][t + 1], fv, ft);
    hold_mv = blend(cell_hold_mv[s][t], cell_hold_mv[s][t + 1],
                    cell_hold_mv[s + 1][t], cell_hold_mv[s + 1][t + 1], fv, ft);
  end

  // storage
  logic [15:0] memory [ROWS];
  logic [15:0] latched;
  realtime     access_edge, word_line_edge;

  initial begin
    for (int r = 0; r < ROWS; r++) memory[r] = 'x;
    latched = 'x;
    access_ns = 0.0;
  end

  // A cell that loses its hold margin loses its data.
  always @(hold_mv)
    if (hold_mv <= 0.0)
      for (int r = 0; r < ROWS; r++) memory[r] = 'x;

  // A word line that reaches half VDD at the far cell before the row's SRC
  // is down at VSS disturbs the row.
  realtime src_low_at, word_line_up_at;

  always @(posedge SEL_EN) begin
    access_edge = $realtime;
    src_low_at = $realtime + (clock_to_q_ns + delay(src_ns, vdd)) * 1ns;
  end

  always @(posedge WL_EN) begin
    word_line_edge = $realtime;
    word_line_up_at = $realtime + (clock_to_q_ns + delay(wl_ns, vdd)) * 1ns;
    if (!SEL_EN || word_line_up_at < src_low_at) memory[A] = 'x;
  end

  // The word line is open from WL_EN until its far end is below 0.1 V.
  realtime    word_line_fall = -1.0;
  realtime    word_line_down_at = 0.0;
  logic [3:0] open_row;

  always @(posedge WL_EN) open_row = A;

  // A write is taken as the word line closes. Write enable dropping while
  // the word line is still open, or in the same instant, cuts it short.
  always @(negedge WL_EN) begin
    word_line_fall = $realtime;
    word_line_down_at = $realtime + (clock_to_q_ns + word_line_off_ns) * 1ns;
    if (WEN && PRE_N) memory[open_row] = D;
  end

  always @(negedge WEN) if (WL_EN || word_line_fall == $realtime) memory[open_row] = 'x;

  // A write fighting the precharge leaves its row unknown.
  always @(posedge WEN) if (!PRE_N) memory[A] = 'x;
  always @(negedge PRE_N) if (WEN) memory[A] = 'x;

  // Precharge or the footer let go while the word line is open disturb the
  // open row, and an address that moves under it may open any row. A pin
  // that moves in the same instant as WL_EN falls counts either way round.
  function automatic bit open_at_release();
    return WL_EN || $realtime + (clock_to_q_ns + release_ns) * 1ns < word_line_down_at;
  endfunction

  always @(negedge SEL_EN) if (open_at_release()) memory[open_row] = 'x;
  always @(negedge PRE_N) if (open_at_release()) memory[open_row] = 'x;
  always @(A) if (open_at_release()) for (int r = 0; r < ROWS; r++) memory[r] = 'x;

  // read
  realtime     split_ready, sense_fire, data_valid;
  logic [15:0] word_sensed;
  int          reads_started = 0;
  int          reads_finished = 0;
  bit          sense_cut = 1'b0;

  always @(posedge SAE) begin
    if (!WEN) begin
      split_ready = word_line_up_at + delay(split_ns, vdd) * 1ns;
      sense_fire = $realtime + (clock_to_q_ns + delay(sae_ns, vdd)) * 1ns;
      data_valid = sense_fire + delay(sense_ns, vdd) * 1ns;
      access_ns = (data_valid - access_edge) / 1ns;
      reads_started++;
      sense_cut = 1'b0;
      Q <= #((sense_fire - $realtime)) 'x;
      // a sense amplifier fired before its split is ready latches noise
      if (split_ready <= sense_fire && word_line_edge > access_edge) begin
        word_sensed = memory[A];
        reads_finished <= #((data_valid - $realtime)) reads_started;
      end
    end
  end

  always @(reads_finished) if (reads_finished == reads_started && !sense_cut) Q = word_sensed;

  // SAE cut (by a reset) before the output latch has the word
  always @(negedge SAE)
    if ($realtime + clock_to_q_ns * 1ns < data_valid) begin
      sense_cut = 1'b1;
      Q <= #(clock_to_q_ns * 1ns) 'x;
    end

  initial Q = 'x;

endmodule
