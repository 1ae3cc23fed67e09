`timescale 1ns / 1ps

module isasram16x16 (
  input  logic        CLK,
  input  logic        CS,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q
);

  // corner figures from the parameter file
  real vdd;
  real temp;
  real t_clk_latch;
  real t_latch_wlen;
  real t_wlen_wl;
  real t_rwl_done;
  real t_done_sae;
  real t_sae_q;
  real swing;
  real offset;
  real leak;

  real t_access;
  logic sense_ok;

  logic [15:0] mem [0:15];

  // standby current drawn at this corner, for a power roll-up
  real i_standby;

  initial begin : load
    logic [8*256-1:0] path;
    logic [8*32-1:0] name;
    logic [8*256-1:0] rest;
    real value;
    int file;
    int found;
    int seen;

    Q = 'x;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "isasram16x16: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "isasram16x16: cannot open %s", path);

    seen = 0;
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f\n", name, value);
      if (found == 2) begin
        case (name)
          "vdd_v":          begin vdd = value;          seen |= 1 << 0;  end
          "temp_c":         begin temp = value;         seen |= 1 << 1;  end
          "t_clk_latch_ns": begin t_clk_latch = value;  seen |= 1 << 2;  end
          "t_latch_wlen_ns":begin t_latch_wlen = value; seen |= 1 << 3;  end
          "t_wlen_wl_ns":   begin t_wlen_wl = value;    seen |= 1 << 4;  end
          "t_rwl_done_ns":  begin t_rwl_done = value;   seen |= 1 << 5;  end
          "t_done_sae_ns":  begin t_done_sae = value;   seen |= 1 << 6;  end
          "t_sae_q_ns":     begin t_sae_q = value;      seen |= 1 << 7;  end
          "swing_mv":       begin swing = value;        seen |= 1 << 8;  end
          "offset_mv":      begin offset = value;       seen |= 1 << 9;  end
          "leak_ua":        begin leak = value;         seen |= 1 << 10; end
          default: ;
        endcase
      end else if (found != -1) begin
        // skip a comment or a line without a value
        void'($fgets(rest, file));
      end
    end
    $fclose(file);
    if (seen != 11'h7ff)
      $fatal(1, "isasram16x16: %s lacks figures (mask %h)", path, seen);

    // the read path's six stages in series, each characterised with its own load
    t_access = t_clk_latch + t_latch_wlen + t_wlen_wl + t_rwl_done + t_done_sae + t_sae_q;
    sense_ok = swing > offset;
    i_standby = leak * 1e-6;
  end

  // a read holds Q until the access time after the edge, then shows the word as it was read
  always @(posedge CLK) begin
    if (CS === 1'b1 && WE === 1'b1 && !$isunknown(A)) begin
      mem[A] <= D;
    end else if (CS === 1'b1 && WE === 1'b0) begin
      Q <= #(t_access) (sense_ok ? mem[A] : 'x);
    end else if (CS !== 1'b0) begin
      // an unknown select, operation or write address may have hit any word
      for (int word = 0; word < 16; word++)
        if ($isunknown(A) || A == word)
          mem[word] <= 'x;
      Q <= #(t_access) 'x;
    end
  end

endmodule
