// Bench wrapper of tias_logic for cocotb: the analog flags in one vector and every control
// output in another, so that the bench reads and writes each once a cycle. Wiring only.
module tias_tb (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic [4:0]  flags,     // cm_lo cm_hi lim_lo lim_hi ph_ok
    input  logic [2:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,
    output logic [12:0] outs       // b[2:0] mode preset pump_en pfd_en trim[3:0] lock lol
);
  logic [2:0] b;
  logic [3:0] trim;
  logic       mode, preset, pump_en, pfd_en, lock, lol;

  tias_logic dut (
      .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .ph_ok(flags[0]), .lim_hi(flags[1]),
      .lim_lo(flags[2]), .cm_hi(flags[3]), .cm_lo(flags[4]), .addr(addr), .wdata(wdata),
      .we(we), .rdata(rdata), .b(b), .mode(mode), .preset(preset), .pump_en(pump_en),
      .pfd_en(pfd_en), .trim(trim), .lock(lock), .lol(lol));

  assign outs = {b, mode, preset, pump_en, pfd_en, trim, lock, lol};
endmodule
