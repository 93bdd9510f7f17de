// Self-checking logic testbench of the Nunvex model and its access sequencer

`timescale 1ns / 1ps
`default_nettype none

module logic_tb;

  localparam int IDLE = 0;
  localparam int READ = 1;
  localparam int WRITE = 2;

  localparam int MAX_CYCLES = 640;
  localparam int RESET_CYCLES = 2;
  localparam int MARCH = 128;
  localparam int RANDOM = 240;
  localparam int LINES = 13;
  localparam real FIRST_EDGE = 10.0;
  localparam real PERIOD = 10.0;
  localparam real HALF = 5.0;
  localparam real SLOT = 1.25;
  localparam real STIMULUS = 7.0;
  localparam real WIGGLE_START = 1.9;
  localparam real WIGGLE_END = 4.3;
  localparam real DATA_VALID = 4.5;
  parameter real TOLERANCE = 0.001;
  parameter real REGISTER_DELAY = 0.0;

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

  // Cycle table
  // Cycle n starts at FIRST_EDGE + n * PERIOD. request is what ce and we ask for, kind what
  // the sequencer must perform, which is idle under reset and on the clk rise that releases it.
  int         cycles = 0;
  int         seed = 20261;
  int         request [MAX_CYCLES];
  int         kind [MAX_CYCLES];
  logic [4:0] where [MAX_CYCLES];
  logic [7:0] data [MAX_CYCLES];
  logic       idle_we [MAX_CYCLES];
  logic       wiggle [MAX_CYCLES];
  logic       assert_reset [MAX_CYCLES];
  real        release_at [MAX_CYCLES];
  logic       reset_at_rise [MAX_CYCLES];
  logic       dropped [MAX_CYCLES];
  logic [7:0] written [MAX_CYCLES];
  logic [7:0] read_value [MAX_CYCLES];
  logic [7:0] held_before [MAX_CYCLES];

  int failures = 0;
  int checks = 0;
  int reads_checked = 0;
  int idle_checked = 0;
  int dropped_checked = 0;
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

  function automatic int cycle_at(input real time_ns);
    return $rtoi($floor((time_ns - FIRST_EDGE + TOLERANCE) / PERIOD));
  endfunction

  function automatic logic [7:0] checkerboard(input logic [4:0] address);
    return ((address[4:1] + address[0]) % 2) ? 8'hff : 8'h00;
  endfunction

  task automatic add(input int op, input logic [4:0] address, input logic [7:0] value);
    if (cycles >= MAX_CYCLES)
      $fatal(1, "logic_tb: more than %0d cycles", MAX_CYCLES);
    request[cycles] = op;
    where[cycles] = address;
    data[cycles] = value;
    idle_we[cycles] = $random(seed);
    wiggle[cycles] = 1'b0;
    assert_reset[cycles] = 1'b0;
    release_at[cycles] = -1.0;
    cycles++;
  endtask

  function automatic int random_op();
    return ($unsigned($random(seed)) % 5) < 2 ? READ
         : ($unsigned($random(seed)) % 3) < 2 ? WRITE : IDLE;
  endfunction

  // Reset episode
  // rst_n falls when the inputs of a reset cycle are applied and rises offset ns into that
  // cycle. The access requested on the next clk rise is dropped, and the one after it is
  // performed: a read of the word that the dropped write aimed at, or a write read back.
  task automatic reset_episode(input real offset, input int first, input logic [4:0] address,
                               input logic [7:0] value);
    assert_reset[cycles - 1] = 1'b1;
    add(random_op(), $random(seed), $random(seed));
    release_at[cycles - 1] = offset;
    if (first == READ) begin
      add(WRITE, address, value);
      add(READ, address, $random(seed));
    end else begin
      add(READ, address, $random(seed));
      add(WRITE, address, value);
      add(READ, address, $random(seed));
    end
  endtask

  // March of the macro bench: checkerboard written ascending, then each word read and
  // written inverted ascending, then the inverse read descending.
  task automatic march_step(input int step);
    logic [4:0] address;
    if (step < 32) begin
      address = step;
      add(WRITE, address, checkerboard(address));
    end else if (step < 96) begin
      address = (step - 32) / 2;
      if (step % 2)
        add(WRITE, address, ~checkerboard(address));
      else
        add(READ, address, $random(seed));
    end else begin
      address = 127 - step;
      add(READ, address, $random(seed));
    end
  endtask

  // Directed transitions after the march
  // I idle, R read, W write; addresses are listed last first
  localparam string DIRECTED_KIND = "IIRRWRWWIRIWIIRRRWIWRIRWWRIIWR";
  localparam logic [149:0] DIRECTED_ADDR = {
    5'd20, 5'd21, 5'd10, 5'd5, 5'd1, 5'd0, 5'd1, 5'd0, 5'd1, 5'd16,
    5'd16, 5'd7, 5'd31, 5'd30, 5'd2, 5'd3, 5'd3, 5'd2, 5'd9, 5'd9,
    5'd4, 5'd31, 5'd4, 5'd11, 5'd11, 5'd11, 5'd6, 5'd6, 5'd0, 5'd0};

  initial begin : build_sequence
    int         op;
    logic       armed;
    logic       low;
    logic [7:0] value;
    logic [7:0] memory [32];
    logic [7:0] last_read;

    // Reset from time 0, released with the inputs of the last reset cycle; the cycle after
    // it asks for a write that must be dropped.
    for (int n = 0; n < RESET_CYCLES; n++)
      add(random_op(), $random(seed), $random(seed));
    release_at[RESET_CYCLES - 1] = STIMULUS;
    add(WRITE, 5'd0, 8'h5a);

    for (int step = 0; step < MARCH; step++)
      march_step(step);

    for (int step = 0; step < $size(DIRECTED_ADDR) / 5; step++) begin
      op = DIRECTED_KIND[step] == "R" ? READ : DIRECTED_KIND[step] == "W" ? WRITE : IDLE;
      add(op, DIRECTED_ADDR[5 * step +: 5], $random(seed));
    end

    // Back-to-back writes of opposite data, to one word and to its pair partner
    add(WRITE, 5'd12, 8'h5a);
    add(WRITE, 5'd12, 8'ha5);
    add(READ, 5'd12, 8'h00);
    add(WRITE, 5'd12, 8'h00);
    add(WRITE, 5'd12, 8'hff);
    add(WRITE, 5'd12, 8'h00);
    add(READ, 5'd12, 8'h00);
    add(WRITE, 5'd31, 8'hff);
    add(WRITE, 5'd30, 8'h00);
    add(READ, 5'd31, 8'h00);
    add(READ, 5'd30, 8'h00);
    add(WRITE, 5'd30, 8'hff);
    add(WRITE, 5'd31, 8'h00);
    add(READ, 5'd30, 8'h00);
    add(READ, 5'd31, 8'h00);
    add(WRITE, 5'd1, 8'h96);
    add(WRITE, 5'd0, 8'h69);
    add(WRITE, 5'd1, 8'h69);
    add(WRITE, 5'd0, 8'h96);
    add(READ, 5'd1, 8'h00);
    add(READ, 5'd0, 8'h00);

    // Read right after a write: same word, pair partner, another row
    add(WRITE, 5'd7, 8'hc3);
    add(READ, 5'd7, 8'h00);
    add(WRITE, 5'd7, 8'h3c);
    add(READ, 5'd6, 8'h00);
    add(WRITE, 5'd6, 8'h0f);
    add(READ, 5'd7, 8'h00);
    add(WRITE, 5'd7, 8'hf0);
    add(READ, 5'd20, 8'h00);
    add(READ, 5'd7, 8'h00);
    add(WRITE, 5'd20, 8'h81);
    add(READ, 5'd21, 8'h00);
    add(WRITE, 5'd21, 8'h7e);
    add(READ, 5'd20, 8'h00);

    // Idle cycles with the address held, then moving; some move every input while clk is
    // high, which the latches must not pass. 28 and 29 share a row, so ra holds there too.
    add(READ, 5'd13, 8'h00);
    add(IDLE, 5'd13, 8'h00);
    add(IDLE, 5'd13, 8'hff);
    wiggle[cycles - 1] = 1'b1;
    add(IDLE, 5'd13, 8'h00);
    add(WRITE, 5'd13, 8'h5c);
    add(IDLE, 5'd13, 8'ha3);
    add(IDLE, 5'd13, 8'h00);
    add(IDLE, 5'd14, 8'h00);
    add(IDLE, 5'd3, 8'hff);
    add(IDLE, 5'd28, 8'h00);
    wiggle[cycles - 1] = 1'b1;
    add(IDLE, 5'd29, 8'h00);
    add(READ, 5'd29, 8'h00);
    add(READ, 5'd13, 8'h00);

    // Reset released in each slot of a cycle, with a read and with a write as first access
    for (int slot = 0; slot < 8; slot++)
      for (int first = READ; first <= WRITE; first++)
        reset_episode(SLOT * slot + SLOT / 2, first, 5'(7 * slot + 3 * first), $random(seed));

    for (int n = 0; n < RANDOM; n++) begin
      add(random_op(), $random(seed), $random(seed));
      wiggle[cycles - 1] = ($unsigned($random(seed)) % 4) == 0;
    end

    // Reset state at each clk rise, and the access each cycle performs
    low = 1'b1;
    for (int n = 0; n < cycles; n++) begin
      if (release_at[n] >= 0.0 && assert_reset[n])
        $fatal(1, "logic_tb: cycle %0d both releases and asserts reset", n);
      reset_at_rise[n] = low;
      armed = n > 0 && !reset_at_rise[n - 1] && !assert_reset[n - 1];
      kind[n] = armed ? request[n] : IDLE;
      dropped[n] = !low && !armed;
      if (release_at[n] >= 0.0)
        low = 1'b0;
      if (assert_reset[n])
        low = 1'b1;
    end

    // Expected write register and read data; the array keeps its data through reset. A
    // dropped write carries the inverse of the word, so that a write let through shows.
    value = '0;
    last_read = 'x;
    for (int a = 0; a < 32; a++)
      memory[a] = 'x;
    for (int n = 0; n < cycles; n++) begin
      held_before[n] = last_read;
      read_value[n] = 'x;
      if (dropped[n] && request[n] == WRITE && !$isunknown(memory[where[n]]))
        data[n] = ~memory[where[n]];
      if (reset_at_rise[n])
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
  // Lines by index: pre_n, row_en, wl_en, sae, wen0, wen1, sel0, sel1, sel0_n, sel1_n, ra,
  // wd, wd_n. row_en and ra come from latches that follow the inputs while clk is low, so
  // after the clk fall they take the request on the inputs, which changes at STIMULUS.
  function automatic logic running(input int n, input real offset);
    return !reset_at_rise[n] && !(assert_reset[n] && offset >= STIMULUS);
  endfunction

  function automatic int input_cycle(input int n, input real offset);
    return offset >= STIMULUS ? n + 1 : n;
  endfunction

  function automatic logic [7:0] expected(input int index, input int n, input real offset);
    int   op;
    int   next;
    logic live;
    logic access;
    logic first;
    logic read_here;
    op = kind[n];
    live = running(n, offset);
    access = op != IDLE;
    first = offset < HALF;
    // The select flip-flops have no reset, so a reset asserted within a read clears them
    // only at the next clk rise.
    read_here = !reset_at_rise[n] && op == READ && where[n][0] == index[0];
    next = input_cycle(n, offset);
    case (index)
      0:  return access && first;
      1:  return first ? access : live && next < cycles && request[next] != IDLE;
      2:  return (op == READ && offset >= 1.25 && offset < 2.5)
              || (op == WRITE && offset >= 1.25 && offset < 3.75);
      3:  return op == READ && offset >= 2.5 && offset < HALF;
      4, 5: return op == WRITE && where[n][0] == index[0] && offset >= 1.25 && offset < 3.75;
      6, 7: return read_here;
      8, 9: return !read_here;
      10: if (first)
            return n > 0 && running(n - 1, PERIOD) ? where[n][4:1] : 4'b0;
          else
            return live ? where[next < cycles ? next : cycles - 1][4:1] : 4'b0;
      11: return live ? written[n] : 8'h00;
      default: return live ? ~written[n] : 8'hff;
    endcase
  endfunction

  function automatic logic [7:0] level(input int index);
    logic [9:0] outputs;
    outputs = {sel1_n, sel0_n, sel1, sel0, wen1, wen0, sae, wl_en, row_en, pre_n};
    case (index)
      10:      return ra;
      11:      return wd;
      12:      return wd_n;
      default: return outputs[index];
    endcase
  endfunction

  string names [LINES] = '{"pre_n", "row_en", "wl_en", "sae", "wen0", "wen1",
                           "sel0", "sel1", "sel0_n", "sel1_n", "ra", "wd", "wd_n"};
  real   breaks [6] = '{0.0, 1.25, 2.5, 3.75, HALF, STIMULUS};
  real   samples [13] = '{0.6, 1.0, 1.6, 2.2, 2.8, 3.4, 4.0, 4.6, 5.6, 6.5, 7.5, 8.5, 9.6};

  function automatic logic judged(input int n);
    return n >= 1 && n < cycles;
  endfunction

  // Edge times
  // Every change of a line must fall on a slot edge or the input change, with the level
  // that the table gives after it, and every edge of the table must occur. ra and wd are
  // several latches or flip-flops, which may pass through mixed values within one time
  // step, so for them the time is checked here and the value at the sample points.
  logic [5:0]        seen [LINES];
  logic [LINES-1:0]  moved [MAX_CYCLES][6];
  logic [LINES-1:0]  moved_elsewhere [MAX_CYCLES];

  initial
    for (int n = 0; n < MAX_CYCLES; n++) begin
      moved_elsewhere[n] = '0;
      for (int b = 0; b < 6; b++)
        moved[n][b] = '0;
    end

  task automatic line_moved(input int index);
    int  n;
    real offset;
    logic found;
    n = cycle_at($realtime);
    offset = $realtime - cycle_start(n);
    found = 1'b0;
    if (!judged(n))
      return;
    checks++;
    for (int b = 0; b < 6; b++)
      if (offset > breaks[b] - TOLERANCE && offset < breaks[b] + TOLERANCE) begin
        if (index >= 10 ? expected(index, n, breaks[b] + 0.01) !== edge_before(index, n, b)
                        : level(index) === expected(index, n, breaks[b] + 0.01)) begin
          found = 1'b1;
          seen[index][b] = 1'b1;
        end
        moved[n][b][index] = 1'b1;
      end
    if (!found) begin
      moved_elsewhere[n][index] = 1'b1;
      fail($sformatf("%s changed to %h at %0.3f ns into cycle %0d (%0d)",
                     names[index], level(index), offset, n, kind[n]));
    end
  endtask

  function automatic logic [7:0] edge_before(input int index, input int n, input int b);
    return b == 0 ? expected(index, n - 1, PERIOD - 0.01) : expected(index, n, breaks[b] - 0.01);
  endfunction

  always @(pre_n)  line_moved(0);
  always @(row_en) line_moved(1);
  always @(wl_en)  line_moved(2);
  always @(sae)    line_moved(3);
  always @(wen0)   line_moved(4);
  always @(wen1)   line_moved(5);
  always @(sel0)   line_moved(6);
  always @(sel1)   line_moved(7);
  always @(sel0_n) line_moved(8);
  always @(sel1_n) line_moved(9);
  always @(ra)     line_moved(10);
  always @(wd)     line_moved(11);
  always @(wd_n)   line_moved(12);

  task automatic check_edges(input int n);
    for (int index = 0; index < LINES; index++)
      for (int b = 0; b < 6; b++) begin
        checks++;
        if (edge_before(index, n, b) !== expected(index, n, breaks[b] + 0.01) && !seen[index][b])
          fail($sformatf("%s missed its edge at %0.2f ns in cycle %0d", names[index], breaks[b], n));
      end
  endtask

  // Precharge order
  // Precharge must not start while sense enable is still high.
  always @(negedge pre_n) begin : precharge_started
    int n;
    n = cycle_at($realtime);
    if (judged(n)) begin
      checks++;
      if (sae !== 1'b0)
        fail($sformatf("pre_n fell with sae at %b in cycle %0d", sae, n));
    end
  end

  // Idle cycles
  // An idle cycle, or one whose request is dropped after reset, moves no line once its
  // clk rise has ended the previous read's column select. ra may follow the address when
  // the inputs change, and row_en may rise there when the next request is an access. In
  // the dropped cycle both latches open at the clk fall with reset gone, so ra and row_en
  // may move there instead.
  localparam logic [LINES-1:0] SELECTS = 13'b0_0011_1100_0000;
  localparam logic [LINES-1:0] ROW_EN = 13'b1 << 1;
  localparam logic [LINES-1:0] RA = 13'b1 << 10;

  task automatic check_idle(input int n);
    logic [LINES-1:0] allowed;
    logic [LINES-1:0] stray;
    if (kind[n] != IDLE || reset_at_rise[n] || assert_reset[n] || n + 1 >= cycles)
      return;
    idle_checked++;
    checks += 4;

    allowed = kind[n - 1] == READ ? SELECTS : '0;
    if (moved[n][0] & ~allowed)
      fail($sformatf("idle cycle %0d moved %b at its clk rise", n, moved[n][0] & ~allowed));

    stray = moved_elsewhere[n] | moved[n][1] | moved[n][2] | moved[n][3];
    allowed = dropped[n] ? RA | (request[n + 1] != IDLE ? ROW_EN : '0) : '0;
    stray = stray | (moved[n][4] & ~allowed);
    if (stray)
      fail($sformatf("idle cycle %0d moved %b before its inputs changed", n, stray));

    allowed = (where[n + 1][4:1] != where[n][4:1] ? RA : '0) | (request[n + 1] != IDLE ? ROW_EN : '0);
    if (moved[n][5] & ~allowed)
      fail($sformatf("idle cycle %0d moved %b when its inputs changed", n, moved[n][5] & ~allowed));
  endtask

  // Slot order at the array
  // The model's word lines, precharge, sense enable and write drivers are checked as
  // they move, and each access is checked at the end of its cycle for what it opened.
  logic [15:0] rows_opened [MAX_CYCLES];
  logic        sensed [MAX_CYCLES];
  logic [1:0]  halves_written [MAX_CYCLES];

  initial
    for (int n = 0; n < MAX_CYCLES; n++) begin
      rows_opened[n] = '0;
      sensed[n] = 1'b0;
      halves_written[n] = '0;
    end

  // The cycle of an array event, or -1 where it is not judged
  function automatic int array_cycle();
    int n;
    n = cycle_at($realtime);
    return judged(n) ? n : -1;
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

  // The gate netlist's run delays every flip-flop and latch by REGISTER_DELAY, which t_wl
  // already holds, but not the clk path to pre_n, so the word lines get that much longer.
  always @(posedge precharge_on) begin : precharge_returned
    int n;
    n = array_cycle();
    if (n >= 0) begin
      checks++;
      if (word_line !== '0 && REGISTER_DELAY > 0.0)
        #(REGISTER_DELAY + 0.001);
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
    row = kind[n] == IDLE ? 16'b0 : 16'b1 << where[n][4:1];
    checks += 3;
    if (rows_opened[n] !== row)
      fail($sformatf("cycle %0d (%0d) opened word lines %h, expected %h", n, kind[n], rows_opened[n], row));
    if (sensed[n] !== (kind[n] == READ))
      fail($sformatf("cycle %0d (%0d) sensed %b", n, kind[n], sensed[n]));
    if (halves_written[n] !== (kind[n] == WRITE ? 2'b01 << where[n][0] : 2'b00))
      fail($sformatf("cycle %0d (%0d) drove write halves %b", n, kind[n], halves_written[n]));
    if (dropped[n]) begin
      dropped_checked++;
      if (request[n] == IDLE)
        fail($sformatf("cycle %0d is dropped after reset but requests nothing", n));
    end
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
    for (int index = 0; index < LINES; index++) begin
      checks++;
      if (level(index) !== expected(index, n, offset))
        fail($sformatf("%s is %h at %0.2f ns into cycle %0d (%0d), expected %h",
                       names[index], level(index), offset, n, op, expected(index, n, offset)));
    end

    checks += 3;
    if (op == IDLE && wl_en)
      fail($sformatf("wl_en in idle cycle %0d", n));
    if (op != READ && sae)
      fail($sformatf("sae in cycle %0d, which is no read", n));
    if (op != WRITE && (wen0 || wen1))
      fail($sformatf("wen in cycle %0d, which is no write", n));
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

  // Stimulus
  // The inputs change STIMULUS ns into the cycle before the one that captures them. In a
  // wiggle cycle every input moves while clk is high and is put back before clk falls.
  task automatic apply(input int n);
    ce  = request[n] != IDLE;
    we  = request[n] == WRITE || (request[n] == IDLE && idle_we[n]);
    addr = where[n];
    din = data[n];
  endtask

  initial begin : stimulus
    #(FIRST_EDGE - PERIOD + STIMULUS);
    for (int n = 0; n < cycles; n++) begin
      apply(n);
      if (wiggle[n]) begin
        #(PERIOD - STIMULUS + WIGGLE_START);
        {ce, we, addr, din} = $random(seed);
        #(WIGGLE_END - WIGGLE_START);
        apply(n);
        #(STIMULUS - WIGGLE_END);
      end else
        #(PERIOD);
    end
    ce = 1'b0;
  end

  initial begin : reset_driver
    real now;
    rst_n = 1'b0;
    #(FIRST_EDGE);
    for (int n = 0; n < cycles; n++) begin
      now = 0.0;
      if (release_at[n] >= 0.0) begin
        #(release_at[n]);
        now = release_at[n];
        rst_n = 1'b1;
      end
      if (assert_reset[n]) begin
        #(STIMULUS - now);
        now = STIMULUS;
        rst_n = 1'b0;
      end
      #(PERIOD - now);
    end
  end

  // Checks at fixed points of each cycle, the read at DATA_VALID, and at its end the
  // edges, the access and the idle rule
  initial begin : checking
    real now;
    #(FIRST_EDGE);
    for (int n = 0; n < cycles; n++) begin
      for (int index = 0; index < LINES; index++)
        seen[index] = '0;
      now = 0.0;
      for (int k = 0; k < 13; k++) begin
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
        if (judged(n))
          check_levels(n, samples[k]);
        if (reset_at_rise[n])
          check_reset_state(n);
      end
      #(PERIOD - 0.01 - now);
      if (judged(n)) begin
        check_edges(n);
        check_access(n);
        check_idle(n);
      end
      #0.01;
    end

    reset_unknown = $countones(unknown_seen);
    $display("cycles = %0d", cycles);
    $display("checks = %0d", checks);
    $display("reads_checked = %0d", reads_checked);
    $display("idle_checked = %0d", idle_checked);
    $display("dropped_checked = %0d", dropped_checked);
    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule

`default_nettype wire
