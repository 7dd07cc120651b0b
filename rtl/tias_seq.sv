// Sequencer: reset -> bias settle -> preset (pump off) -> search -> pump on -> PFD on (run).
// Owns the band code. In run: drift steps, register writes to BAND, and an automatic
// search after AUTO consecutive live-unlocked cycles when the band is automatic and the
// last search landed.
module tias_seq #(
    parameter int SETTLE = 410,    // 2 us of bias settling at 204 MHz
    parameter int PRESET = 512,    // filter to the search preset before the first count
    parameter int CLOSE  = 16,     // pump on, PFD still off
    parameter int AUTO   = 10000   // live-unlocked cycles before an automatic search
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start_req,     // register command: search now
    input  logic       manual,        // band from BAND only: no drift, no automatic search
    input  logic       search_fail,   // sticky: the last search could not land
    input  logic       band_wr,
    input  logic [2:0] band_wdata,
    input  logic       search_done,
    input  logic [2:0] search_code,
    input  logic       lock,
    input  logic       drift_up,
    input  logic       drift_dn,
    output logic [2:0] b,
    output logic       preset,
    output logic       pump_en,
    output logic       pfd_en,
    output logic       search_start,  // one cycle
    output logic       searching,
    output logic       loop_closed,
    output logic       bank_step      // one cycle: b moved while the loop is closed
);
  localparam logic [2:0] S_SETTLE = 3'd0, S_PRESET = 3'd1, S_SEARCH = 3'd2,
                         S_CLOSE = 3'd3, S_RUN = 3'd4;

  logic [2:0]  state;
  logic [9:0]  timer;
  logic [13:0] unl;
  logic        auto_go;

  assign preset      = (state == S_PRESET) || (state == S_SEARCH);
  assign pump_en     = (state == S_CLOSE) || (state == S_RUN);
  assign pfd_en      = (state == S_RUN);
  assign searching   = (state == S_PRESET) || (state == S_SEARCH);
  assign loop_closed = (state == S_RUN);
  assign auto_go     = (unl == 14'(AUTO - 1)) && !lock && !manual && !search_fail;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_SETTLE;
      timer        <= 10'(SETTLE - 1);
      unl          <= '0;
      b            <= 3'd4;
      search_start <= 1'b0;
      bank_step    <= 1'b0;
    end else begin
      search_start <= 1'b0;
      bank_step    <= 1'b0;
      // live-unlocked cycles in run, cleared by lock
      if (state == S_RUN && !lock && !manual && !search_fail && unl != 14'(AUTO - 1))
        unl <= unl + 14'd1;
      else unl <= '0;

      case (state)
        S_SETTLE: begin
          if (band_wr) b <= band_wdata;
          if (timer == 10'd0) begin
            state <= S_PRESET;
            timer <= 10'(PRESET - 1);
          end else timer <= timer - 10'd1;
        end
        S_PRESET: begin
          if (timer == 10'd0) begin
            state        <= S_SEARCH;
            search_start <= 1'b1;
          end else timer <= timer - 10'd1;
        end
        S_SEARCH: begin
          b <= search_code;
          if (search_done) begin
            state <= S_CLOSE;
            timer <= 10'(CLOSE - 1);
          end
        end
        S_CLOSE, S_RUN: begin
          if (start_req || (state == S_RUN && auto_go)) begin
            state <= S_PRESET;
            timer <= 10'(PRESET - 1);
          end else begin
            if (state == S_CLOSE) begin
              if (timer == 10'd0) state <= S_RUN;
              else timer <= timer - 10'd1;
            end
            if (band_wr) begin
              b         <= band_wdata;
              bank_step <= (band_wdata != b);
            end else if (drift_up && !manual && b != 3'd7) begin
              b         <= b + 3'd1;
              bank_step <= 1'b1;
            end else if (drift_dn && !manual && b != 3'd0) begin
              b         <= b - 3'd1;
              bank_step <= 1'b1;
            end
          end
        end
        default: begin
          state <= S_SETTLE;
          timer <= 10'(SETTLE - 1);
        end
      endcase
    end
  end
endmodule
