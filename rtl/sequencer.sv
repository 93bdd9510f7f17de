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
  // clk is buffered once for the flip-flops and latches, with no tree. The paths that use
  // clk as data, the precharge release and the data gate take it from the pin.
  wire phase_n;
  wire clk_b;

  sky130_fd_sc_hd__clkinv_2 phase_inverter (.A(phase_clk), .Y(phase_n));
  sky130_fd_sc_hd__clkbuf_4 clk_buffer (.A(clk), .X(clk_b));

  // Reset, released on a clk rise
  wire run_n;

  sky130_fd_sc_hd__dfrtp_1 run_flop (.CLK(clk_b), .D(1'b1), .RESET_B(rst_n), .Q(run_n));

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

  // Slot state
  // clk_seen samples clk on every phase_clk fall. first_half is high from the clk rise to
  // the clk fall, retimed by a toggle and its copy on the clk fall, so it never changes
  // near a phase_clk fall. early samples it on every phase_clk rise and is low only from
  // 7.5 to 2.5 ns.
  wire clk_seen;
  wire toggle;
  wire toggle_n;
  wire toggle_copy;
  wire first_half = toggle ^ toggle_copy;
  wire early;

  sky130_fd_sc_hd__dfxtp_1 clk_sample (.CLK(phase_n), .D(clk), .Q(clk_seen));
  sky130_fd_sc_hd__dfrtp_1 toggle_flop (.CLK(clk_b), .D(toggle_n), .RESET_B(run_n), .Q(toggle));
  sky130_fd_sc_hd__inv_1 toggle_inverter (.A(toggle), .Y(toggle_n));
  sky130_fd_sc_hd__dfrtn_1 copy_flop (.CLK_N(clk_b), .D(toggle), .RESET_B(run_n), .Q(toggle_copy));
  sky130_fd_sc_hd__dfxtp_1 early_flop (.CLK(phase_clk), .D(first_half), .Q(early));

  // Access window
  // Launched on phase_clk falls. The (clk, clk_seen) pair tells the four falls apart: a read's
  // window opens at 8.75 ns of the cycle before, one period ahead of the word gate, and a
  // write's window is the write pulse itself, from 1.25 to 3.75 ns.
  wire window;
  wire window_next = !clk_seen & access_l & (clk ? write_l : !write_l);

  sky130_fd_sc_hd__dfxtp_1 window_flop (.CLK(phase_n), .D(window_next), .Q(window));

  // Word line
  // A read's word line is phase_n through the word gate, 1.25 to 2.5 ns. A write's is the
  // window, and the word gate stays shut in a write, so no pulse passes from one to the other.
  wire word_pulse;
  wire write_window;

  sky130_fd_sc_hd__and2_1 write_gate (.A(window), .B(write_l), .X(write_window));

  sky130_fd_sc_hd__dlclkp_1 word_gate (.CLK(phase_n), .GATE(window & !write_l), .GCLK(word_pulse));
  sky130_fd_sc_hd__or2_2 word_driver (.A(word_pulse), .B(write_window), .X(wl_en));

  // Read requests and column selects, on the clk rise
  // The selects stay on until the next capture, because the data lines precharge through them.
  logic read0_q;
  logic read1_q;

  always_ff @(posedge clk_b) begin
    read0_q <= access_l & !write_l & !addr[0];
    read1_q <= access_l & !write_l & addr[0];
  end

  sky130_fd_sc_hd__buf_2 sel0_driver   (.A(read0_q), .X(sel0));
  sky130_fd_sc_hd__inv_2 sel0_n_driver (.A(read0_q), .Y(sel0_n));
  sky130_fd_sc_hd__buf_2 sel1_driver   (.A(read1_q), .X(sel1));
  sky130_fd_sc_hd__inv_2 sel1_n_driver (.A(read1_q), .Y(sel1_n));

  // Sense enable
  // The sense gate passes the phase_clk rise at 2.5 ns, and the a21oi loop holds sense enable
  // from there until clk falls at 5.0 ns. The read request reaches the gate only through the
  // clk-rise registers and first_half, so the latches reopening at 5.0 ns cannot fire it.
  wire sense_pulse;
  wire sae_n;

  sky130_fd_sc_hd__dlclkp_1 sense_gate (
    .CLK(phase_clk), .GATE((read0_q | read1_q) & first_half & !early), .GCLK(sense_pulse));
  sky130_fd_sc_hd__a21oi_2 sense_hold (.A1(sae), .A2(clk_b), .B1(sense_pulse), .Y(sae_n));
  sky130_fd_sc_hd__inv_8 sense_driver (.A(sae_n), .Y(sae));

  // Precharge and row enable
  // Precharge is released on the clk rise of an access and returns on the clk fall, but not
  // before sense enable has fallen, so the sense latch is never fed a rising data line.
  sky130_fd_sc_hd__a21o_4 pre_driver (.A1(clk), .A2(access_l), .B1(sae), .X(pre_n));
  sky130_fd_sc_hd__buf_2 row_driver (.A(access_l), .X(row_en));

  assign ra = row_l;

  // Write data and column, clocked in write cycles only
  // The data gate takes clk ahead of the buffer, so the write data's hold against din
  // changing 0.5 ns after the clk rise does not have to cover the buffer as well.
  wire        data_clk;
  logic [7:0] data_q;
  logic       column_q;

  sky130_fd_sc_hd__dlclkp_1 data_gate (.CLK(clk), .GATE(ce & we & run_n), .GCLK(data_clk));

  always_ff @(posedge data_clk or negedge run_n)
    if (!run_n) begin
      data_q   <= '0;
      column_q <= 1'b0;
    end else begin
      data_q   <= din;
      column_q <= addr[0];
    end

  assign wd   = data_q;
  assign wd_n = ~data_q;

  // Write enables
  // first_half clears them at 5.0 ns as well, though the window has closed by then.
  wire wen0_n;
  wire wen1_n;

  sky130_fd_sc_hd__nand3b_1 wen0_gate (.A_N(column_q), .B(write_window), .C(first_half), .Y(wen0_n));
  sky130_fd_sc_hd__inv_4 wen0_driver (.A(wen0_n), .Y(wen0));
  sky130_fd_sc_hd__nand3_1 wen1_gate (.A(column_q), .B(write_window), .C(first_half), .Y(wen1_n));
  sky130_fd_sc_hd__inv_4 wen1_driver (.A(wen1_n), .Y(wen1));

endmodule

`default_nettype wire
