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

  realtime edge_time, last_change;
  logic [15:0] previous;
  integer errors = 0;

  initial begin
    #2.5;
    cycle(1'b1, 4'd15, 16'h5555);
    cycle(1'b1, 4'd0, 16'hAAAA);
    cycle(1'b0, 4'd0, 16'h0000);
    cycle(1'b0, 4'd15, 16'h0000);
    en = 1'b0;
  end

  initial begin
    wait (clk === 1'b1 && $realtime > 34.0);
    edge_time = $realtime;
    previous = q;
    last_change = -1.0;
    fork
      begin
        forever begin
          @(q);
          last_change = $realtime;
        end
      end
      #9.0;
    join_any
    disable fork;
    errors = $isunknown(previous) ? 16 : $countones(previous ^ 16'hAAAA);
    errors = errors + ($isunknown(q) ? 16 : $countones(q ^ 16'h5555));
    if (last_change < 0) begin
      $display("error: q never changed in the read");
      $fatal(1);
    end
    $display("t_access_model_ns = %.3f", last_change - edge_time);
    $display("model_read_errors = %0d", errors);
    $finish;
  end

endmodule
