// Self-checking bench of the sequencer against a cycle model: reset, ready delay, reads, writes, RET mid-cycle.
`timescale 1ns/1ps
module sequencer_tb;
  logic clk = 0, ret = 0, we = 0, retd = 1;
  logic [4:0] addr = 0;
  logic [7:0] din = 0;
  wire [4:1] a;
  wire asel, rd, wr, wsel0, wsel1, bsel0, bsel1, act;
  wire [7:0] d;

  sequencer dut (.clk(clk), .ret(ret), .addr(addr), .din(din), .we(we), .retd(retd),
                 .a(a), .asel(asel), .rd(rd), .wr(wr), .d(d),
                 .wsel0(wsel0), .wsel1(wsel1), .bsel0(bsel0), .bsel1(bsel1), .act(act));

  integer failures = 0;
  integer reset_unknowns = 0;
  integer seed = 7;

  // model state
  logic m_ready;
  logic [4:1] m_a;
  logic m_asel, m_rd, m_wr;
  logic [7:0] m_d;

  wire [26:0] outs = {a, asel, rd, wr, d, wsel0, wsel1, bsel0, bsel1, act};

  task automatic model_reset;
    m_ready = 0; m_a = 0; m_asel = 0; m_rd = 0; m_wr = 0; m_d = 0;
  endtask

  task automatic model_rise;
    m_a = addr[4:1]; m_asel = addr[0];
    m_rd = m_ready & ~we; m_wr = m_ready & we;
    if (we) m_d = din;
    m_ready = 1;
  endtask

  task automatic check(input string where, input logic high);
    logic e_w0, e_w1;
    e_w0 = high & m_wr & ~m_asel;
    e_w1 = high & m_wr & m_asel;
    if (^outs === 1'bx) begin
      $display("FAIL %s t=%0t: unknown output %b", where, $time, outs);
      failures++;
    end else if (a !== m_a || asel !== m_asel || rd !== m_rd || wr !== m_wr || d !== m_d
                 || wsel0 !== e_w0 || wsel1 !== e_w1 || bsel0 !== (e_w0 | retd)
                 || bsel1 !== (e_w1 | retd) || act !== ~ret) begin
      $display("FAIL %s t=%0t: a=%h asel=%b rd=%b wr=%b d=%h wsel=%b%b bsel=%b%b act=%b; model a=%h asel=%b rd=%b wr=%b d=%h",
               where, $time, a, asel, rd, wr, d, wsel1, wsel0, bsel1, bsel0, act, m_a, m_asel, m_rd, m_wr, m_d);
      failures++;
    end
  endtask

  task automatic count_unknowns;
    for (int i = 0; i < 27; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) reset_unknowns++;
  endtask

  // one 40 ns cycle: inputs move in the low phase, checks after each edge
  task automatic cycle(input logic do_we, input logic [4:0] do_addr, input logic [7:0] do_din);
    #10; we = do_we; addr = do_addr; din = do_din;
    #10; clk = 1; model_rise();
    #2; check("high", 1);
    #16; check("late high", 1);
    #2; clk = 0;
    #2; check("low", 0);
  endtask

  initial begin
    // power-up: flops start unknown; RET rises and must clear them with the clock stopped
    #1 ret = 1;
    #5; count_unknowns();
    model_reset();
    check("reset, clock stopped", 0);
    // clock running under RET
    repeat (2) begin #20 clk = 1; #20 clk = 0; end
    count_unknowns();
    check("reset, clock running", 0);
    // leave RET in the low phase; retd follows
    #5 ret = 0; #3 retd = 0;
    #1 check("exit", 0);
    // first rise: no access even with a write requested
    cycle(1, 5'd20, 8'h5a);
    if (rd | wr | wsel0 | wsel1) begin $display("FAIL first cycle accessed"); failures++; end
    // directed reads and writes
    cycle(0, 5'd11, 8'h00);
    cycle(1, 5'd20, 8'ha5);
    cycle(1, 5'd21, 8'h3c);
    cycle(0, 5'd31, 8'hff);
    cycle(1, 5'd0, 8'h81);
    cycle(1, 5'd0, 8'h18);
    // random
    for (int k = 0; k < 300; k++)
      cycle($random(seed) & 1, $random(seed), $random(seed));
    // RET mid-cycle in a write's high phase: asynchronous reset
    #10; we = 1; addr = 5'd3; din = 8'h77;
    #10; clk = 1; model_rise();
    #2; check("write before RET", 1);
    ret = 1; #1; model_reset();
    check("RET in high phase", 0);
    #3 retd = 1; #1 check("retd high", 0);
    #10 clk = 0; #2 check("RET, CLK low", 0);
    count_unknowns();
    // clock stopped high after RET exit: holds and needs two rises
    #5 ret = 0; #3 retd = 0;
    cycle(0, 5'd9, 8'h11);  // first rise after RET: read blocked
    cycle(1, 5'd9, 8'h22);
    #10; we = 0; addr = 5'd4; #10 clk = 1; model_rise();
    #500 check("clock stopped high", 1);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end
endmodule
