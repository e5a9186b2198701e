`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        busy, done, pass;
  logic [3:0]  fail_addr;
  logic [15:0] fail_bits;
  logic        mem_en, mem_wen;
  logic [3:0]  mem_a;
  logic [15:0] mem_d;
  logic [15:0] mem_q = 'x;

  march engine (
    .clk, .rst_n, .start, .busy, .done, .pass, .fail_addr, .fail_bits,
    .mem_en, .mem_wen, .mem_a, .mem_d, .mem_q
  );

  always #5 clk = ~clk;

  // output bits seen unknown
  logic [44:0] outputs;
  logic [44:0] unknown = '0;
  int          count = 0;

  assign outputs = {busy, done, pass, fail_addr, fail_bits, mem_en, mem_wen, mem_a, mem_d};

  task automatic sample();
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index])) unknown[index] = 1'b1;
  endtask

  // in reset, then idle after release with Q still unknown
  initial begin
    rst_n = 1'b0;
    #1 sample();
    repeat (3) begin
      @(posedge clk) #1 sample();
      @(negedge clk) #1 sample();
    end
    #2 rst_n = 1'b1;
    repeat (5) begin
      @(posedge clk) #1 sample();
      @(negedge clk) #1 sample();
    end

    for (int index = 0; index < $bits(outputs); index++) count += unknown[index];
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
