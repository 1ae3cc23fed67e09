module march_c_bist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [3:0]  fail_addr,
  output logic [3:0]  fail_bit,
  output logic        sram_cs,
  output logic        sram_we,
  output logic [3:0]  sram_a,
  output logic [15:0] sram_d,
  input  logic [15:0] sram_q
);

  // march c-: w0, up (r0 w1), up (r1 w0), down (r0 w1), down (r1 w0), r0
  localparam logic [2:0] LAST_ELEMENT = 3'd5;
  localparam logic [5:0] TWO_OPERATIONS = 6'b011110;
  localparam logic [5:0] READS_ONE = 6'b010100;
  localparam logic [5:0] DESCENDING = 6'b011000;

  function automatic logic [3:0] first_address(input logic [2:0] index);
    return DESCENDING[index] ? 4'd15 : 4'd0;
  endfunction

  typedef enum logic [1:0] {IDLE, RUN, DRAIN} state_t;

  state_t      state;
  logic [2:0]  element;
  logic [3:0]  address;
  logic        second;
  logic        checkerboard;

  // read taken by the macro at the last edge
  logic        read_captured;
  logic [15:0] expect_captured;
  logic [3:0]  address_captured;

  // current operation
  logic        two_operations;
  logic        descending;
  logic        write;
  logic        value;
  logic [15:0] background;
  logic [15:0] pattern;
  logic        odd_address;
  logic        element_end;
  logic        last_address;
  logic [2:0]  next_element;

  assign odd_address = address[0];

  always_comb begin
    two_operations = TWO_OPERATIONS[element];
    descending = DESCENDING[element];
    write = (element == 3'd0) || (two_operations && second);
    value = two_operations && (READS_ONE[element] ^ second);

    if (!checkerboard)
      background = 16'h0000;
    else if (odd_address)
      background = 16'haaaa;
    else
      background = 16'h5555;
    pattern = background ^ {16{value}};

    element_end = !two_operations || second;
    last_address = descending ? (address == 4'd0) : (address == 4'd15);
    next_element = (element == LAST_ELEMENT) ? 3'd0 : element + 3'd1;
  end

  // read check
  logic        mismatch;
  logic [3:0]  lowest_bit;

  // case inequality, so that an unknown bit read from the macro counts as a failure in simulation
  always_comb begin
    mismatch = 1'b0;
    lowest_bit = 4'd0;
    for (int index = 15; index >= 0; index--) begin
      if (sram_q[index] !== expect_captured[index]) begin
        mismatch = 1'b1;
        lowest_bit = 4'(index);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      element <= 3'd0;
      address <= 4'd0;
      second <= 1'b0;
      checkerboard <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      sram_cs <= 1'b0;
      sram_we <= 1'b0;
      sram_a <= 4'd0;
      sram_d <= 16'h0000;
    end else begin
      case (state)
        IDLE: begin
          sram_cs <= 1'b0;
          sram_we <= 1'b0;
          if (start) begin
            state <= RUN;
            element <= 3'd0;
            address <= first_address(3'd0);
            second <= 1'b0;
            checkerboard <= 1'b0;
            busy <= 1'b1;
            done <= 1'b0;
          end
        end

        RUN: begin
          sram_cs <= 1'b1;
          sram_we <= write;
          sram_a <= address;
          sram_d <= pattern;

          if (!element_end) begin
            second <= 1'b1;
          end else begin
            second <= 1'b0;
            if (!last_address) begin
              address <= descending ? address - 4'd1 : address + 4'd1;
            end else if (element != LAST_ELEMENT) begin
              element <= next_element;
              address <= first_address(next_element);
            end else if (!checkerboard) begin
              checkerboard <= 1'b1;
              element <= next_element;
              address <= first_address(next_element);
            end else begin
              state <= DRAIN;
            end
          end
        end

        // the last read is compared two edges after it is issued
        DRAIN: begin
          sram_cs <= 1'b0;
          sram_we <= 1'b0;
          if (!sram_cs && !read_captured) begin
            state <= IDLE;
            busy <= 1'b0;
            done <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // capture and compare
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_captured <= 1'b0;
      expect_captured <= 16'h0000;
      address_captured <= 4'd0;
      fail <= 1'b0;
      fail_addr <= 4'd0;
      fail_bit <= 4'd0;
    end else begin
      read_captured <= sram_cs && !sram_we;
      expect_captured <= sram_d;
      address_captured <= sram_a;

      if (state == IDLE && start) begin
        fail <= 1'b0;
        fail_addr <= 4'd0;
        fail_bit <= 4'd0;
      end else if (read_captured && mismatch && !fail) begin
        fail <= 1'b1;
        fail_addr <= address_captured;
        fail_bit <= lowest_bit;
      end
    end
  end

endmodule
