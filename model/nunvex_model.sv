// Timed real-number model of the Nunvex read and write around the real sequencer.
// The sequencer's gate outputs are delayed to the far word line and the far sense
// amplifier by the characterised t_wl and t_sae, the bitline split at sense enable
// follows from the cell read current and the bitline capacitance, and the latch
// decides in a time that grows as the split shrinks. Parameters come from the
// file named by +params=PATH, one "name value" a line.

`timescale 1ns / 1ps
`default_nettype none

module nunvex_model (
  input  wire       clk,
  input  wire       phase_clk,
  input  wire       rst_n,
  input  wire       ce,
  input  wire       we,
  input  wire [4:0] addr,
  input  wire [7:0] din,
  output logic [7:0] dout
);

  localparam int ROWS = 16;
  localparam int COLUMNS = 16;
  localparam int BITS = 8;

  // Sequencer
  wire       pre_n;
  wire       sel0;
  wire       sel0_n;
  wire       sel1;
  wire       sel1_n;
  wire       wen0;
  wire       wen1;
  wire       wl_en;
  wire       row_en;
  wire       sae;
  wire [4:1] ra;
  wire [7:0] wd;
  wire [7:0] wd_n;

  sequencer control (
    .clk(clk), .phase_clk(phase_clk), .rst_n(rst_n), .ce(ce), .we(we), .addr(addr), .din(din),
    .pre_n(pre_n), .sel0(sel0), .sel0_n(sel0_n), .sel1(sel1), .sel1_n(sel1_n),
    .wen0(wen0), .wen1(wen1), .wl_en(wl_en), .row_en(row_en), .sae(sae),
    .ra(ra), .wd(wd), .wd_n(wd_n));

  // Parameters
  real vdd_v;
  real t_wl_ns;
  real t_sae_ns;
  real i_read_ua;
  real i_leak_ua;
  real c_bl_ff;
  real t_sense_ns;
  real split_ref_mv;
  real tau_sense_ns;
  real split_low_mv;
  real word_line_delay = 0.0;
  real sense_delay = 0.0;
  real v_resolve_mv;
  real t_out_ns;
  real t_write_ns;

  localparam real WORD_SLOT_NS = 1.25;
  localparam real SENSE_SLOT_NS = 2.5;
  localparam int PARAMETERS = 13;
  string parameter_names [PARAMETERS] = '{
    "vdd_v", "t_wl_ns", "t_sae_ns", "i_read_ua", "i_leak_ua", "c_bl_ff",
    "t_sense_ns", "split_ref_mv", "tau_sense_ns", "v_resolve_mv", "t_out_ns", "t_write_ns",
    "split_low_mv"};

  // Parameter file
  // Every parameter must be given exactly once, so a stale or cut file stops the run.
  initial begin : read_parameters
    string path;
    string line;
    string name;
    real   value;
    real   values [PARAMETERS];
    bit    given [PARAMETERS];
    int    file;
    int    fields;
    int    number;
    int    index;

    foreach (given[i])
      given[i] = 1'b0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "nunvex_model: no +params=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "nunvex_model: cannot open %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      fields = $sscanf(line, "%s %f", name, value);
      if (name == "")
        continue;
      if (fields != 2)
        $fatal(1, "nunvex_model: %s line %0d is not 'name value'", path, number);
      index = -1;
      foreach (parameter_names[i])
        if (parameter_names[i] == name)
          index = i;
      if (index < 0)
        $fatal(1, "nunvex_model: unknown parameter %s in %s", name, path);
      if (given[index])
        $fatal(1, "nunvex_model: %s gives %s twice", path, name);
      values[index] = value;
      given[index] = 1'b1;
    end
    $fclose(file);
    foreach (parameter_names[i])
      if (!given[i])
        $fatal(1, "nunvex_model: %s has no %s", path, parameter_names[i]);

    vdd_v = values[0];
    t_wl_ns = values[1];
    t_sae_ns = values[2];
    i_read_ua = values[3];
    i_leak_ua = values[4];
    c_bl_ff = values[5];
    t_sense_ns = values[6];
    split_ref_mv = values[7];
    tau_sense_ns = values[8];
    v_resolve_mv = values[9];
    t_out_ns = values[10];
    t_write_ns = values[11];
    split_low_mv = values[12];
    if (c_bl_ff <= 0.0 || split_ref_mv <= 0.0 || vdd_v <= 0.0 || split_low_mv <= 0.0)
      $fatal(1, "nunvex_model: c_bl_ff, split_ref_mv, split_low_mv and vdd_v must be positive");
    if (t_wl_ns < WORD_SLOT_NS || t_sae_ns < SENSE_SLOT_NS)
      $fatal(1, "nunvex_model: t_wl_ns and t_sae_ns must lie after their phase_clk edges");
    word_line_delay = t_wl_ns - WORD_SLOT_NS;
    sense_delay = t_sae_ns - SENSE_SLOT_NS;
  end

  // Word lines
  // The decoder, word-line driver and line together take t_wl from clk to the far end.
  // The sequencer's gate opens at the phase_clk edge 1.25 ns after clk, so the rest of
  // t_wl is applied after whatever edge the sequencer gives, and the same delay to the
  // closing edge. A sequencer that opens the gate in the wrong slot moves the word line
  // with it. Sense enable is handled in the same way from its 2.5 ns edge.
  logic [ROWS-1:0] row_decoded;
  logic [ROWS-1:0] word_line = '0;

  always_comb
    for (int r = 0; r < ROWS; r++)
      row_decoded[r] = wl_en && row_en && (ra == 4'(r));

  always @(row_decoded)
    word_line <= #(word_line_delay) row_decoded;

  // Sense enable at the far amplifier
  logic sense_enable = 1'b0;

  always @(sae)
    sense_enable <= #(sense_delay) sae;

  // Precharge and write drivers
  logic       precharge_on;
  logic [1:0] write_on;

  always_comb begin
    precharge_on = !pre_n;
    write_on = {wen1, wen0};
  end

  real release_time = 0.0;

  always @(negedge precharge_on)
    release_time = $realtime;

  // Array, stored[row][column], bit b on columns 2b and 2b+1
  logic [COLUMNS-1:0] stored [ROWS];

  initial
    for (int r = 0; r < ROWS; r++)
      stored[r] = 'x;

  // Write
  // The far cell crosses t_write after its word line opens, and only a write pulse
  // (word line and write driver together) that lasts that long writes the cell.
  real write_start [ROWS][2];
  logic    write_pending [ROWS][2];

  initial
    for (int r = 0; r < ROWS; r++)
      for (int h = 0; h < 2; h++)
        write_pending[r][h] = 1'b0;

  always @(word_line or write_on)
    for (int r = 0; r < ROWS; r++)
      for (int h = 0; h < 2; h++)
        if (word_line[r] === 1'b1 && write_on[h] === 1'b1) begin
          if (!write_pending[r][h]) begin
            write_pending[r][h] = 1'b1;
            write_start[r][h] = $realtime;
            write_cross(r, h, wd);
          end
        end else
          write_pending[r][h] = 1'b0;

  task automatic write_cross(input int row, input int half, input logic [BITS-1:0] data);
    real started;
    started = write_start[row][half];
    fork
      begin
        #(t_write_ns);
        if (write_pending[row][half] && write_start[row][half] == started)
          for (int b = 0; b < BITS; b++)
            stored[row][2 * b + half] = data[b];
        else
          $display("nunvex_model: %0.3f ns write pulse of row %0d, half %0d ended before the cell crossed",
                   $realtime, row, half);
      end
    join_none
  endtask

  // Read
  // split = (I_read (t_sae - t_wl) - n I_leak (t_sae - t_release)) / C_bl, where n cells of
  // the column hold the opposite value and leak onto the bitline that should stay high.
  real     split_mv = 0.0;
  logic [ROWS-1:0] last_open = '0;
  logic    any_open = 1'b0;
  real word_open_time = 0.0;
  logic    read_waiting = 1'b0;
  logic    sensed = 1'b0;
  real decide_time [BITS];
  logic    deciding [BITS];

  initial
    for (int b = 0; b < BITS; b++)
      deciding[b] = 1'b0;

  initial
    dout = 'x;

  function automatic real decision_ns(input real split);
    return t_sense_ns + tau_sense_ns * $ln(split_ref_mv / split);
  endfunction

  always @(posedge sense_enable) begin : sense
    int   half;
    int   column;
    int   open_rows;
    int   opposite;
    logic value;
    real  split;
    real  smallest;
    real  window;

    sensed = 1'b1;
    half = sel1 === 1'b1 ? 1 : 0;
    smallest = vdd_v * 1000.0;
    window = $realtime - word_open_time;
    for (int b = 0; b < BITS; b++) begin
      column = 2 * b + half;
      value = 1'bx;
      open_rows = 0;
      for (int r = 0; r < ROWS; r++)
        if (last_open[r]) begin
          open_rows++;
          value = open_rows == 1 ? stored[r][column] : (value === stored[r][column] ? value : 1'bx);
        end
      opposite = 0;
      if (value !== 1'bx)
        for (int r = 0; r < ROWS; r++)
          if (!last_open[r] && stored[r][column] !== value)
            opposite++;
      if (open_rows == 0 || (sel0 === sel1))
        split = 0.0;
      else
        split = 1000.0 * (i_read_ua * window - opposite * i_leak_ua * ($realtime - release_time)) / c_bl_ff;
      if (split > vdd_v * 1000.0)
        split = vdd_v * 1000.0;
      if (split < smallest)
        smallest = split;
      if (value === 1'bx || split < v_resolve_mv || split < split_low_mv) begin
        dout[b] <= #(t_out_ns) 1'bx;
        deciding[b] = 1'b0;
      end else begin
        decide_time[b] = $realtime + decision_ns(split);
        deciding[b] = 1'b1;
        dout[b] <= #(decision_ns(split) + t_out_ns) value;
      end
    end
    split_mv = smallest;
    if (smallest < v_resolve_mv)
      $display("nunvex_model: %0.3f ns read fails, split %0.1f mV against %0.1f mV resolved",
               $realtime, smallest, v_resolve_mv);
    else if (smallest < split_low_mv)
      $display("nunvex_model: %0.3f ns split %0.1f mV is below the %0.1f mV that the decision time was characterised at",
               $realtime, smallest, split_low_mv);
  end

  // A sense enable that ends before a latch has decided leaves its dout unknown.
  always @(negedge sense_enable)
    for (int b = 0; b < BITS; b++)
      if (deciding[b] && decide_time[b] > $realtime) begin
        dout[b] <= #(decide_time[b] - $realtime + t_out_ns) 1'bx;
        $display("nunvex_model: %0.3f ns sense enable ended before bit %0d decided", $realtime, b);
      end

  // Rows open during the last word-line pulse, kept for the read at sense enable,
  // because the word line closes about when sense enable arrives.

  always @(word_line)
    if ((|word_line) === 1'b1) begin
      if (!any_open) begin
        word_open_time = $realtime;
        last_open = '0;
      end
      any_open = 1'b1;
      last_open = last_open | word_line;
    end else
      any_open = 1'b0;

  // Read without sense enable
  // Every read must have sensed by the time precharge returns, or by the next word-line slot.
  always @(posedge wl_en or posedge precharge_on) begin
    if (read_waiting && !sensed) begin
      dout <= 'x;
      $display("nunvex_model: %0.3f ns read ended without sense enable", $realtime);
    end
    if (wl_en === 1'b1 && precharge_on !== 1'b1) begin
      read_waiting = sel0 === 1'b1 || sel1 === 1'b1;
      sensed = 1'b0;
    end else
      read_waiting = 1'b0;
  end

endmodule

`default_nettype wire
