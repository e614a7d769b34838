// Input registers and cycle enables of the dorwell-sram macro.
module sram_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic        wlen,     // wordline window from the bench
    input  logic        sae,      // sense enable from the bench
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic        wl_en,
    output logic        wen,
    output logic        ren,
    output logic        sa_en
);

  logic cs_q;
  logic we_q;

  // INPUT REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cs_q <= 1'b0;
      we_q <= 1'b0;
      a_q  <= '0;
      d_q  <= '0;
    end else begin
      cs_q <= cs;
      we_q <= we;
      a_q  <= a;
      d_q  <= d;
    end
  end

  // CYCLE ENABLES
  // Every enable is gated by cs_q, so a deselected cycle fires no wordline, write driver or
  // sense amplifier whatever WLEN and SAE do.
  assign wl_en = wlen & cs_q;
  assign wen   = wlen & cs_q & we_q;
  assign ren   = wlen & cs_q & ~we_q;
  assign sa_en = sae & cs_q & ~we_q;

endmodule
