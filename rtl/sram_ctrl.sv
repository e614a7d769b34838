// Input registers and cycle flop of the self-timed dorwell-sram macro.
module sram_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic        sae,      // external sense enable, used only with sae_ext
    input  logic        sae_ext,
    input  logic        done,     // end of cycle from the timing block
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic        active,
    output logic        wen,
    output logic        ren,
    output logic        trip_en,  // the replica trip fires the sense amplifiers
    output logic        sa_ext    // the SAE pin fires them
);

  logic ext_q;
  logic clear_n;
  logic clk_load;
  logic clk_data;

  // CLOCK GATE
  // Every flop takes the edge only while no cycle runs, so an edge during a cycle can never
  // move the row under a raised wordline. The kit's integrated clock gate latches its enable
  // while CLK is low, so the gated clock cannot glitch, and it replaces 22 hold multiplexers
  // whose selects would toggle every cycle. Its 2x output drives the 7 cycle and address flops,
  // and the flow's clock tree behind it.
  sky130_fd_sc_hd__dlclkp_2 clock_gate (
      .CLK (clk),
      .GATE(~active),
      .GCLK(clk_load)
  );

  // The write data and wen are clocked only by an edge with WE high, which saves their 17 flops'
  // clock charge in every read.
  sky130_fd_sc_hd__dlclkp_2 data_gate (
      .CLK (clk),
      .GATE(~active & we),
      .GCLK(clk_data)
  );

  // CYCLE FLOPS
  // Set by an edge with CS high and cleared asynchronously by DONE, so the cycle ends on the
  // macro's own timing, whatever the clock's duty. ren and wen come from flops of their own:
  // gated from active and a WE register, one of them could glitch on at an edge that changes
  // both. wen sits behind the data gate, which passes every edge with WE high, and DONE has
  // cleared it before any other edge can start a cycle.
  assign clear_n = rst_n & ~done;

  always_ff @(posedge clk_load or negedge clear_n) begin
    if (!clear_n) begin
      active <= 1'b0;
      ren    <= 1'b0;
    end else begin
      active <= cs;
      ren    <= cs & ~we;
    end
  end

  always_ff @(posedge clk_data or negedge clear_n) begin
    if (!clear_n) wen <= 1'b0;
    else          wen <= cs & we;
  end

  // INPUT REGISTERS
  always_ff @(posedge clk_load or negedge rst_n) begin
    if (!rst_n) begin
      ext_q <= 1'b0;
      a_q   <= '0;
    end else begin
      ext_q <= sae_ext;
      a_q   <= a;
    end
  end

  always_ff @(posedge clk_data or negedge rst_n) begin
    if (!rst_n) d_q <= '0;
    else        d_q <= d;
  end

  // CYCLE ENABLES
  // Writes never use the SAE pin.
  assign trip_en = ren & ~ext_q;
  assign sa_ext  = sae & ren & ext_q;

endmodule
