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
  // value when the aggressor rises
  typedef enum {NONE, STUCK, TRANSITION, COUPLING} fault_kind;

  string       name;
  fault_kind   kind = NONE;
  int          word, bit_index, aggressor_word, aggressor_bit;
  logic        value;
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
      TRANSITION:
        if (previous[word][bit_index] === 1'b0 && macro.mem[word][bit_index] === 1'b1)
          macro.mem[word][bit_index] = 1'b0;
      COUPLING:
        if (previous[aggressor_word][aggressor_bit] === 1'b0
            && macro.mem[aggressor_word][aggressor_bit] === 1'b1)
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

  // one run of the engine
  string problems = "";

  task automatic run_engine(input int number);
    int cycles;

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
