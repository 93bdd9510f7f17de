// Access sequencer of the Nunvex SRAM.
// The word line opens on a phase_clk fall and sense enable on a phase_clk rise, each through
// a kit clock gate whose enable was launched one whole phase_clk period earlier by an edge
// of the same polarity, so no flip-flop clock-to-output lies in the read path. A write's word
// line is the access window itself, and sense enable is held by a set-reset loop until clk
// falls. Row address and access request are latched while clk is low, half a cycle early.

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

  // Clocks
  // clk is buffered once and reaches every clk sink from that buffer, with no tree.
  wire phase_n;
  wire clk_b;

  sky130_fd_sc_hd__clkinv_2 phase_inverter (.A(phase_clk), .Y(phase_n));
  sky130_fd_sc_hd__clkbuf_4 clk_buffer (.A(clk), .X(clk_b));

  // Reset, released on a clk rise
  wire run_n;

  sky130_fd_sc_hd__dfrtp_1 run_flop (.CLK(clk_b), .D(rst_n), .RESET_B(rst_n), .Q(run_n));

  // Input latches, open while clk is low
  // An access requested on the clk rise that releases reset is dropped whole, and the row
  // address rests at 0 under reset.
  wire       access_l;
  wire       write_l;
  wire [4:1] row_l;

  sky130_fd_sc_hd__dlxtn_1 access_latch (.D(ce & run_n), .GATE_N(clk_b), .Q(access_l));
  sky130_fd_sc_hd__dlxtn_1 write_latch (.D(we), .GATE_N(clk_b), .Q(write_l));
  sky130_fd_sc_hd__dlxtn_1 row_latch1 (.D(addr[1] & run_n), .GATE_N(clk_b), .Q(row_l[1]));
  sky130_fd_sc_hd__dlxtn_1 row_latch2 (.D(addr[2] & run_n), .GATE_N(clk_b), .Q(row_l[2]));
  sky130_fd_sc_hd__dlxtn_1 row_latch3 (.D(addr[3] & run_n), .GATE_N(clk_b), .Q(row_l[3]));
  sky130_fd_sc_hd__dlxtn_1 row_latch4 (.D(addr[4] & run_n), .GATE_N(clk_b), .Q(row_l[4]));

  // Access window
  // Launched on phase_clk falls. clk_seen samples clk there, so it is low only at the
  // 6.25 and 8.75 ns falls, and the window itself tells those two apart. The window opens
  // at 8.75 ns of the cycle before every access, one period ahead of the word gate, and
  // closes at 1.25 ns in a read and at 3.75 ns in a write.
  wire clk_seen;
  wire window;
  wire window_next = !clk_seen & access_l & (!window | write_l);

  sky130_fd_sc_hd__dfxtp_1 clk_sample (.CLK(phase_n), .D(clk_b), .Q(clk_seen));
  sky130_fd_sc_hd__dfrtp_1 window_flop (.CLK(phase_n), .D(window_next), .RESET_B(run_n), .Q(window));

  // Word line
  // A read's word line is phase_n through the word gate, 1.25 to 2.5 ns. A write's is the
  // window from the 1.25 ns fall, where clk_seen rises, to its close at 3.75 ns, and the
  // word gate stays shut in a write, so no pulse passes from one to the other. Reset shuts
  // the word line at once. A sense enable already fired ends at the clk fall.
  wire word_pulse;
  wire write_window;

  sky130_fd_sc_hd__and3_1 write_gate (.A(window), .B(write_l), .C(clk_seen), .X(write_window));

  sky130_fd_sc_hd__dlclkp_1 word_gate (.CLK(phase_n), .GATE(window & !write_l), .GCLK(word_pulse));
  sky130_fd_sc_hd__o21a_2 word_driver (.A1(word_pulse), .A2(write_window), .B1(run_n), .X(wl_en));

  // Read requests and column selects, on the clk rise
  // The selects stay on until the next capture, because the data lines precharge through them.
  wire read0_q;
  wire read1_q;

  sky130_fd_sc_hd__dfxtp_1 read0_flop (.CLK(clk_b), .D(access_l & !write_l & !addr[0]), .Q(read0_q));
  sky130_fd_sc_hd__dfxtp_1 read1_flop (.CLK(clk_b), .D(access_l & !write_l & addr[0]), .Q(read1_q));
  sky130_fd_sc_hd__buf_2 sel0_driver   (.A(read0_q), .X(sel0));
  sky130_fd_sc_hd__inv_2 sel0_n_driver (.A(read0_q), .Y(sel0_n));
  sky130_fd_sc_hd__buf_2 sel1_driver   (.A(read1_q), .X(sel1));
  sky130_fd_sc_hd__inv_2 sel1_n_driver (.A(read1_q), .Y(sel1_n));

  // The sense gate gets a request of its own, away from the select lines' load. Sense enable
  // clears it, so the gate passes only the 2.5 ns rise, and the latches reopening at 5.0 ns
  // cannot reach the gate before the next clk rise.
  wire read_q;

  sky130_fd_sc_hd__dfrtp_1 read_flop (.CLK(clk_b), .D(access_l & !write_l), .RESET_B(!sae & run_n), .Q(read_q));

  // Sense enable
  // The sense gate passes the phase_clk rise at 2.5 ns, and the a21oi loop holds sense enable
  // from there until clk falls at 5.0 ns.
  wire sense_pulse;
  wire sae_n;

  sky130_fd_sc_hd__dlclkp_1 sense_gate (.CLK(phase_clk), .GATE(read_q), .GCLK(sense_pulse));
  sky130_fd_sc_hd__a21oi_2 sense_hold (.A1(sae), .A2(clk_b), .B1(sense_pulse), .Y(sae_n));
  sky130_fd_sc_hd__inv_8 sense_driver (.A(sae_n), .Y(sae));

  // Precharge and row enable
  // Precharge is released on the clk rise of an access and returns on the clk fall, but not
  // before sense enable has fallen, so the sense latch is never fed a rising data line.
  sky130_fd_sc_hd__a21o_4 pre_driver (.A1(clk_b), .A2(access_l), .B1(sae), .X(pre_n));
  sky130_fd_sc_hd__buf_2 row_driver (.A(access_l), .X(row_en));

  assign ra = row_l;

  // Write data and column, clocked in write cycles only
  // The request latches are shut while clk is high, so a plain AND gates clk here. It is
  // faster than a clock-gate cell, which the write data's hold against din changing 0.5 ns
  // after the clk rise needs.
  wire data_clk;
  wire column_q;

  sky130_fd_sc_hd__and3_2 data_gate (.A(access_l), .B(write_l), .C(clk_b), .X(data_clk));
  sky130_fd_sc_hd__dfrtp_1 column_flop (.CLK(data_clk), .D(addr[0]), .RESET_B(run_n), .Q(column_q));

  // Each data flop drives wd and wd_n from its own two outputs, so neither waits on an inverter.
  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : data_bits
    sky130_fd_sc_hd__dfrbp_1 data_flop (
      .CLK(data_clk), .D(din[bit_index]), .RESET_B(run_n), .Q(wd[bit_index]), .Q_N(wd_n[bit_index]));
  end

  // Write enables
  wire wen0_n;
  wire wen1_n;

  sky130_fd_sc_hd__nand2b_1 wen0_gate (.A_N(column_q), .B(write_window), .Y(wen0_n));
  sky130_fd_sc_hd__inv_4 wen0_driver (.A(wen0_n), .Y(wen0));
  sky130_fd_sc_hd__nand2_1 wen1_gate (.A(column_q), .B(write_window), .Y(wen1_n));
  sky130_fd_sc_hd__inv_4 wen1_driver (.A(wen1_n), .Y(wen1));

endmodule

`default_nettype wire
