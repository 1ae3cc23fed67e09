`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 10.0;
  localparam int CYCLES_AFTER = 8;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start;
  logic [15:0] sram_q;

  logic        busy;
  logic        done;
  logic        fail;
  logic [3:0]  fail_addr;
  logic [3:0]  fail_bit;
  logic        sram_cs;
  logic        sram_we;
  logic [3:0]  sram_a;
  logic [15:0] sram_d;

  logic [32:0] outputs;
  logic [32:0] unknown = '0;

  always #(PERIOD / 2) clk = ~clk;

  march_c_bist bist (
    .clk(clk), .rst_n(rst_n), .start(start),
    .busy(busy), .done(done), .fail(fail), .fail_addr(fail_addr), .fail_bit(fail_bit),
    .sram_cs(sram_cs), .sram_we(sram_we), .sram_a(sram_a), .sram_d(sram_d), .sram_q(sram_q)
  );

  assign outputs = {busy, done, fail, fail_addr, fail_bit, sram_cs, sram_we, sram_a, sram_d};

  // rst_n, start and sram_q start unknown, and sram_q stays so
  initial begin
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    start = 1'b0;
    rst_n = 1'b1;

    repeat (CYCLES_AFTER) begin
      #1;
      for (int index = 0; index < $bits(outputs); index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
          unknown[index] = 1'b1;
      @(negedge clk);
    end

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
