// Access sequencer of the Nunvex SRAM.
// The request, address and write data are registered on clk, and two flip-flops on
// the falling edge of phase_clk sample clk to find the slot within the cycle. The
// word-line, sense-enable and precharge-clear edges are phase_clk itself passed
// through gates whose enables settle while the gate is blocked, so no flip-flop
// clock-to-output lies in the read access path and no pulse can glitch.

`default_nettype none

module sequencer (
  input  wire       clk,
  input  wire       phase_clk,
  input  wire       rst_n,
  input  wire       ce,
  input  wire       we,
  input  wire [4:0] addr,
  input  wire [7:0] din,
  output wire       pre_n,
  output wire       sel0,
  output wire       sel0_n,
  output wire       sel1,
  output wire       sel1_n,
  output wire       wen0,
  output wire       wen1,
  output wire       wl_en,
  output wire       row_en,
  output wire       sae,
  output wire [4:1] ra,
  output wire [7:0] wd,
  output wire [7:0] wd_n
);

  // Phase clock polarities
  wire phase_n;
  wire phase_late;

  sky130_fd_sc_hd__clkinv_2 phase_inverter (.A(phase_clk), .Y(phase_n));
  sky130_fd_sc_hd__clkinv_1 phase_delay (.A(phase_n), .Y(phase_late));

  // Slot counter
  // Both samples are taken on the phase_clk fall, 1.25 ns away from every clk edge.
  // The states are S0 (8.75 to 1.25 ns), S1 (1.25 to 3.75), S2 (3.75 to 6.25) and S3.
  // Reset holds S3, which opens no gate.
  logic clk_sample;
  logic clk_sample_late;

  always_ff @(posedge phase_n or negedge rst_n)
    if (!rst_n) begin
      clk_sample      <= 1'b0;
      clk_sample_late <= 1'b1;
    end else begin
      clk_sample      <= clk;
      clk_sample_late <= clk_sample;
    end

  wire slot_s0 = !clk_sample && !clk_sample_late;
  wire slot_s1 =  clk_sample && !clk_sample_late;
  wire slot_s2 =  clk_sample &&  clk_sample_late;

  // Request registers
  // access_q is cleared at 5.0 ns, so it can end the precharge release. The read
  // selects are kept until the next capture (the data lines precharge through them).
  logic access_q;
  logic read0_q;
  logic read1_q;
  logic write0_q;
  logic write1_q;
  logic [4:1] row_q;
  wire  access_clear;
  wire  access_reset_n = rst_n && !access_clear;

  always_ff @(posedge clk or negedge access_reset_n)
    if (!access_reset_n)
      access_q <= 1'b0;
    else
      access_q <= ce;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      read0_q  <= 1'b0;
      read1_q  <= 1'b0;
      write0_q <= 1'b0;
      write1_q <= 1'b0;
      row_q    <= '0;
    end else begin
      read0_q  <= ce && !we && !addr[0];
      read1_q  <= ce && !we &&  addr[0];
      write0_q <= ce &&  we && !addr[0];
      write1_q <= ce &&  we &&  addr[0];
      row_q    <= addr[4:1];
    end

  wire read  = read0_q || read1_q;
  wire write = write0_q || write1_q;

  // Write data, clocked in write cycles only
  wire  data_clk;
  logic [7:0] data_q;

  sky130_fd_sc_hd__dlclkp_1 data_gate (.CLK(clk), .GATE(ce && we), .GCLK(data_clk));

  always_ff @(posedge data_clk or negedge rst_n)
    if (!rst_n)
      data_q <= '0;
    else
      data_q <= din;

  // Word-line pulse
  // Each slot gate is a NAND with phase_n or phase_clk. The latched ones use a kit
  // latch that opens only once phase_n is low, so its output never moves while the
  // NAND passes the clock. The gates themselves see no request, because it is not
  // known before the first one closes at 1.25 ns. word_first therefore opens in slot 1
  // of every cycle (row_en keeps it off the word lines in an idle cycle), and the
  // request joins in the last stage, while the gate that it enables is blocked.
  // word_second extends a write to 3.75 ns and turns on one inverter before
  // word_first turns off, so the write pulse has no dip at 2.5 ns.
  wire word_open;
  wire word_first_n;
  wire word_second_n;
  wire write_n = !write;

  sky130_fd_sc_hd__dlxtn_1 word_latch (.D(slot_s0), .GATE_N(phase_n), .Q(word_open));
  sky130_fd_sc_hd__nand2_1 word_first_gate (.A(phase_n), .B(word_open), .Y(word_first_n));
  sky130_fd_sc_hd__nand2_1 word_second_gate (.A(phase_clk), .B(slot_s1), .Y(word_second_n));
  sky130_fd_sc_hd__o21ai_2 word_driver (
    .A1(word_second_n), .A2(write_n), .B1(word_first_n), .Y(wl_en));

  // Sense enable, reads only
  // sense_first rises with phase_clk at 2.5 ns but falls only with phase_late, so it
  // still overlaps the latched sense_second when that one has opened at 3.75 ns.
  // sense_slots is high from 2.5 to 5.0 ns of every cycle, and the read request is
  // applied in the line driver.
  wire sense_open;
  wire sense_first_n;
  wire sense_second_n;
  wire sense_slots;
  wire sae_n;

  sky130_fd_sc_hd__o21ai_1 sense_first_gate (
    .A1(phase_clk), .A2(phase_late), .B1(slot_s1), .Y(sense_first_n));
  sky130_fd_sc_hd__dlxtn_1 sense_latch (.D(slot_s1), .GATE_N(phase_n), .Q(sense_open));
  sky130_fd_sc_hd__nand2_1 sense_second_gate (.A(phase_n), .B(sense_open), .Y(sense_second_n));
  sky130_fd_sc_hd__nand2_2 sense_or (.A(sense_first_n), .B(sense_second_n), .Y(sense_slots));
  sky130_fd_sc_hd__nand2_4 sense_gate (.A(sense_slots), .B(read), .Y(sae_n));
  sky130_fd_sc_hd__inv_8 sense_driver (.A(sae_n), .Y(sae));

  // Precharge release ends at 5.0 ns
  sky130_fd_sc_hd__and2_1 clear_gate (.A(phase_clk), .B(slot_s2), .X(access_clear));

  // Line drivers
  sky130_fd_sc_hd__buf_4 pre_driver (.A(access_q), .X(pre_n));
  sky130_fd_sc_hd__buf_1 row_driver (.A(access_q), .X(row_en));

  sky130_fd_sc_hd__buf_2 sel0_driver   (.A(read0_q), .X(sel0));
  sky130_fd_sc_hd__inv_2 sel0_n_driver (.A(read0_q), .Y(sel0_n));
  sky130_fd_sc_hd__buf_2 sel1_driver   (.A(read1_q), .X(sel1));
  sky130_fd_sc_hd__inv_2 sel1_n_driver (.A(read1_q), .Y(sel1_n));

  wire wen0_n;
  wire wen1_n;

  sky130_fd_sc_hd__nand2_2 wen0_gate (.A(wl_en), .B(write0_q), .Y(wen0_n));
  sky130_fd_sc_hd__inv_4 wen0_driver (.A(wen0_n), .Y(wen0));
  sky130_fd_sc_hd__nand2_2 wen1_gate (.A(wl_en), .B(write1_q), .Y(wen1_n));
  sky130_fd_sc_hd__inv_4 wen1_driver (.A(wen1_n), .Y(wen1));

  assign ra   = row_q;
  assign wd   = data_q;
  assign wd_n = ~data_q;

endmodule

`default_nettype wire
