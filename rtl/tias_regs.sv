// Register port, 8 bits, written on the ref edge with we; rdata follows addr.
//   0 CTRL     [0] mode (1 fallback)  [1] start (write 1: search; reads 0)  [2] manual band
//   1 BAND     [2:0] band code (write: set the band; ignored during a search)
//   2 TRIM     [3:0] pump trim (8 nominal)
//   3 STATUS   [0] lock  [1] loss of lock, sticky (write 1 to clear)
//              [2] search failed, sticky (write 1 to clear)  [3] searching  [4] loop closed
//              [5] lock detector armed
//   4 COUNT    last search count less 1024, signed, saturating at -128 and +127
//   5 COUNT_HI [2:0] last search count, bits 10:8
//   6 COUNT_LO last search count, bits 7:0
//   7 FLAGS    [0] ph_ok  [1] lim_hi  [2] lim_lo  [3] cm_hi  [4] cm_lo (synchronised)
module tias_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,
    // state shown
    input  logic [2:0]  b,
    input  logic        lock,
    input  logic        armed,
    input  logic        searching,
    input  logic        loop_closed,
    input  logic [10:0] count,
    input  logic [4:0]  flags,       // cm_lo cm_hi lim_lo lim_hi ph_ok
    // events
    input  logic        unlock,      // live loss of lock
    input  logic        search_done,
    input  logic        search_fail, // with search_done
    input  logic        search_start,
    // controls
    output logic        mode,
    output logic        manual,
    output logic [3:0]  trim,
    output logic        start_req,   // one cycle
    output logic        band_wr,     // one cycle
    output logic [2:0]  band_wdata,
    output logic        mode_change, // one cycle
    output logic        lol,
    output logic        fail_sticky
);
  localparam logic [2:0] A_CTRL = 3'd0, A_BAND = 3'd1, A_TRIM = 3'd2, A_STATUS = 3'd3,
                         A_COUNT = 3'd4, A_COUNT_HI = 3'd5, A_COUNT_LO = 3'd6, A_FLAGS = 3'd7;

  logic       wr_ctrl, wr_status;
  logic [7:0] count_rel;
  logic       unused_wdata;
  logic [2:0] count_hi;
  logic [7:0] count_lo;

  assign count_hi = count[10:8];
  assign count_lo = count[7:0];

  assign unused_wdata = ^wdata[7:4];   // no register is wider than 4 bits

  assign wr_ctrl    = we && (addr == A_CTRL);
  assign wr_status  = we && (addr == A_STATUS);
  assign band_wdata = wdata[2:0];

  // count - 1024, saturating to 8 bits signed
  always_comb begin
    if (count >= 11'd1151) count_rel = 8'h7f;
    else if (count <= 11'd896) count_rel = 8'h80;
    else count_rel = 8'(count - 11'd1024);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode        <= 1'b0;
      manual      <= 1'b0;
      trim        <= 4'd8;
      start_req   <= 1'b0;
      band_wr     <= 1'b0;
      mode_change <= 1'b0;
      lol         <= 1'b0;
      fail_sticky <= 1'b0;
    end else begin
      start_req   <= wr_ctrl && wdata[1];
      band_wr     <= we && (addr == A_BAND) && !searching;
      mode_change <= wr_ctrl && (wdata[0] != mode);
      if (wr_ctrl) begin
        mode   <= wdata[0];
        manual <= wdata[2];
      end
      if (we && addr == A_TRIM) trim <= wdata[3:0];
      // loss of lock: set by a live unlock, cleared by writing 1 or by a mode change
      if (unlock) lol <= 1'b1;
      else if ((wr_status && wdata[1]) || (wr_ctrl && wdata[0] != mode)) lol <= 1'b0;
      // search failed: set at the end of a failed search, cleared by writing 1 or a new search
      if (search_done && search_fail) fail_sticky <= 1'b1;
      else if ((wr_status && wdata[2]) || search_start) fail_sticky <= 1'b0;
    end
  end

  always_comb begin
    case (addr)
      A_CTRL:     rdata = {5'd0, manual, 1'b0, mode};
      A_BAND:     rdata = {5'd0, b};
      A_TRIM:     rdata = {4'd0, trim};
      A_STATUS:   rdata = {2'd0, armed, loop_closed, searching, fail_sticky, lol, lock};
      A_COUNT:    rdata = count_rel;
      A_COUNT_HI: rdata = {5'd0, count_hi};
      A_COUNT_LO: rdata = count_lo;
      A_FLAGS:    rdata = {3'd0, flags};
    endcase
  end
endmodule
