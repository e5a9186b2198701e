`timescale 1ns / 1ps

module enable_tb;

  logic        clk = 1'b0, en = 1'b0, wen = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  logic [15:0] q;

  retbit_model dut (.*);

  always #5.0 clk = ~clk;

  // inputs change on the falling edge, half a period from the latches
  task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                       input logic [15:0] data);
    @(negedge clk);
    en = enable;
    wen = write;
    a = address;
    d = data;
  endtask

  task automatic show(input string name, input logic [15:0] value);
    $display("%s = %h", name, value);
  endtask

  initial begin
    for (int row = 0; row < 16; row++) cycle(1'b1, 1'b1, row[3:0], 16'h1000 + row);

    // unknown enable on a write and on a read
    cycle(1'bx, 1'b1, 4'd3, 16'hFFFF);
    cycle(1'bx, 1'b0, 4'd5, 16'h0000);
    cycle(1'b0, 1'b0, 4'd0, 16'h0000);
    @(negedge clk);
    show("q_after_unknown_read", q);
    show("word3", dut.mem[3]);
    show("word5", dut.mem[5]);
    show("word4", dut.mem[4]);

    // a read of an untouched row and of a spoiled one
    cycle(1'b1, 1'b0, 4'd4, 16'h0000);
    cycle(1'b1, 1'b0, 4'd3, 16'h0000);
    show("q_row4", q);
    cycle(1'b0, 1'b0, 4'd0, 16'h0000);
    show("q_row3", q);

    // a disabled write leaves its row
    cycle(1'b0, 1'b1, 4'd4, 16'hFFFF);
    cycle(1'b0, 1'b0, 4'd0, 16'h0000);
    show("word4_after_disabled_write", dut.mem[4]);

    // unknown enable and address spoil every row
    cycle(1'bx, 1'b0, 4'bxxxx, 16'h0000);
    cycle(1'b0, 1'b0, 4'd0, 16'h0000);
    @(negedge clk);
    show("word0", dut.mem[0]);
    show("word15", dut.mem[15]);
    show("q_after_unknown_row", q);
    $finish;
  end

endmodule
