`timescale 1ns / 1ps

module access_tb;

  logic        clk = 1'b0, en = 1'b0, wen = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  logic [15:0] q;

  retbit_model dut (.*);

  // edges at 5, 15, 25 and 35 ns; the read of row 15 at 35 ns is timed
  initial begin
    #5.0;
    repeat (5) begin
      clk = 1'b1;
      #5.0 clk = 1'b0;
      #5.0;
    end
  end

  task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data);
    en = 1'b1;
    wen = write;
    a = address;
    d = data;
    @(posedge clk);
    #2.5;
  endtask

  localparam logic [15:0] FIRST_WORD = 16'hAAAA;
  localparam logic [15:0] TIMED_WORD = 16'h5555;

  realtime edge_time, arrival;
  logic [15:0] previous;
  integer errors = 0;

  initial begin
    #2.5;
    cycle(1'b1, 4'd15, TIMED_WORD);
    cycle(1'b1, 4'd0, FIRST_WORD);
    cycle(1'b0, 4'd0, 16'h0000);
    cycle(1'b0, 4'd15, 16'h0000);
    en = 1'b0;
  end

  // the read is timed at the last change of Q to the word it must read, never to an unknown or
  // wrong word, so a model that reads wrong has no access time
  initial begin
    wait (clk === 1'b1 && $realtime > 34.0);
    edge_time = $realtime;
    previous = q;
    arrival = -1.0;
    fork
      begin
        forever begin
          @(q);
          arrival = (q === TIMED_WORD) ? $realtime : -1.0;
        end
      end
      #9.0;
    join_any
    disable fork;
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if (previous[bit_index] !== FIRST_WORD[bit_index]) errors = errors + 1;
      if (q[bit_index] !== TIMED_WORD[bit_index]) errors = errors + 1;
    end
    $display("model_read_errors = %0d", errors);
    if (arrival < 0) $display("q never took the word %h in the timed read", TIMED_WORD);
    else $display("t_access_model_ns = %.3f", arrival - edge_time);
    $finish;
  end

endmodule
