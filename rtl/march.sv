module march (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  output logic        busy,
  output logic        done,
  output logic        pass,
  output logic [3:0]  fail_addr,
  output logic [15:0] fail_bits,
  output logic        mem_en,
  output logic        mem_wen,
  output logic [3:0]  mem_a,
  output logic [15:0] mem_d,
  input  logic [15:0] mem_q
);

  localparam logic [1:0] IDLE  = 2'd0;
  localparam logic [1:0] RUN   = 2'd1;
  localparam logic [1:0] FLUSH = 2'd2;

  localparam logic [2:0] LAST_ELEMENT    = 3'd5;
  localparam logic [2:0] LAST_BACKGROUND = 3'd4;

  logic [1:0]  state;
  logic [2:0]  background;
  logic [2:0]  element;
  logic [3:0]  count;
  logic        step;

  logic [15:0] background_word;
  logic        has_read, has_write, read_value, write_value, descending;
  logic        op_read, op_write, op_value, last_step;
  logic [3:0]  op_address;
  logic [15:0] op_data;

  logic        check;
  logic [3:0]  check_address;
  logic [15:0] check_data;
  logic [15:0] difference;
  logic        mismatch;
  logic        failed;

  // data backgrounds
  always_comb begin
    case (background)
      3'd1:    background_word = 16'h5555;
      3'd2:    background_word = 16'h3333;
      3'd3:    background_word = 16'h0F0F;
      3'd4:    background_word = 16'h00FF;
      default: background_word = 16'h0000;
    endcase
  end

  // march elements: up(w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) up(r0)
  always_comb begin
    has_read    = (element != 3'd0);
    has_write   = (element != 3'd5);
    read_value  = (element == 3'd2) || (element == 3'd4);
    write_value = (element == 3'd1) || (element == 3'd3);
    descending  = (element == 3'd3) || (element == 3'd4);
  end

  // operation of the current cycle
  always_comb begin
    op_read    = has_read && !step;
    op_write   = has_write && (step || !has_read);
    op_value   = op_read ? read_value : write_value;
    op_data    = background_word ^ {16{op_value}};
    op_address = descending ? ~count : count;
    last_step  = !(has_read && has_write) || step;
  end

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      background <= 3'd0;
      element    <= 3'd0;
      count      <= 4'd0;
      step       <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) state <= RUN;
        RUN:
          if (!last_step) begin
            step <= 1'b1;
          end else begin
            step  <= 1'b0;
            count <= count + 4'd1;
            if (count == 4'd15) begin
              if (element != LAST_ELEMENT) begin
                element <= element + 3'd1;
              end else begin
                element <= 3'd0;
                if (background != LAST_BACKGROUND) begin
                  background <= background + 3'd1;
                end else begin
                  background <= 3'd0;
                  state      <= FLUSH;
                end
              end
            end
          end
        default:
          state <= IDLE;
      endcase
    end
  end

  assign busy = (state != IDLE);

  // macro inputs
  // launched on the falling edge, half a period ahead of the macro's rising-edge sample. A
  // rising-edge launch would change them inside the 0.3 ns hold window of its input latches.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mem_en  <= 1'b0;
      mem_wen <= 1'b0;
      mem_a   <= 4'd0;
      mem_d   <= 16'h0000;
    end else begin
      mem_en  <= (state == RUN);
      mem_wen <= (state == RUN) && op_write;
      mem_a   <= op_address;
      mem_d   <= op_data;
    end
  end

  // read check
  // a read started on one rising edge is compared on the next. An unknown bit of Q counts as a
  // mismatch.
  always_comb begin
    for (int bit_index = 0; bit_index < 16; bit_index++)
      difference[bit_index] = (mem_q[bit_index] !== check_data[bit_index]);
    mismatch = check && (difference != 16'h0000);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check         <= 1'b0;
      check_address <= 4'd0;
      check_data    <= 16'h0000;
    end else begin
      check         <= (state == RUN) && op_read;
      check_address <= op_address;
      check_data    <= op_data;
    end
  end

  // verdict
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      failed    <= 1'b0;
      fail_addr <= 4'd0;
      fail_bits <= 16'h0000;
      done      <= 1'b0;
      pass      <= 1'b0;
    end else if (state == IDLE) begin
      if (start) begin
        failed    <= 1'b0;
        fail_addr <= 4'd0;
        fail_bits <= 16'h0000;
        done      <= 1'b0;
        pass      <= 1'b0;
      end
    end else begin
      if (mismatch) failed <= 1'b1;
      if (mismatch && !failed) begin
        fail_addr <= check_address;
        fail_bits <= difference;
      end
      if (state == FLUSH) begin
        done <= 1'b1;
        pass <= !(failed || mismatch);
      end
    end
  end

endmodule
