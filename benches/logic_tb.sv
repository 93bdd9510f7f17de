// Self-checking logic testbench of the Nunvex model and its access sequencer.

`timescale 1ns / 1ps
`default_nettype none

module logic_tb;

  localparam int IDLE = 0;
  localparam int READ = 1;
  localparam int WRITE = 2;

  localparam int RESET_CYCLES = 2;
  localparam int MARCH = 128;
  localparam int DIRECTED = 30;
  localparam int CYCLES = 440;
  localparam int RESET_AGAIN = 300;
  localparam real FIRST_EDGE = 10.0;
  localparam real PERIOD = 10.0;
  localparam real DATA_VALID = 4.5;
  parameter real TOLERANCE = 0.001;

  logic       clk = 1'b0;
  logic       phase_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       ce = 1'b0;
  logic       we = 1'b0;
  logic [4:0] addr = '0;
  logic [7:0] din = '0;
  wire  [7:0] dout;

  nunvex_model dut (.*);

  // Sequencer outputs and model nodes
  wire       pre_n = dut.control.pre_n;
  wire       sel0 = dut.control.sel0;
  wire       sel0_n = dut.control.sel0_n;
  wire       sel1 = dut.control.sel1;
  wire       sel1_n = dut.control.sel1_n;
  wire       wen0 = dut.control.wen0;
  wire       wen1 = dut.control.wen1;
  wire       wl_en = dut.control.wl_en;
  wire       row_en = dut.control.row_en;
  wire       sae = dut.control.sae;
  wire [4:1] ra = dut.control.ra;
  wire [7:0] wd = dut.control.wd;
  wire [7:0] wd_n = dut.control.wd_n;

  wire [15:0] word_line = dut.word_line;
  wire        precharge_on = dut.precharge_on;
  wire        sense_enable = dut.sense_enable;
  wire [1:0]  write_on = dut.write_on;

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
  logic [7:0] read_value [CYCLES];
  logic [7:0] held_before [CYCLES];

  int failures = 0;
  int checks = 0;
  int reads_checked = 0;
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

  function automatic logic [7:0] checkerboard(input logic [4:0] address);
    return ((address[4:1] + address[0]) % 2) ? 8'hff : 8'h00;
  endfunction

  // March of the macro bench: checkerboard written ascending, then each word read and
  // written inverted ascending, then the inverse read descending.
  task automatic march_step(input int step, output int op, output logic [4:0] address,
                            output logic [7:0] value);
    if (step < 32) begin
      op = WRITE;
      address = step;
      value = checkerboard(address);
    end else if (step < 96) begin
      address = (step - 32) / 2;
      op = step % 2 ? WRITE : READ;
      value = step % 2 ? ~checkerboard(address) : checkerboard(address);
    end else begin
      op = READ;
      address = 127 - step;
      value = ~checkerboard(address);
    end
  endtask

  // Directed transitions after the march, then seeded random operations
  // I idle, R read, W write; addresses are listed last first
  localparam string DIRECTED_KIND = "IIRRWRWWIRIWIIRRRWIWRIRWWRIIWR";
  localparam logic [149:0] DIRECTED_ADDR = {
    5'd20, 5'd21, 5'd10, 5'd5, 5'd1, 5'd0, 5'd1, 5'd0, 5'd1, 5'd16,
    5'd16, 5'd7, 5'd31, 5'd30, 5'd2, 5'd3, 5'd3, 5'd2, 5'd9, 5'd9,
    5'd4, 5'd31, 5'd4, 5'd11, 5'd11, 5'd11, 5'd6, 5'd6, 5'd0, 5'd0};

  initial begin : build_sequence
    int seed;
    int op;
    int step;
    logic [4:0] address;
    logic [7:0] value;
    logic [7:0] memory [32];
    logic [7:0] last_read;
    logic [7:0] march_value;
    seed = 20261;

    for (int n = 0; n < CYCLES; n++) begin
      step = n - RESET_CYCLES;
      data[n] = $random(seed);
      if (step >= 0 && step < MARCH) begin
        march_step(step, op, address, march_value);
        kind[n] = op;
        where[n] = address;
        if (op == WRITE)
          data[n] = march_value;
      end else if (step >= MARCH && step < MARCH + DIRECTED) begin
        step = step - MARCH;
        kind[n] = DIRECTED_KIND[step] == "R" ? READ : DIRECTED_KIND[step] == "W" ? WRITE : IDLE;
        where[n] = DIRECTED_ADDR[5 * step +: 5];
      end else begin
        kind[n] = ($unsigned($random(seed)) % 5) < 2 ? READ
                : ($unsigned($random(seed)) % 3) < 2 ? WRITE : IDLE;
        where[n] = $random(seed);
      end
      idle_we[n] = $random(seed);
      in_reset[n] = n < RESET_CYCLES || n == RESET_AGAIN;
      if (in_reset[n])
        kind[n] = IDLE;
    end

    // Expected register and read data; the array keeps its data through reset
    value = '0;
    last_read = 'x;
    for (int a = 0; a < 32; a++)
      memory[a] = 'x;
    for (int n = 0; n < CYCLES; n++) begin
      held_before[n] = last_read;
      read_value[n] = 'x;
      if (in_reset[n])
        value = '0;
      else if (kind[n] == WRITE) begin
        value = data[n];
        memory[where[n]] = data[n];
      end else if (kind[n] == READ) begin
        read_value[n] = memory[where[n]];
        last_read = memory[where[n]];
      end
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

  // Sequencer edge times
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

  // Slot order at the array
  // The model's word lines, precharge, sense enable and write drivers are checked as
  // they move, and each access is checked at the end of its cycle for what it opened.
  logic [15:0] rows_opened [CYCLES];
  logic        sensed [CYCLES];
  logic [1:0]  halves_written [CYCLES];

  initial
    for (int n = 0; n < CYCLES; n++) begin
      rows_opened[n] = '0;
      sensed[n] = 1'b0;
      halves_written[n] = '0;
    end

  // The cycle of an array event, or -1 where it is not judged
  function automatic int array_cycle();
    int  n;
    real offset;
    n = cycle_at($realtime);
    offset = $realtime - cycle_start(n);
    return n >= 0 && n < CYCLES && judged_at(n, offset) ? n : -1;
  endfunction

  logic [15:0] word_line_before = '0;

  always @(word_line) begin : word_line_moved
    int n;
    logic [15:0] opened;
    opened = word_line & ~word_line_before;
    word_line_before = word_line;
    n = array_cycle();
    if (n >= 0) begin
      checks++;
      if ($isunknown(word_line))
        fail($sformatf("word lines unknown (%b) in cycle %0d", word_line, n));
      if (opened != 0) begin
        rows_opened[n] = rows_opened[n] | opened;
        if (precharge_on !== 1'b0)
          fail($sformatf("word lines %h opened while the bitlines precharge in cycle %0d", opened, n));
        if (kind[n] == IDLE)
          fail($sformatf("word lines %h opened in idle cycle %0d", opened, n));
      end
    end
  end

  always @(posedge precharge_on) begin : precharge_returned
    int n;
    n = array_cycle();
    if (n >= 0) begin
      checks++;
      if (word_line !== '0)
        fail($sformatf("precharge returned with word lines %h open in cycle %0d", word_line, n));
    end
  end

  always @(posedge sense_enable) begin : sense_fired
    int n;
    n = array_cycle();
    if (n >= 0) begin
      checks++;
      sensed[n] = 1'b1;
      if (kind[n] != READ)
        fail($sformatf("sense enable in cycle %0d, which is no read", n));
      if (rows_opened[n] == '0)
        fail($sformatf("sense enable before any word line in cycle %0d", n));
    end
  end

  always @(write_on) begin : write_driven
    int n;
    n = array_cycle();
    if (n >= 0) begin
      checks++;
      halves_written[n] = halves_written[n] | write_on;
      if (write_on !== 2'b00 && kind[n] != WRITE)
        fail($sformatf("write drivers %b on in cycle %0d, which is no write", write_on, n));
    end
  end

  task automatic check_access(input int n);
    logic [15:0] row;
    row = 16'b1 << where[n][4:1];
    checks += 3;
    if (rows_opened[n] !== (kind[n] == IDLE ? 16'b0 : row))
      fail($sformatf("cycle %0d (%0d) opened word lines %h, expected %h", n, kind[n], rows_opened[n],
                     kind[n] == IDLE ? 16'b0 : row));
    if (sensed[n] !== (kind[n] == READ))
      fail($sformatf("cycle %0d (%0d) sensed %b", n, kind[n], sensed[n]));
    if (halves_written[n] !== (kind[n] == WRITE ? 2'b01 << where[n][0] : 2'b00))
      fail($sformatf("cycle %0d (%0d) drove write halves %b", n, kind[n], halves_written[n]));
  endtask

  // Read data
  // dout must hold the word read at DATA_VALID after clk and keep it until the next
  // read; samples between 3.4 ns and DATA_VALID of a read cycle are left out because
  // dout may move there.
  task automatic check_read(input int n);
    checks++;
    reads_checked++;
    if (dout !== read_value[n])
      fail($sformatf("dout is %h at %0.1f ns in read %0d of address %0d, expected %h",
                     dout, DATA_VALID, n, where[n], read_value[n]));
  endtask

  task automatic check_held(input int n, input real offset);
    logic [7:0] value;
    value = kind[n] == READ && offset > DATA_VALID ? read_value[n] : held_before[n];
    if ($isunknown(value) || (kind[n] == READ && offset > 3.4 && offset < DATA_VALID))
      return;
    checks++;
    if (dout !== value)
      fail($sformatf("dout is %h at %0.2f ns into cycle %0d, expected %h held", dout, offset, n, value));
  endtask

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
    check_held(n, offset);
  endtask

  task automatic check_reset_state(input int n);
    checks++;
    if ({pre_n, row_en, wl_en, sae, wen0, wen1, sel0, sel1} !== 8'b0
        || {sel0_n, sel1_n} !== 2'b11 || ra !== '0 || wd !== '0 || wd_n !== '1)
      fail($sformatf("outputs not at rest under reset in cycle %0d: %b %b %h %h", n,
                     {pre_n, row_en, wl_en, sae, wen0, wen1, sel0, sel1}, {sel0_n, sel1_n}, ra, wd));
  endtask

  // Reset test
  // Every sequencer output must be known from the first cycle after reset on. dout is
  // not counted, because the output latch holds nothing until the first read.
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

  // Checks at fixed points of each cycle, the read at DATA_VALID, and at its end the
  // edges and the access
  initial begin : checking
    real now;
    #(FIRST_EDGE);
    for (int n = 0; n < CYCLES; n++) begin
      for (int index = 0; index < 10; index++)
        seen[index] = '0;
      now = 0.0;
      for (int k = 0; k < 12; k++) begin
        if (kind[n] == READ && now < DATA_VALID && samples[k] > DATA_VALID) begin
          #(DATA_VALID - now);
          now = DATA_VALID;
          if (judged(n))
            check_read(n);
        end
        #(samples[k] - now);
        now = samples[k];
        if (n >= 1)
          note_unknown();
        if (judged_at(n, samples[k]))
          check_levels(n, samples[k]);
        else if (in_reset[n] && samples[k] < 7.0)
          check_reset_state(n);
      end
      #(PERIOD - 0.01 - now);
      if (judged(n)) begin
        check_edges(n);
        check_access(n);
      end
      #0.01;
    end

    reset_unknown = $countones(unknown_seen);
    $display("cycles = %0d", CYCLES);
    $display("checks = %0d", checks);
    $display("reads_checked = %0d", reads_checked);
    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule

`default_nettype wire
