`timescale 1ns / 1ps

module march_tb;

  localparam int RUN_CYCLES = 2000;
  localparam real SETUP_NS = 0.5;
  localparam real HOLD_NS = 0.3;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        busy, done, pass;
  logic [3:0]  fail_addr;
  logic [15:0] fail_bits;
  logic        mem_en, mem_wen;
  logic [3:0]  mem_a;
  logic [15:0] mem_d, mem_q;

  march engine (
    .clk, .rst_n, .start, .busy, .done, .pass, .fail_addr, .fail_bits,
    .mem_en, .mem_wen, .mem_a, .mem_d, .mem_q
  );

  retbit_model macro (
    .clk, .en(mem_en), .wen(mem_wen), .a(mem_a), .d(mem_d), .q(mem_q)
  );

  always #5 clk = ~clk;

  // fault of the case
  // a transition fault keeps the cell from rising, and a coupling fault forces the victim to
  // value when the aggressor rises, or falls with falling set
  typedef enum {NONE, STUCK, SEVERAL_STUCK, TRANSITION, COUPLING} fault_kind;

  string       name;
  fault_kind   kind = NONE;
  int          word, bit_index, aggressor_word, aggressor_bit;
  logic        value;
  logic        falling = 1'b0;
  int          stuck_words [3];
  int          stuck_bits [3];
  logic        expect_pass;
  logic [3:0]  expect_addr;
  logic [15:0] expect_bits;

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "march_tb: no +case=NAME");
    expect_pass = 1'b0;
    if (name == "clean") begin
      expect_pass = 1'b1;
    end else if (name == "stuck_at_0") begin
      kind = STUCK; word = 9; bit_index = 4; value = 1'b0;
      expect_addr = 4'd9; expect_bits = 16'h0010;
    end else if (name == "stuck_at_1") begin
      kind = STUCK; word = 2; bit_index = 15; value = 1'b1;
      expect_addr = 4'd2; expect_bits = 16'h8000;
    end else if (name == "stuck_at_x") begin
      // a cell that reads unknown must fail like any other miss
      kind = STUCK; word = 5; bit_index = 3; value = 1'bx;
      expect_addr = 4'd5; expect_bits = 16'h0008;
    end else if (name == "transition_up") begin
      kind = TRANSITION; word = 14; bit_index = 7;
      expect_addr = 4'd14; expect_bits = 16'h0080;
    end else if (name == "coupling_words") begin
      // same column with the aggressor below the victim, which only the down-going elements
      // sensitise in every background
      kind = COUPLING; aggressor_word = 6; aggressor_bit = 9; word = 7; bit_index = 9;
      value = 1'b0;
      expect_addr = 4'd7; expect_bits = 16'h0200;
    end else if (name == "coupling_bits") begin
      // the solid background writes both bits alike, so the first to sensitise it is 5555
      kind = COUPLING; aggressor_word = 10; aggressor_bit = 1; word = 10; bit_index = 0;
      value = 1'b1;
      expect_addr = 4'd10; expect_bits = 16'h0001;
    end else if (name == "final_read") begin
      // the victim lies above its aggressor and is forced to 1 after down(r1,w0) has read and
      // cleared it, so only the final up(r0) sees it
      kind = COUPLING; falling = 1'b1; aggressor_word = 4; aggressor_bit = 15; word = 11;
      bit_index = 15; value = 1'b1;
      expect_addr = 4'd11; expect_bits = 16'h8000;
    end else if (name == "down_read_word_0") begin
      // word 1 falls just before down(r1,w0) reads word 0, and at no other time while word 0
      // holds 1
      kind = COUPLING; falling = 1'b1; aggressor_word = 1; aggressor_bit = 15; word = 0;
      bit_index = 15; value = 1'b0;
      expect_addr = 4'd0; expect_bits = 16'h8000;
    end else if (name == "several_addresses") begin
      // up(r0,w1) meets word 3 first, and the last failing read of the run is at word 12
      kind = SEVERAL_STUCK; value = 1'b1;
      stuck_words[0] = 12; stuck_bits[0] = 13;
      stuck_words[1] = 3;  stuck_bits[1] = 9;
      stuck_words[2] = 7;  stuck_bits[2] = 10;
      expect_addr = 4'd3; expect_bits = 16'h0200;
    end else begin
      $fatal(1, "march_tb: unknown case %s", name);
    end
  end

  // fault injection
  // the model stores a write about 2.6 ns after the rising edge and samples a read about 1.3 ns
  // after it, so the storage is corrected on the falling edge, between the two
  logic [15:0] previous [0:15];

  always @(negedge clk) begin
    case (kind)
      STUCK:
        macro.mem[word][bit_index] = value;
      SEVERAL_STUCK:
        for (int index = 0; index < 3; index++) macro.mem[stuck_words[index]][stuck_bits[index]] = value;
      TRANSITION:
        if (previous[word][bit_index] === 1'b0 && macro.mem[word][bit_index] === 1'b1)
          macro.mem[word][bit_index] = 1'b0;
      COUPLING:
        if (previous[aggressor_word][aggressor_bit] === falling
            && macro.mem[aggressor_word][aggressor_bit] === !falling)
          macro.mem[word][bit_index] = value;
      default: ;
    endcase
    for (int row = 0; row < 16; row++) previous[row] = macro.mem[row];
  end

  // setup and hold of the macro inputs
  realtime last_edge = -1.0e9;
  realtime last_change = -1.0e9;
  int      timing_violations = 0;

  always @(posedge clk) begin
    if ($realtime - last_change < SETUP_NS) timing_violations++;
    last_edge = $realtime;
  end

  always @(mem_en, mem_wen, mem_a, mem_d) begin
    if ($realtime - last_edge < HOLD_NS) timing_violations++;
    last_change = $realtime;
  end

  // reference march c-
  // written from the algorithm, not from the engine. D is compared on writes only, since the
  // macro ignores it in a read.
  localparam int OPERATIONS = 800;

  logic        reference_write [OPERATIONS];
  logic [3:0]  reference_address [OPERATIONS];
  logic [15:0] reference_data [OPERATIONS];
  int          listed = 0;

  function automatic logic [15:0] background(input int index);
    case (index)
      1:       background = 16'h5555;
      2:       background = 16'h3333;
      3:       background = 16'h0F0F;
      4:       background = 16'h00FF;
      default: background = 16'h0000;
    endcase
  endfunction

  task automatic add(input logic write, input int address, input logic [15:0] data);
    reference_write[listed] = write;
    reference_address[listed] = address[3:0];
    reference_data[listed] = data;
    listed++;
  endtask

  initial begin : reference
    logic [15:0] zero, one;
    for (int index = 0; index < 5; index++) begin
      zero = background(index);
      one = ~zero;
      for (int address = 0; address < 16; address++) add(1'b1, address, zero);
      for (int address = 0; address < 16; address++) begin
        add(1'b0, address, zero);
        add(1'b1, address, one);
      end
      for (int address = 0; address < 16; address++) begin
        add(1'b0, address, one);
        add(1'b1, address, zero);
      end
      for (int address = 15; address >= 0; address--) begin
        add(1'b0, address, zero);
        add(1'b1, address, one);
      end
      for (int address = 15; address >= 0; address--) begin
        add(1'b0, address, one);
        add(1'b1, address, zero);
      end
      for (int address = 0; address < 16; address++) add(1'b0, address, zero);
    end
    if (listed != OPERATIONS) $fatal(1, "march_tb: reference list of %0d operations", listed);
  end

  // what the engine issues, at every edge at which the macro samples it
  int    issued = 0;
  int    order_errors = 0;
  string first_order_error = "";

  task automatic order_error(input string text);
    if (order_errors == 0) first_order_error = text;
    order_errors++;
  endtask

  always @(posedge clk) begin
    if (mem_en === 1'b1) begin
      if (issued >= OPERATIONS)
        order_error($sformatf("operation %0d beyond the list", issued));
      else if (mem_wen !== reference_write[issued] || mem_a !== reference_address[issued]
               || (reference_write[issued] && mem_d !== reference_data[issued]))
        order_error($sformatf("operation %0d is wen %b a %0d d %h, expected wen %b a %0d d %h",
                              issued, mem_wen, mem_a, mem_d, reference_write[issued],
                              reference_address[issued], reference_data[issued]));
      issued++;
    end else if (mem_en !== 1'b0) begin
      order_error($sformatf("en unknown after operation %0d", issued));
    end else if (issued > 0 && issued < OPERATIONS) begin
      order_error($sformatf("en low after operation %0d", issued));
    end
  end

  // one run of the engine
  string problems = "";

  task automatic run_engine(input int number);
    int cycles;

    issued = 0;
    order_errors = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    if (busy !== 1'b1 || done !== 1'b0)
      problems = {problems, $sformatf(" run %0d did not start;", number)};

    cycles = 0;
    while (done !== 1'b1 && cycles < RUN_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1) begin
      $display("run %s: timeout after %0d cycles", name, RUN_CYCLES);
      $finish(0);
    end

    $display("  run %0d: %0d cycles, pass %b, fail_addr %0d, fail_bits %h",
             number, cycles, pass, fail_addr, fail_bits);
    if (busy !== 1'b0)
      problems = {problems, $sformatf(" run %0d busy after done;", number)};
    if (cycles != OPERATIONS + 1)
      problems = {problems, $sformatf(" run %0d took %0d cycles, expected %0d;", number, cycles,
                                      OPERATIONS + 1)};
    if (issued != OPERATIONS)
      problems = {problems, $sformatf(" run %0d issued %0d operations, expected %0d;", number,
                                      issued, OPERATIONS)};
    if (order_errors != 0)
      problems = {problems, $sformatf(" run %0d issued %0d operations out of order, first %s;",
                                      number, order_errors, first_order_error)};
    if (pass !== expect_pass)
      problems = {problems, $sformatf(" run %0d pass %b, expected %b;", number, pass, expect_pass)};
    else if (!expect_pass && fail_addr !== expect_addr)
      problems = {problems, $sformatf(" run %0d fail_addr %0d, expected %0d;", number, fail_addr,
                                      expect_addr)};
    else if (!expect_pass && fail_bits !== expect_bits)
      problems = {problems, $sformatf(" run %0d fail_bits %h, expected %h;", number, fail_bits,
                                      expect_bits)};
  endtask

  // two runs, the second from the state the first left
  initial begin
    rst_n = 1'b0;
    #12 rst_n = 1'b1;
    repeat (2) @(negedge clk);

    run_engine(1);
    repeat (3) @(negedge clk);
    run_engine(2);

    if (timing_violations != 0)
      problems = {problems, $sformatf(" %0d changes of the macro inputs inside setup or hold;",
                                      timing_violations)};
    if (problems == "") $display("run %s: ok", name);
    else $display("run %s: wrong,%s", name, problems);
    $finish(0);
  end

endmodule
