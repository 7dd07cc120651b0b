// Lock detector on the synchronised ph_ok: lock after 32 consecutive ph_ok; once locked
// (armed), a live unlock after 4 misses in the last 16 cycles; blanked for 512 cycles
// after a bank step (lock held, misses not counted). A cycle is a miss when ph_ok is low
// or when no fb/8 rising edge has come for 16 cycles (one comes every 8 in lock), so a
// stopped oscillator is a loss of lock whatever level the feedback stops at.
module tias_lockdet (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,       // loop closed
    input  logic restart,      // a search or a mode change: start over, disarmed
    input  logic bank_step,    // b moved while the loop is closed
    input  logic ph_ok,
    input  logic fb8_rise,     // one pulse per synchronised fb/8 rising edge
    output logic lock,
    output logic armed,        // a lock has been seen since the last restart
    output logic unlock        // one cycle: live loss of lock
);
  logic [5:0]  ok_run;         // consecutive ph_ok, saturating at 32
  logic [14:0] miss;           // the 15 cycles before this one while locked, 1 = miss
  logic [15:0] miss_next;      // with this cycle: the last 16
  logic [4:0]  misses;
  logic [8:0]  blank;
  logic        blanked;
  logic [4:0]  quiet;          // cycles since the last fb/8 rising edge, saturating at 16
  logic        fb_lost;
  logic        ok;             // ph_ok with the feedback alive

  assign blanked   = (blank != 9'd0);
  assign fb_lost   = quiet[4];
  assign ok        = ph_ok && !fb_lost;
  assign miss_next = {miss, ~ok};

  always_comb begin
    misses = 5'd0;
    for (int i = 0; i < 16; i++) misses = misses + {4'd0, miss_next[i]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) quiet <= '0;
    else if (fb8_rise) quiet <= '0;
    else if (!fb_lost) quiet <= quiet + 5'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ok_run <= '0;
      miss   <= '0;
      blank  <= '0;
      lock   <= 1'b0;
      armed  <= 1'b0;
      unlock <= 1'b0;
    end else begin
      unlock <= 1'b0;
      if (!enable || restart) begin
        ok_run <= '0;
        miss   <= '0;
        blank  <= '0;
        lock   <= 1'b0;
        armed  <= 1'b0;
      end else if (bank_step) begin
        blank  <= 9'd511;
        ok_run <= '0;
        miss   <= '0;
      end else if (blanked) begin
        blank <= blank - 9'd1;
      end else if (!lock) begin
        if (!ok) ok_run <= '0;
        else if (ok_run == 6'd31) begin
          ok_run <= '0;
          lock   <= 1'b1;
          armed  <= 1'b1;
          miss   <= '0;
        end else ok_run <= ok_run + 6'd1;
      end else begin
        if (misses >= 5'd4) begin
          lock   <= 1'b0;
          unlock <= armed;
          miss   <= '0;
          ok_run <= '0;
        end else miss <= miss_next[14:0];
      end
    end
  end
endmodule
