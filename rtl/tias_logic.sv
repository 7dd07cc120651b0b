// Tias logic: sequencer, band search, lock detector, drift tracking, registers. Clocked by ref.
module tias_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       ph_ok,
    input  logic       lim_hi,
    input  logic       lim_lo,
    input  logic       cm_hi,
    input  logic       cm_lo,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic [2:0] b,
    output logic       mode,
    output logic       preset,
    output logic       pump_en,
    output logic       pfd_en,
    output logic [3:0] trim,
    output logic       lock,
    output logic       lol
);
  logic        rst_n_s;
  logic        fb8, fb8_s, fb8_q, fb8_rise;
  logic [4:0]  flags;                 // cm_lo cm_hi lim_lo lim_hi ph_ok, synchronised
  logic        search_start, search_done, search_fail;
  logic [2:0]  search_code;
  logic [10:0] count;
  logic        armed, unlock;
  logic        drift_up, drift_dn;
  logic        manual, start_req, band_wr, mode_change, fail_sticky;
  logic [2:0]  band_wdata;
  logic        searching, loop_closed, bank_step;

  tias_rstsync u_rst (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rst_n_s));

  // feedback: divided by 8 in its own domain, then two flops and an edge detector
  tias_fbdiv u_fbdiv (.fb(fb), .rst_n(rst_n), .fb8(fb8));
  tias_sync #(.W(1)) u_sync_fb (.clk(ref_clk), .rst_n(rst_n_s), .d(fb8), .q(fb8_s));
  always_ff @(posedge ref_clk or negedge rst_n_s) begin
    if (!rst_n_s) fb8_q <= 1'b0;
    else fb8_q <= fb8_s;
  end
  assign fb8_rise = fb8_s && !fb8_q;

  // analog flags: two flops each
  tias_sync #(.W(5)) u_sync_flags (
      .clk(ref_clk), .rst_n(rst_n_s), .d({cm_lo, cm_hi, lim_lo, lim_hi, ph_ok}), .q(flags));

  tias_search u_search (
      .clk(ref_clk), .rst_n(rst_n_s), .start(search_start), .fb8_rise(fb8_rise),
      .done(search_done), .fail(search_fail), .code(search_code),
      .count(count));

  tias_lockdet u_lockdet (
      .clk(ref_clk), .rst_n(rst_n_s), .enable(loop_closed),
      .restart(search_start || mode_change), .bank_step(bank_step), .ph_ok(flags[0]),
      .fb8_rise(fb8_rise),
      .lock(lock), .armed(armed), .unlock(unlock));

  tias_drift u_drift (
      .clk(ref_clk), .rst_n(rst_n_s), .enable(loop_closed && !manual),
      .lim_hi(flags[1]), .lim_lo(flags[2]), .b(b), .step_up(drift_up), .step_dn(drift_dn));

  tias_seq u_seq (
      .clk(ref_clk), .rst_n(rst_n_s), .start_req(start_req), .manual(manual),
      .search_fail(fail_sticky), .band_wr(band_wr), .band_wdata(band_wdata),
      .search_done(search_done), .search_code(search_code), .lock(lock),
      .drift_up(drift_up), .drift_dn(drift_dn), .b(b), .preset(preset), .pump_en(pump_en),
      .pfd_en(pfd_en), .search_start(search_start), .searching(searching),
      .loop_closed(loop_closed), .bank_step(bank_step));

  tias_regs u_regs (
      .clk(ref_clk), .rst_n(rst_n_s), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
      .b(b), .lock(lock), .armed(armed), .searching(searching), .loop_closed(loop_closed),
      .count(count), .flags(flags), .unlock(unlock), .search_done(search_done),
      .search_fail(search_fail), .search_start(search_start), .mode(mode), .manual(manual),
      .trim(trim), .start_req(start_req), .band_wr(band_wr), .band_wdata(band_wdata),
      .mode_change(mode_change), .lol(lol), .fail_sticky(fail_sticky));
endmodule
