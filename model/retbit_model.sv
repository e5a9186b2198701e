`timescale 1ns / 1ps

module retbit_model (
  input  logic        clk,
  input  logic        en,
  input  logic        wen,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic [15:0] q
);

  // typical parameters, from the model bench at tt; +params=FILE loads another set
  real vdd_v          = 1.2;
  real t_decode_ns    = 0.351;
  real i_cell_ua      = 37.8;
  real i_ref_ua       = 19.0;
  real c_bl_ff        = 56.6;
  real t_trip_ns      = 0.409;
  real t_wl_off_ns    = 0.192;
  real t_sae_ns       = 0.203;
  real offset_mv      = 0.16;
  real t_resolve_ns   = 0.403;
  real t_q_ns         = 0.208;
  real t_write_ns     = 2.25;
  real t_setup_ns     = 0.5;
  real t_hold_ns      = 0.3;

  logic [15:0] mem [0:15];

  initial q = 'x;

  // parameter file
  initial begin : load
    string path;
    logic [8*32-1:0] name;
    real value;
    integer file, count;

    if ($value$plusargs("params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "retbit_model: cannot open %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count != 2) $fatal(1, "retbit_model: unreadable line in %s", path);
        case (name)
          "vdd_v":        vdd_v        = value;
          "t_decode_ns":  t_decode_ns  = value;
          "i_cell_ua":    i_cell_ua    = value;
          "i_ref_ua":     i_ref_ua     = value;
          "c_bl_ff":      c_bl_ff      = value;
          "t_trip_ns":    t_trip_ns    = value;
          "t_wl_off_ns":  t_wl_off_ns  = value;
          "t_sae_ns":     t_sae_ns     = value;
          "offset_mv":    offset_mv    = value;
          "t_resolve_ns": t_resolve_ns = value;
          "t_q_ns":       t_q_ns       = value;
          "t_write_ns":   t_write_ns   = value;
          "t_setup_ns":   t_setup_ns   = value;
          "t_hold_ns":    t_hold_ns    = value;
          default: $fatal(1, "retbit_model: unknown parameter %0s", name);
        endcase
      end
      $fclose(file);
    end
  end

  // input latches: a change inside the setup or hold window leaves the access unknown
  realtime last_change = -1.0e9;
  realtime last_edge = -1.0e9;
  logic violated;

  always @(en, wen, a, d) begin
    last_change = $realtime;
    if ($realtime - last_edge < t_hold_ns && last_edge >= 0) violated = 1'b1;
  end

  // bitline swing while W and RWL are high, in mV (mV = uA * ns / fF * 1000)
  function automatic real bl_drop_mv(input real current_ua);
    real open_ns;
    open_ns = t_trip_ns + t_wl_off_ns;
    bl_drop_mv = current_ua * open_ns / c_bl_ff * 1.0e3;
    if (bl_drop_mv > vdd_v * 1.0e3) bl_drop_mv = vdd_v * 1.0e3;
  endfunction

  // sign of rbl - bl - offset; a differential that the offset overturns reads unknown
  function automatic logic sense(input logic stored);
    real bl_mv, rbl_mv, differential_mv;
    bl_mv = vdd_v * 1.0e3 - (stored === 1'b0 ? bl_drop_mv(i_cell_ua) : 0.0);
    rbl_mv = vdd_v * 1.0e3 - bl_drop_mv(i_ref_ua);
    differential_mv = bl_mv - rbl_mv;
    if (stored !== 1'b0 && stored !== 1'b1) sense = 1'bx;
    else if ((differential_mv - offset_mv > 0.0) != (stored == 1'b1)) sense = 1'bx;
    else if (differential_mv - offset_mv == 0.0) sense = 1'bx;
    else sense = stored;
  endfunction

  function automatic real access_ns();
    access_ns = t_decode_ns + t_trip_ns + t_wl_off_ns + t_sae_ns + t_resolve_ns + t_q_ns;
  endfunction

  // one access per rising edge
  logic        en_latched, wen_latched;
  logic [3:0]  a_latched;
  logic [15:0] d_latched;

  always @(posedge clk) begin
    violated = ($realtime - last_change < t_setup_ns);
    last_edge = $realtime;
    en_latched = en;
    wen_latched = wen;
    a_latched = a;
    d_latched = d;
    fork
      access();
    join_none
  end

  task automatic access();
    logic        enable, write;
    logic [3:0]  address;
    logic [15:0] data, word, result;
    enable = en_latched;
    write = wen_latched;
    address = a_latched;
    data = d_latched;

    // a hold violation is seen only once the window has passed
    #(t_hold_ns);
    if (violated) begin
      enable = 1'bx;
      write = 1'bx;
      address = 'x;
      data = 'x;
    end

    if (enable === 1'b0) begin
      // no access
    end else if (enable === 1'b1 && write === 1'b1 && !$isunknown(address)) begin
      #(t_write_ns - t_hold_ns);
      mem[address] = data;
    end else if (enable === 1'b1 && write === 1'b0 && !$isunknown(address)) begin
      #(access_ns() - t_resolve_ns - t_q_ns - t_hold_ns);
      word = mem[address];
      for (int bit_index = 0; bit_index < 16; bit_index++) result[bit_index] = sense(word[bit_index]);

      // sae never rises once clk has fallen
      if (clk !== 1'b1) result = 'x;
      #(t_resolve_ns + t_q_ns);
      q = result;
    end else begin
      // unknown enable, write or row: any word and Q may have changed. An unknown enable spoils
      // the addressed word whatever WEN holds.
      #(t_write_ns - t_hold_ns);
      if (enable !== 1'b1 || write !== 1'b0) begin
        for (int row = 0; row < 16; row++)
          if ($isunknown(address) || row == address) mem[row] = 'x;
      end
      if (enable !== 1'b1 || write !== 1'b1) q = 'x;
    end
  endtask

endmodule
