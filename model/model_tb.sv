// Far-cell read access of the Nunvex model, the same reads as the transistor reference.

`timescale 1ns / 1ps
`default_nettype none

module model_tb;

  localparam real FIRST_EDGE = 10.0;
  localparam real PERIOD = 10.0;
  localparam logic [4:0] FAR = 5'd31;

  logic       clk = 1'b0;
  logic       phase_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       ce = 1'b0;
  logic       we = 1'b0;
  logic [4:0] addr = '0;
  logic [7:0] din = '0;
  wire  [7:0] dout;

  nunvex_model dut (.*);

  // Clocks
  initial forever begin
    phase_clk = 1'b1;
    #1.25 phase_clk = 1'b0;
    #1.25;
  end

  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #5 clk = 1'b0;
      #5;
    end
  end

  // Last dout change
  real changed = 0.0;

  always @(dout)
    changed = $realtime;

  int failures = 0;
  real worst_rise = -1.0;
  real worst_fall = -1.0;

  task automatic operate(input logic write, input logic [4:0] where, input logic [7:0] data);
    @(negedge clk);
    ce = 1'b1;
    we = write;
    addr = where;
    din = write ? data : 8'h00;
  endtask

  // Read a word and check it at the end of its cycle
  task automatic read_far(input logic [4:0] where, input logic [7:0] expected);
    real edge_time;
    logic [7:0] previous;
    operate(1'b0, where, 8'h00);
    previous = dout;
    @(posedge clk);
    edge_time = $realtime;
    #(PERIOD - 0.5);
    if (dout !== expected) begin
      failures++;
      $display("FAIL %0.3f ns: read %h, expected %h", $realtime, dout, expected);
    end else if ((^previous) !== 1'bx && previous !== expected) begin
      if (expected[7]) begin
        if (changed - edge_time > worst_rise)
          worst_rise = changed - edge_time;
      end else if (changed - edge_time > worst_fall)
        worst_fall = changed - edge_time;
    end
  endtask

  // Two idle cycles in reset, then the far column's 15 other rows set opposite to its far
  // cell, and the pair partner's the other way round. The partner's read sets dout to 0,
  // so the far cell's read gives a rising dout and the partner's next read a falling one.
  initial begin
    repeat (2) @(negedge clk);
    #2 rst_n = 1'b1;
    for (int row = 0; row < 15; row++) begin
      operate(1'b1, {row[3:0], 1'b1}, 8'h00);
      operate(1'b1, {row[3:0], 1'b0}, 8'hFF);
    end
    operate(1'b1, FAR, 8'hFF);
    operate(1'b1, FAR - 5'd1, 8'h00);
    read_far(FAR - 5'd1, 8'h00);
    read_far(FAR, 8'hFF);
    read_far(FAR - 5'd1, 8'h00);
    @(negedge clk);
    ce = 1'b0;

    $display("failures = %0d", failures);
    if (worst_rise >= 0.0 && worst_fall >= 0.0) begin
      $display("access_rise_ns = %0.4f", worst_rise);
      $display("access_fall_ns = %0.4f", worst_fall);
      $display("access_ns = %0.4f", worst_rise > worst_fall ? worst_rise : worst_fall);
    end
    $display("split_mv = %0.1f", dut.split_mv);
    $finish;
  end

endmodule

`default_nettype wire
