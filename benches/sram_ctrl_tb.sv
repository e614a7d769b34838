// Self-checking bench of sram_ctrl against a cycle model, with a reset test.
`timescale 1ns / 1ps

module sram_ctrl_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cs;
  logic        we;
  logic [3:0]  a;
  logic [15:0] d;
  logic        wlen;
  logic        sae;
  logic [3:0]  a_q;
  logic [15:0] d_q;
  logic        wl_en;
  logic        wen;
  logic        ren;
  logic        sa_en;

  sram_ctrl dut (.*);

  // MODEL
  logic        model_cs;
  logic        model_we;
  logic [3:0]  model_a;
  logic [15:0] model_d;

  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;
  int seed = 7;

  task automatic check(input string where);
    logic [3:0] expected_enables;
    logic [3:0] enables;
    expected_enables = {wlen & model_cs, wlen & model_cs & model_we,
                        wlen & model_cs & ~model_we, sae & model_cs & ~model_we};
    enables = {wl_en, wen, ren, sa_en};
    checks++;
    if (enables !== expected_enables || a_q !== model_a || d_q !== model_d) begin
      failures++;
      $display("mismatch at %0t (%s): enables %b expected %b, a_q %h expected %h, d_q %h expected %h",
               $time, where, enables, expected_enables, a_q, model_a, d_q, model_d);
    end
  endtask

  task automatic clear_model;
    model_cs = 1'b0;
    model_we = 1'b0;
    model_a = '0;
    model_d = '0;
  endtask

  // One 50 ns cycle: inputs change 5 ns before the edge, WLEN and SAE pulse after it,
  // and the outputs are checked in each phase.
  task automatic cycle(input logic next_cs, input logic next_we, input logic [3:0] next_a,
                       input logic [15:0] next_d);
    cs = next_cs;
    we = next_we;
    a = next_a;
    d = next_d;
    #5 clk = 1'b1;
    model_cs = next_cs;
    model_we = next_we;
    model_a = next_a;
    model_d = next_d;
    #1 check("after clock");
    #2 wlen = 1'b1;
    #1 check("wordline window");
    #4 sae = 1'b1;
    #1 check("sense window");
    #2 wlen = 1'b0;
    #1 check("sense after wordline");
    #2 sae = 1'b0;
    #1 check("idle");
    #5 clk = 1'b0;
    #26;
  endtask

  // RESET TEST
  // Inputs are known and the clock never rises, so every output must be known from the
  // reset alone.
  task automatic reset_test;
    logic [23:0] outputs;
    cs = 1'b1;
    we = 1'b1;
    a = 4'ha;
    d = 16'h5a5a;
    wlen = 1'b1;
    sae = 1'b1;
    rst_n = 1'b0;
    #10;
    outputs = {a_q, d_q, wl_en, wen, ren, sa_en};
    foreach (outputs[bit_index])
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) reset_unknowns++;
    if (a_q !== 4'h0 || d_q !== 16'h0 || {wl_en, wen, ren, sa_en} !== 4'b0000) begin
      failures++;
      $display("reset state wrong: a_q %h d_q %h enables %b", a_q, d_q, {wl_en, wen, ren, sa_en});
    end
    wlen = 1'b0;
    sae = 1'b0;
    #10 rst_n = 1'b1;
    clear_model();
    #5 check("out of reset");
  endtask

  initial begin
    reset_test();

    // Write all words, read them back
    for (int word = 0; word < 16; word++) cycle(1'b1, 1'b1, word[3:0], 16'ha5a5 ^ (16'h1357 * word));
    for (int word = 0; word < 16; word++) cycle(1'b1, 1'b0, word[3:0], 16'h0000);

    // Deselected cycles with WE at 0 and 1 and A and D toggling
    cycle(1'b0, 1'b0, 4'h3, 16'hffff);
    cycle(1'b0, 1'b1, 4'hc, 16'h0000);
    cycle(1'b0, 1'b1, 4'h5, 16'hffff);
    cycle(1'b0, 1'b0, 4'ha, 16'h5a5a);
    cycle(1'b1, 1'b0, 4'h3, 16'h0000);

    // Random cycles, fixed seed
    for (int step = 0; step < 200; step++)
      cycle($random(seed), $random(seed), $random(seed), $random(seed));

    // Reset in mid-cycle clears the enables at once
    cs = 1'b1;
    we = 1'b0;
    #5 clk = 1'b1;
    model_cs = 1'b1;
    model_we = 1'b0;
    model_a = a;
    model_d = d;
    #3 wlen = 1'b1;
    #1 rst_n = 1'b0;
    clear_model();
    #1 check("reset in cycle");
    wlen = 1'b0;
    clk = 1'b0;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
