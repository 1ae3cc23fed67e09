`timescale 1ns / 1ps

// a write and a read of the inverse word, as in the transistor reference
module tb_model;

  localparam real PERIOD = 10.0;

  logic        clk = 1'b0;
  logic        cs = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] d = 16'h0000;
  logic [15:0] q;

  real edge_time;
  real change_time;
  logic [15:0] q_first;

  isasram16x16 dut (.CLK(clk), .CS(cs), .WE(we), .A(a), .D(d), .Q(q));

  always #(PERIOD / 2) clk = ~clk;

  task automatic cycle(input logic select, input logic write, input logic [15:0] data);
    @(negedge clk);
    cs = select;
    we = write;
    d = data;
    @(posedge clk);
    edge_time = $realtime;
  endtask

  initial begin
    cycle(1'b1, 1'b1, 16'h5555);
    cycle(1'b1, 1'b0, 16'h0000);
    cycle(1'b1, 1'b1, 16'haaaa);
    #(PERIOD / 2 - 0.1) q_first = q;
    cycle(1'b1, 1'b0, 16'h0000);
    @(q) change_time = $realtime;
    cycle(1'b0, 1'b0, 16'h0000);
    $display("q_before = %h", q_first);
    $display("q_after = %h", q);
    $display("read_ok = %0d", q_first === 16'h5555 && q === 16'haaaa);
    $display("t_access_model = %.4f", change_time - (edge_time - PERIOD));
    $finish;
  end

endmodule
