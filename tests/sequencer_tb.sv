// Self-checking testbench of the access sequencer at 100 MHz clk and 400 MHz phase_clk.

`timescale 1ns / 1ps
`default_nettype none

module sequencer_tb;

  localparam int IDLE = 0;
  localparam int READ = 1;
  localparam int WRITE = 2;

  localparam int CYCLES = 400;
  localparam int RESET_AGAIN = 250;
  localparam real FIRST_EDGE = 10.0;
  localparam real PERIOD = 10.0;
  parameter real TOLERANCE = 0.001;

  logic       clk = 1'b0;
  logic       phase_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       ce = 1'b0;
  logic       we = 1'b0;
  logic [4:0] addr = '0;
  logic [7:0] din = '0;

  wire       pre_n, sel0, sel0_n, sel1, sel1_n, wen0, wen1, wl_en, row_en, sae;
  wire [4:1] ra;
  wire [7:0] wd, wd_n;

  sequencer dut (.*);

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

  // Operations, one a cycle; cycle n starts at FIRST_EDGE + n * PERIOD
  int         kind [CYCLES];
  logic [4:0] where [CYCLES];
  logic [7:0] data [CYCLES];
  logic       idle_we [CYCLES];
  logic       in_reset [CYCLES];
  logic [7:0] written [CYCLES];

  int failures = 0;
  int checks = 0;
  int reset_unknown = 0;
  logic [47:0] unknown_seen = '0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  function automatic real cycle_start(input int n);
    return FIRST_EDGE + n * PERIOD;
  endfunction

  // Directed transitions first, then seeded random operations
  localparam int DIRECTED = 30;
  // I idle, R read, W write; addresses are listed last first
  localparam string DIRECTED_KIND = "IIRRWRWWIRIWIIRRRWIWRIRWWRIIWR";
  localparam logic [149:0] DIRECTED_ADDR = {
    5'd20, 5'd21, 5'd10, 5'd5, 5'd1, 5'd0, 5'd1, 5'd0, 5'd1, 5'd16,
    5'd16, 5'd7, 5'd31, 5'd30, 5'd2, 5'd3, 5'd3, 5'd2, 5'd9, 5'd9,
    5'd4, 5'd31, 5'd4, 5'd11, 5'd11, 5'd11, 5'd6, 5'd6, 5'd0, 5'd0};

  initial begin : build_sequence
    int seed;
    logic [7:0] value;
    seed = 20261;

    for (int n = 0; n < CYCLES; n++) begin
      if (n < DIRECTED) begin
        kind[n]  = DIRECTED_KIND[n] == "R" ? READ : DIRECTED_KIND[n] == "W" ? WRITE : IDLE;
        where[n] = DIRECTED_ADDR[5 * n +: 5];
      end else begin
        kind[n]  = ($unsigned($random(seed)) % 5) < 2 ? READ
                 : ($unsigned($random(seed)) % 3) < 2 ? WRITE : IDLE;
        where[n] = $random(seed);
      end
      data[n]     = $random(seed);
      idle_we[n]  = $random(seed);
      in_reset[n] = n < 2 || n == RESET_AGAIN;
      if (in_reset[n])
        kind[n] = IDLE;
    end

    value = '0;
    for (int n = 0; n < CYCLES; n++) begin
      if (in_reset[n])
        value = '0;
      else if (kind[n] == WRITE)
        value = data[n];
      written[n] = value;
    end
  end

  // Expected levels
  // Outputs by index: pre_n, row_en, wl_en, sae, wen0, wen1, sel0, sel1, sel0_n, sel1_n
  function automatic logic expected(input int index, input int n, input real offset);
    int   op;
    logic half;
    logic access;
    logic read_here;
    op = kind[n];
    half = where[n][0];
    access = op != IDLE;
    read_here = op == READ && half == index[0];
    case (index)
      0, 1:    return access && offset < 5.0;
      2:       return (offset >= 1.25 && offset < 2.5) || (op == WRITE && offset >= 2.5 && offset < 3.75);
      3:       return op == READ && offset >= 2.5 && offset < 5.0;
      4, 5:    return op == WRITE && half == index[0] && offset >= 1.25 && offset < 3.75;
      6, 7:    return read_here;
      default: return !read_here;
    endcase
  endfunction

  function automatic logic level(input int index);
    logic [9:0] outputs;
    outputs = {sel1_n, sel0_n, sel1, sel0, wen1, wen0, sae, wl_en, row_en, pre_n};
    return outputs[index];
  endfunction

  string names [10] = '{"pre_n", "row_en", "wl_en", "sae", "wen0", "wen1",
                        "sel0", "sel1", "sel0_n", "sel1_n"};
  real   breaks [5] = '{0.0, 1.25, 2.5, 3.75, 5.0};
  real   samples [12] = '{0.6, 1.0, 1.6, 2.2, 2.8, 3.4, 4.0, 4.6, 5.6, 7.0, 8.5, 9.6};

  // Reset is asserted and released 7 ns into a cycle. The cycle after a reset cycle is
  // judged in full, the one before it up to 7 ns.
  function automatic logic judged(input int n);
    return n >= 1 && !in_reset[n];
  endfunction

  function automatic logic judged_at(input int n, input real offset);
    return judged(n) && !(n + 1 < CYCLES && in_reset[n + 1] && offset > 7.0 - TOLERANCE);
  endfunction

  function automatic int cycle_at(input real time_ns);
    return $rtoi($floor((time_ns - FIRST_EDGE + TOLERANCE) / PERIOD));
  endfunction

  // Edge times
  // Every change of an output must fall on a slot edge of the table with the level
  // that the table gives after it, and every such edge must occur.
  logic [4:0] seen [10];

  task automatic edge_seen(input int index);
    int   n;
    real  offset;
    logic now;
    logic found;
    n = cycle_at($realtime);
    offset = $realtime - cycle_start(n);
    now = level(index);
    found = 1'b0;
    if (n < 0 || n >= CYCLES || !judged_at(n, offset))
      return;
    checks++;
    for (int b = 0; b < 5; b++) begin
      if (offset > breaks[b] - TOLERANCE && offset < breaks[b] + TOLERANCE) begin
        if (now === expected(index, n, breaks[b] + 0.01)) begin
          found = 1'b1;
          seen[index][b] = 1'b1;
        end
      end
    end
    if (!found)
      fail($sformatf("%s changed to %b at %0.3f ns into cycle %0d (%0d)",
                     names[index], now, offset, n, kind[n]));
  endtask

  always @(pre_n)  edge_seen(0);
  always @(row_en) edge_seen(1);
  always @(wl_en)  edge_seen(2);
  always @(sae)    edge_seen(3);
  always @(wen0)   edge_seen(4);
  always @(wen1)   edge_seen(5);
  always @(sel0)   edge_seen(6);
  always @(sel1)   edge_seen(7);
  always @(sel0_n) edge_seen(8);
  always @(sel1_n) edge_seen(9);

  task automatic data_seen;
    int  n;
    real offset;
    n = cycle_at($realtime);
    offset = $realtime - cycle_start(n);
    if (n >= 0 && n < CYCLES && judged_at(n, offset)) begin
      checks++;
      if (offset > TOLERANCE)
        fail($sformatf("registered address or data changed %0.3f ns into cycle %0d", offset, n));
    end
  endtask

  always @(ra or wd or wd_n) data_seen();

  // Checks within each cycle
  task automatic check_levels(input int n, input real offset);
    int op;
    op = kind[n];
    for (int index = 0; index < 10; index++) begin
      checks++;
      if (level(index) !== expected(index, n, offset))
        fail($sformatf("%s is %b at %0.2f ns into cycle %0d (%0d)",
                       names[index], level(index), offset, n, op));
    end

    checks += 5;
    if (op == IDLE && wl_en && row_en)
      fail($sformatf("wl_en reaches a word line in idle cycle %0d", n));
    if (op != READ && sae)
      fail($sformatf("sae in cycle %0d, which is no read", n));
    if (op != WRITE && (wen0 || wen1))
      fail($sformatf("wen in cycle %0d, which is no write", n));
    if (ra !== where[n][4:1])
      fail($sformatf("ra is %h in cycle %0d, expected %h", ra, n, where[n][4:1]));
    if (wd !== written[n] || wd_n !== ~written[n])
      fail($sformatf("wd is %h in cycle %0d, expected %h", wd, n, written[n]));
  endtask

  task automatic check_reset_state(input int n);
    checks++;
    if ({pre_n, row_en, wl_en, sae, wen0, wen1, sel0, sel1} !== 8'b0
        || {sel0_n, sel1_n} !== 2'b11 || ra !== '0 || wd !== '0 || wd_n !== '1)
      fail($sformatf("outputs not at rest under reset in cycle %0d: %b %b %h %h", n,
                     {pre_n, row_en, wl_en, sae, wen0, wen1, sel0, sel1}, {sel0_n, sel1_n}, ra, wd));
  endtask

  task automatic note_unknown;
    logic [47:0] outputs;
    outputs = {pre_n, sel0, sel0_n, sel1, sel1_n, wen0, wen1, wl_en, row_en, sae, ra, wd, wd_n};
    for (int bit_index = 0; bit_index < 48; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
        unknown_seen[bit_index] = 1'b1;
  endtask

  task automatic check_edges(input int n);
    logic earlier;
    logic later;
    for (int index = 0; index < 10; index++)
      for (int b = 0; b < 5; b++) begin
        earlier = b == 0 ? expected(index, n - 1, 9.99)
                        : expected(index, n, breaks[b] - 0.01);
        later = expected(index, n, breaks[b] + 0.01);
        checks++;
        if (earlier !== later && !seen[index][b])
          fail($sformatf("%s missed its edge at %0.2f ns in cycle %0d",
                         names[index], breaks[b], n));
      end
  endtask

  // Stimulus, 3 ns before each clk edge
  initial begin : stimulus
    rst_n = 1'b0;
    #(FIRST_EDGE - 3.0);
    for (int n = 0; n < CYCLES; n++) begin
      rst_n = !in_reset[n];
      ce    = kind[n] != IDLE;
      we    = kind[n] == WRITE || (kind[n] == IDLE && idle_we[n]);
      addr  = where[n];
      din   = data[n];
      #(PERIOD);
    end
  end

  // Checks at fixed points of each cycle and, at its end, of its edges
  initial begin : checking
    #(FIRST_EDGE);
    for (int n = 0; n < CYCLES; n++) begin
      for (int index = 0; index < 10; index++)
        seen[index] = '0;
      for (int k = 0; k < 12; k++) begin
        #(samples[k] - (k == 0 ? 0.0 : samples[k - 1]));
        if (n >= 1)
          note_unknown();
        if (judged_at(n, samples[k]))
          check_levels(n, samples[k]);
        else if (in_reset[n] && samples[k] < 7.0)
          check_reset_state(n);
      end
      #(PERIOD - 0.01 - samples[11]);
      if (judged(n))
        check_edges(n);
      #0.01;
    end

    reset_unknown = $countones(unknown_seen);
    $display("cycles = %0d", CYCLES);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule

`default_nettype wire
