`timescale 1ns / 1ps

module tb_march_c;

  localparam real PERIOD = 10.0;
  localparam int CYCLE_BOUND = 400;

  // clock to output of the controller's flops, longer than the macro's 0.05 ns hold
  localparam real OUTPUT_DELAY = 0.3;

  typedef enum {NONE, STUCK, TRANSITION, DECODER, COUPLING} kind_t;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        busy;
  logic        done;
  logic        fail;
  logic [3:0]  fail_addr;
  logic [3:0]  fail_bit;
  logic        sram_cs;
  logic        sram_we;
  logic [3:0]  sram_a;
  logic [15:0] sram_d;
  logic [15:0] sram_q;

  logic        cs_pin;
  logic        we_pin;
  logic [3:0]  a_delayed;
  logic [3:0]  a_pin;
  logic [15:0] d_pin;

  // fault under test
  kind_t kind = NONE;
  int    victim_word;
  int    victim_bit;
  logic  victim_level;
  int    aggressor_word;
  int    aggressor_bit;
  logic  aggressor_rising;
  logic  victim_previous;
  logic  aggressor_previous;
  int    alias_address;
  int    alias_word;

  int failures = 0;

  always #(PERIOD / 2) clk = ~clk;

  march_c_bist bist (
    .clk(clk), .rst_n(rst_n), .start(start),
    .busy(busy), .done(done), .fail(fail), .fail_addr(fail_addr), .fail_bit(fail_bit),
    .sram_cs(sram_cs), .sram_we(sram_we), .sram_a(sram_a), .sram_d(sram_d), .sram_q(sram_q)
  );

  assign #(OUTPUT_DELAY) cs_pin = sram_cs;
  assign #(OUTPUT_DELAY) we_pin = sram_we;
  assign #(OUTPUT_DELAY) a_delayed = sram_a;
  assign #(OUTPUT_DELAY) d_pin = sram_d;

  // decoder fault: one address selects another word
  assign a_pin = (kind == DECODER && a_delayed == alias_address) ? alias_word[3:0] : a_delayed;

  isasram16x16 dut (.CLK(clk), .CS(cs_pin), .WE(we_pin), .A(a_pin), .D(d_pin), .Q(sram_q));

  // cell faults, applied after the write of each edge and before the next read
  always @(posedge clk) begin
    #1;
    case (kind)
      STUCK:
        dut.mem[victim_word][victim_bit] = victim_level;
      TRANSITION:
        if (victim_previous === !victim_level && dut.mem[victim_word][victim_bit] === victim_level)
          dut.mem[victim_word][victim_bit] = !victim_level;
      COUPLING:
        if (aggressor_previous === !aggressor_rising
            && dut.mem[aggressor_word][aggressor_bit] === aggressor_rising)
          dut.mem[victim_word][victim_bit] = victim_level;
      default: ;
    endcase
    victim_previous = dut.mem[victim_word][victim_bit];
    aggressor_previous = dut.mem[aggressor_word][aggressor_bit];
  end

  task automatic clear_fault();
    kind = NONE;
    victim_word = 0;
    victim_bit = 0;
    aggressor_word = 0;
    aggressor_bit = 0;
  endtask

  task automatic stuck_at(input int word, input int index, input logic level);
    clear_fault();
    kind = STUCK;
    victim_word = word;
    victim_bit = index;
    victim_level = level;
  endtask

  // the bit never makes the transition that ends at level
  task automatic transition(input int word, input int index, input logic level);
    clear_fault();
    kind = TRANSITION;
    victim_word = word;
    victim_bit = index;
    victim_level = level;
  endtask

  task automatic decoder(input int address, input int word);
    clear_fault();
    kind = DECODER;
    alias_address = address;
    alias_word = word;
  endtask

  task automatic coupling(input int aggressor, input int aggressor_index, input logic rising,
                          input int victim, input int victim_index, input logic level);
    clear_fault();
    kind = COUPLING;
    aggressor_word = aggressor;
    aggressor_bit = aggressor_index;
    aggressor_rising = rising;
    victim_word = victim;
    victim_bit = victim_index;
    victim_level = level;
  endtask

  task automatic run_test(input string name, input logic expect_fail, input int expect_address,
                          input int expect_bit);
    int cycles;
    logic wrong;

    // every word unknown, as at power-up
    for (int word = 0; word < 16; word++)
      dut.mem[word] = 'x;
    victim_previous = 1'bx;
    aggressor_previous = 1'bx;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 1;
    while (done !== 1'b1 && cycles < CYCLE_BOUND) begin
      @(negedge clk);
      cycles++;
    end

    if (done !== 1'b1)
      wrong = 1'b1;
    else if (expect_fail)
      wrong = fail !== 1'b1 || fail_addr !== expect_address[3:0] || fail_bit !== expect_bit[3:0];
    else
      wrong = fail !== 1'b0;
    if (wrong)
      failures++;

    if (!expect_fail)
      $display("%-26s done %b after %0d cycles, fail %b at %0d bit %0d, expected pass  %s",
               name, done, cycles, fail, fail_addr, fail_bit, wrong ? "WRONG" : "ok");
    else
      $display("%-26s done %b after %0d cycles, fail %b at %0d bit %0d, expected %0d bit %0d  %s",
               name, done, cycles, fail, fail_addr, fail_bit, expect_address, expect_bit,
               wrong ? "WRONG" : "ok");
    clear_fault();
  endtask

  // Every fault is first seen in the solid background. Coupling bits have an odd sum of word
  // and bit index, so they hold 0 under the checkerboard's 0 and the second pass repeats the
  // same fault; an element run the wrong way then misses it in both passes.
  initial begin
    clear_fault();
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    run_test("clean", 1'b0, 0, 0);

    // stuck-at 0: the first r1, up (r1 w0), reads word 5
    stuck_at(5, 9, 1'b0);
    run_test("stuck-at 0", 1'b1, 5, 9);

    // stuck-at 1: the first r0, up (r0 w1), reads word 10
    stuck_at(10, 3, 1'b1);
    run_test("stuck-at 1", 1'b1, 10, 3);

    // cannot rise: w1 of up (r0 w1) is lost, up (r1 w0) reads 0 at word 7
    transition(7, 12, 1'b1);
    run_test("transition, cannot rise", 1'b1, 7, 12);

    // cannot fall: w0 of up (r1 w0) is lost, down (r0 w1) reads 1 at word 12
    transition(12, 0, 1'b0);
    run_test("transition, cannot fall", 1'b1, 12, 0);

    // address 3 reaches word 11: its w1 in up (r0 w1) is read as r0 at address 11
    decoder(3, 11);
    run_test("decoder, 3 onto 11", 1'b1, 11, 0);

    // address 12 reaches word 4: word 4's w1 in up (r0 w1) is read as r0 at address 12
    decoder(12, 4);
    run_test("decoder, 12 onto 4", 1'b1, 12, 0);

    // rising 2 sets 9: w1 at 2 in up (r0 w1) sets 9 before its r0
    coupling(2, 5, 1'b1, 9, 4, 1'b1);
    run_test("coupling, up 2 sets 9", 1'b1, 9, 4);

    // rising 1 clears 14: w1 at 1 in down (r0 w1) clears 14 before down (r1 w0) reads it
    coupling(1, 8, 1'b1, 14, 1, 1'b0);
    run_test("coupling, up 1 clears 14", 1'b1, 14, 1);

    // falling 4 sets 6: w0 at 4 in down (r1 w0) sets 6, read by the final r0
    coupling(4, 13, 1'b0, 6, 7, 1'b1);
    run_test("coupling, down 4 sets 6", 1'b1, 6, 7);

    // falling 0 clears 13: w0 at 0 in up (r1 w0) clears 13 before its r1
    coupling(0, 15, 1'b0, 13, 2, 1'b0);
    run_test("coupling, down 0 clears 13", 1'b1, 13, 2);

    // rising 11 sets 3: w1 at 11 in down (r0 w1) sets 3 before its r0
    coupling(11, 6, 1'b1, 3, 10, 1'b1);
    run_test("coupling, up 11 sets 3", 1'b1, 3, 10);

    // rising 15 clears 8: w1 at 15 in up (r0 w1) clears 8 before up (r1 w0) reads it
    coupling(15, 0, 1'b1, 8, 11, 1'b0);
    run_test("coupling, up 15 clears 8", 1'b1, 8, 11);

    // falling 13 sets 5: w0 at 13 in up (r1 w0) sets 5 before down (r0 w1) reads it
    coupling(13, 4, 1'b0, 5, 14, 1'b1);
    run_test("coupling, down 13 sets 5", 1'b1, 5, 14);

    // falling 9 clears 0: w0 at 9 in down (r1 w0) clears 0 before its r1
    coupling(9, 2, 1'b0, 0, 3, 1'b0);
    run_test("coupling, down 9 clears 0", 1'b1, 0, 3);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
