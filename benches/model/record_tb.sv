`timescale 1ns / 1ps

module record_tb;

  logic        clk = 1'b0, en = 1'b0, wen = 1'b0;
  logic [3:0]  a = 4'd15;
  logic [15:0] d = 16'h00FF;
  logic [15:0] q;

  retbit_model dut (.*);

  always #5.0 clk = ~clk;

  // mismatch of one amplifier and its cells, drawn afresh for every read
  integer seed = 1, draws = 10000;
  real sigma_offset_mv = 7.82, sigma_cell_pct = 4.5, sigma_ref_pct = 3.5;
  real offset_mv, i_cell_ua, i_ref_ua;
  integer read0_failures = 0, read1_failures = 0;

  function automatic real normal();
    normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("sigma_offset_mv=%f", sigma_offset_mv));
    void'($value$plusargs("sigma_cell_pct=%f", sigma_cell_pct));
    void'($value$plusargs("sigma_ref_pct=%f", sigma_ref_pct));
    #1;
    offset_mv = dut.offset_mv;
    i_cell_ua = dut.i_cell_ua;
    i_ref_ua = dut.i_ref_ua;

    // write once, then read under each draw; bits 0 to 7 read 1, bits 8 to 15 read 0
    @(negedge clk);
    en = 1'b1;
    wen = 1'b1;
    @(negedge clk);
    wen = 1'b0;
    repeat (draws) begin
      dut.offset_mv = offset_mv + sigma_offset_mv * normal();
      dut.i_cell_ua = i_cell_ua * (1.0 + sigma_cell_pct / 100.0 * normal());
      dut.i_ref_ua = i_ref_ua * (1.0 + sigma_ref_pct / 100.0 * normal());
      @(negedge clk);
      if (q[7:0] !== 8'hFF) read1_failures = read1_failures + 1;
      if (q[15:8] !== 8'h00) read0_failures = read0_failures + 1;
    end
    $display("reads = %0d", draws);
    $display("read0_failures = %0d", read0_failures);
    $display("read1_failures = %0d", read1_failures);
    $finish;
  end

endmodule
