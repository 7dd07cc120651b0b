// Drift tracking: lim_hi (lim_lo) held for 256 ref cycles steps b up (down) by one,
// then no count for 4096 cycles. No step past either end of the band.
module tias_drift (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,     // loop closed, automatic band
    input  logic       lim_hi,
    input  logic       lim_lo,
    input  logic [2:0] b,
    output logic       step_up,
    output logic       step_dn
);
  logic [7:0]  hi_run, lo_run;
  logic [11:0] hold;
  logic        hi_full, lo_full;

  assign hi_full = (hi_run == 8'hff) && lim_hi && !lim_lo;
  assign lo_full = (lo_run == 8'hff) && lim_lo && !lim_hi;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_run  <= '0;
      lo_run  <= '0;
      hold    <= '0;
      step_up <= 1'b0;
      step_dn <= 1'b0;
    end else begin
      step_up <= 1'b0;
      step_dn <= 1'b0;
      if (!enable) begin
        hi_run <= '0;
        lo_run <= '0;
        hold   <= '0;
      end else if (hold != 12'd0) begin
        hold   <= hold - 12'd1;
        hi_run <= '0;
        lo_run <= '0;
      end else if (hi_full && b != 3'd7) begin
        step_up <= 1'b1;
        hold    <= 12'd4095;
        hi_run  <= '0;
      end else if (lo_full && b != 3'd0) begin
        step_dn <= 1'b1;
        hold    <= 12'd4095;
        lo_run  <= '0;
      end else begin
        hi_run <= (lim_hi && !lim_lo && hi_run != 8'hff) ? hi_run + 8'd1 :
                  (lim_hi && !lim_lo) ? hi_run : 8'd0;
        lo_run <= (lim_lo && !lim_hi && lo_run != 8'hff) ? lo_run + 8'd1 :
                  (lim_lo && !lim_hi) ? lo_run : 8'd0;
      end
    end
  end
endmodule
