// Self-checking bench of sram_ctrl against a cycle model, with a reset test.
`timescale 1ns / 1ps

module sram_ctrl_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cs;
  logic        we;
  logic [3:0]  a;
  logic [15:0] d;
  logic        sae = 1'b0;
  logic        sae_ext;
  logic        done = 1'b0;
  logic [3:0]  a_q;
  logic [15:0] d_q;
  logic        active;
  logic        wen;
  logic        ren;
  logic        trip_en;
  logic        sa_ext;

  sram_ctrl dut (.*);

  // TIMING BLOCK
  // DONE follows active after a fixed delay, shorter than the 8.5 ns high phase of CLK, and
  // falls once active is low. A reset that ends the cycle first leaves DONE low.
  realtime done_delay = 6.0;

  always begin
    wait (active === 1'b1);
    #(done_delay);
    if (active === 1'b1) begin
      done = 1'b1;
      wait (active !== 1'b1);
      #0.5 done = 1'b0;
    end
  end

  // MODEL
  logic        model_active;
  logic        model_we;
  logic        model_ext;
  logic [3:0]  model_a;
  logic [15:0] model_d;

  always @(posedge done) model_active = 1'b0;

  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;
  int seed = 7;

  task automatic check(input string where);
    logic [4:0] expected_enables;
    logic [4:0] enables;
    logic       read;
    read = model_active & ~model_we;
    expected_enables = {model_active, model_active & model_we, read, read & ~model_ext,
                        read & model_ext & sae};
    enables = {active, wen, ren, trip_en, sa_ext};
    checks++;
    if (enables !== expected_enables || a_q !== model_a || d_q !== model_d) begin
      failures++;
      $display("mismatch at %0t (%s): active, wen, ren, trip_en, sa_ext %b expected %b, a_q %h expected %h, d_q %h expected %h",
               $time, where, enables, expected_enables, a_q, model_a, d_q, model_d);
    end
  endtask

  task automatic clear_model;
    model_active = 1'b0;
    model_we = 1'b0;
    model_ext = 1'b0;
    model_a = '0;
    model_d = '0;
  endtask

  // The registers load only between cycles, the write data only with WE high, and DONE still
  // high holds the cycle flop clear.
  task automatic clock_rise;
    clk = 1'b1;
    if (!model_active) begin
      model_we = we;
      model_ext = sae_ext;
      model_a = a;
      if (we) model_d = d;
    end
    if (!done) model_active = model_active | cs;
  endtask

  // One 50 ns cycle. Inputs settle 5 ns before the edge and are unknown from 0.5 ns after it,
  // so an output that follows a pin rather than its register is caught. SAE pulses in every
  // cycle, writes and deselected cycles included, and is low at each edge.
  task automatic cycle(input logic next_cs, input logic next_we, input logic next_ext,
                       input logic [3:0] next_a, input logic [15:0] next_d);
    cs = next_cs;
    we = next_we;
    sae_ext = next_ext;
    a = next_a;
    d = next_d;
    #5 clock_rise();
    #0.5 {cs, we, sae_ext, a, d} = 'x;
    #0.5 check("after clock");
    #1 sae = 1'b1;
    #1 check("SAE high");
    #1 sae = 1'b0;
    #1 check("SAE low");
    #2 check("after DONE");
    #1.5 clk = 1'b0;
    #21.5 check("idle");
    #15;
  endtask

  // RESET TEST
  // Inputs are known and the clock never rises, so every output must be known from the
  // reset alone. SAE and SAE_EXT are high to reach the external sense enable too. RST_N falls
  // 1 ns in rather than at time zero, so that the flops, already waiting, see its edge.
  task automatic reset_test;
    logic [24:0] outputs;
    cs = 1'b1;
    we = 1'b0;
    sae_ext = 1'b1;
    a = 4'ha;
    d = 16'h5a5a;
    sae = 1'b1;
    #1 rst_n = 1'b0;
    #10;
    outputs = {a_q, d_q, active, wen, ren, trip_en, sa_ext};
    foreach (outputs[bit_index])
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) reset_unknowns++;
    if (outputs !== '0) begin
      failures++;
      $display("reset state wrong: a_q %h d_q %h active, wen, ren, trip_en, sa_ext %b",
               a_q, d_q, {active, wen, ren, trip_en, sa_ext});
    end
    sae = 1'b0;
    #10 rst_n = 1'b1;
    clear_model();
    #5 check("out of reset");
    #29;
  endtask

  // Reset 3 ns into a selected cycle, with SAE high, clears every register and enable at
  // once. An edge with RST_N still low starts nothing.
  task automatic reset_in_cycle(input logic next_we, input logic next_ext);
    cs = 1'b1;
    we = next_we;
    sae_ext = next_ext;
    a = 4'h9;
    d = 16'hc3c3;
    #5 clock_rise();
    #1 check("cycle before reset");
    sae = 1'b1;
    #1 check("SAE high before reset");
    #1 rst_n = 1'b0;
    clear_model();
    #0.1 check("reset in cycle");
    #4.4 clk = 1'b0;
    sae = 1'b0;
    #20 check("held in reset");
    clk = 1'b1;
    #1 check("edge in reset");
    #4 clk = 1'b0;
    #10 rst_n = 1'b1;
    #3.5 check("after reset");
  endtask

  initial begin
    reset_test();

    // Write all words, read them back in both sense modes
    for (int word = 0; word < 16; word++)
      cycle(1'b1, 1'b1, word[0], word[3:0], 16'ha5a5 ^ (16'h1357 * word));
    for (int word = 0; word < 16; word++) cycle(1'b1, 1'b0, 1'b0, word[3:0], 16'h0000);
    for (int word = 0; word < 16; word++) cycle(1'b1, 1'b0, 1'b1, word[3:0], 16'hffff);

    // Deselected cycles with WE and SAE_EXT at 0 and 1 and A and D toggling
    cycle(1'b0, 1'b0, 1'b1, 4'h3, 16'hffff);
    cycle(1'b0, 1'b1, 1'b0, 4'hc, 16'h0000);
    cycle(1'b0, 1'b1, 1'b1, 4'h5, 16'hffff);
    cycle(1'b0, 1'b0, 1'b0, 4'ha, 16'h5a5a);
    cycle(1'b1, 1'b0, 1'b1, 4'h3, 16'h0000);

    // DONE held off past three edges, selected, deselected and selected again: none of them
    // may change the registers or end the cycle
    done_delay = 170.0;
    cycle(1'b1, 1'b0, 1'b1, 4'h6, 16'h0ff0);
    cycle(1'b1, 1'b1, 1'b0, 4'h9, 16'hf00f);
    cycle(1'b0, 1'b1, 1'b0, 4'h2, 16'h1234);
    cycle(1'b1, 1'b0, 1'b0, 4'hd, 16'h8421);
    done_delay = 6.0;
    cycle(1'b1, 1'b1, 1'b1, 4'hb, 16'h4321);
    cycle(1'b1, 1'b0, 1'b0, 4'hb, 16'h0000);

    // Random cycles, fixed seed
    for (int step = 0; step < 200; step++)
      cycle($random(seed), $random(seed), $random(seed), $random(seed), $random(seed));

    reset_in_cycle(1'b0, 1'b1);
    reset_in_cycle(1'b1, 1'b0);
    cycle(1'b1, 1'b0, 1'b0, 4'h7, 16'h0000);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
