// Access sequencer of the BHARM macro.
// ADDR, DIN and WE are registered at CLK rise into the row address, the word select, the write data and
// the read/write mode. The write select of a written word is high for the CLK high phase, built from a
// toggle flop at CLK rise and its copy at CLK fall, so each edge moves one input of one XOR and nothing
// glitches; its VGND bias select is the same signal, also forced high by RETD in retention. RET resets every
// flop, and a ready flop blocks the first cycle after RET falls, so the first access is at the second CLK rise.
// The write data register is clocked only in write cycles, through a latch-and-AND clock gate.
module sequencer (
    input  logic       clk,
    input  logic       ret,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic       we,
    input  logic       retd,
    output logic [4:1] a,
    output logic       asel,
    output logic       rd,
    output logic       wr,
    output logic [7:0] d,
    output logic       wsel0,
    output logic       wsel1,
    output logic       bsel0,
    output logic       bsel1,
    output logic       act
);

  logic ready;          // set at the first CLK rise after RET
  logic rise0, rise1;   // toggles at CLK rise on a write of word 0 / 1
  logic fall0, fall1;   // copies taken at CLK fall
  logic wsel0_next, wsel1_next;  // write of word 0 / 1 at this CLK rise
  logic ret_n;          // reset, active low
  logic gate_en;        // clock gate enable, latched while CLK is low
  logic dclk;           // write data clock

  assign ret_n = ~ret;
  assign act   = ret_n;

  assign wsel0_next = ready & we & ~addr[0];
  assign wsel1_next = ready & we & addr[0];

  always_ff @(posedge clk or negedge ret_n) begin
    if (!ret_n) begin
      ready <= 1'b0;
      a     <= '0;
      asel  <= 1'b0;
      rd    <= 1'b0;
      wr    <= 1'b0;
      rise0 <= 1'b0;
      rise1 <= 1'b0;
    end else begin
      ready <= 1'b1;
      a     <= addr[4:1];
      asel  <= addr[0];
      rd    <= ready & ~we;
      wr    <= ready & we;
      rise0 <= rise0 ^ wsel0_next;
      rise1 <= rise1 ^ wsel1_next;
    end
  end

  // clock gate of the write data register
  always_latch begin
    if (!ret_n)    gate_en = 1'b0;
    else if (!clk) gate_en = we;
  end
  assign dclk = clk & gate_en;

  always_ff @(posedge dclk or negedge ret_n) begin
    if (!ret_n) d <= '0;
    else        d <= din;
  end

  always_ff @(negedge clk or negedge ret_n) begin
    if (!ret_n) begin
      fall0 <= 1'b0;
      fall1 <= 1'b0;
    end else begin
      fall0 <= rise0;
      fall1 <= rise1;
    end
  end

  // high from CLK rise to CLK fall of a write cycle
  assign wsel0 = rise0 ^ fall0;
  assign wsel1 = rise1 ^ fall1;
  assign bsel0 = wsel0 | retd;
  assign bsel1 = wsel1 | retd;

endmodule
