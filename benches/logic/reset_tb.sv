// Reset test: every output bit of tias_logic known in reset (inputs unknown) and after it.
`timescale 1ns / 1ps
module reset_tb;
  logic       ref_clk = 1'b0, rst_n = 1'bx, fb = 1'b0;
  logic       ph_ok, lim_hi, lim_lo, cm_hi, cm_lo, we;
  logic [2:0] addr;
  logic [7:0] wdata;
  wire  [7:0] rdata;
  wire  [2:0] b;
  wire        mode, preset, pump_en, pfd_en, lock, lol;
  wire  [3:0] trim;

  tias_logic dut (.ref_clk, .rst_n, .fb, .ph_ok, .lim_hi, .lim_lo, .cm_hi, .cm_lo, .addr, .wdata,
                  .we, .rdata, .b, .mode, .preset, .pump_en, .pfd_en, .trim, .lock, .lol);

  always #2.5 ref_clk = ~ref_clk;           // 200 MHz

  // the bits of every output, and rdata at each address, unknown at any check
  logic [16:0] bad_out = '0;                // b3 mode preset pump_en pfd_en trim4 lock lol, rdata8 below
  logic [7:0]  bad_rd  = '0;
  integer      wrong_value = 0;

  task automatic check_outputs;
    logic [16:0] v;
    v = {b, mode, preset, pump_en, pfd_en, trim, lock, lol, 3'b000};
    for (int i = 0; i < 17; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) bad_out[i] = 1'b1;
  endtask

  task automatic check_rdata;
    for (int a = 0; a < 8; a++) begin
      addr = 3'(a);
      #0.1;
      for (int i = 0; i < 8; i++) if (rdata[i] !== 1'b0 && rdata[i] !== 1'b1) bad_rd[a] = 1'b1;
    end
  endtask

  integer n_bad;
  initial begin
    // reset asserted with every other input unknown
    {ph_ok, lim_hi, lim_lo, cm_hi, cm_lo, we, addr, wdata} = 'x;
    #1 rst_n = 1'b0;
    #0.1 check_outputs();
    repeat (3) @(posedge ref_clk);
    #1 check_outputs();
    if ({b, mode, preset, pump_en, pfd_en, trim, lock, lol} !== {3'd4, 1'b0, 1'b0, 1'b0, 1'b0, 4'd8, 1'b0, 1'b0}) begin
      wrong_value = wrong_value + 1;
      $display("# wrong reset values: b %0d mode %b preset %b pump_en %b pfd_en %b trim %0d lock %b lol %b",
               b, mode, preset, pump_en, pfd_en, trim, lock, lol);
    end
    we = 1'b0;
    wdata = 8'd0;
    check_rdata();
    // released with known inputs: 2000 cycles with the feedback running
    {ph_ok, lim_hi, lim_lo, cm_hi, cm_lo} = '0;
    addr = 3'd3;
    @(negedge ref_clk) rst_n = 1'b1;
    fork
      begin
        repeat (2000) @(posedge ref_clk) begin
          #1 check_outputs();
        end
      end
      begin
        repeat (2000) begin
          #2.5 fb = 1'b1;
          #2.5 fb = 1'b0;
        end
      end
    join
    check_rdata();
    n_bad = 0;
    for (int i = 3; i < 17; i++) n_bad = n_bad + bad_out[i];
    for (int a = 0; a < 8; a++) n_bad = n_bad + bad_rd[a];
    $display("# output bits unknown: %b, rdata addresses unknown: %b, wrong reset values: %0d",
             bad_out[16:3], bad_rd, wrong_value);
    $display("reset_unknowns = %0d", n_bad + wrong_value);
    $display("reset test done");
    $finish;
  end
endmodule
