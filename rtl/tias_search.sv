// Band search: counts fb/8 edges over 8192 ref cycles at each trial code; binary over
// the 3-bit band (frequency falls as the code rises, so a count above target keeps the
// bit), then the nearer of the last code and its neighbour. Fails when the end code is
// more than half the measured step (plus one count) from the target; the code is kept.
module tias_search #(
    parameter int SETTLE = 128,    // ref cycles between a band change and its count
    parameter int WINDOW = 8192,   // ref cycles a count
    parameter int EXPECT = 1024    // WINDOW / 8 at N x f_ref
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,     // begins a search (ignored while busy)
    input  logic        fb8_rise,  // one pulse per synchronised fb/8 rising edge
    output logic        done,      // one cycle at the end
    output logic        fail,      // the last search could not land
    output logic [2:0]  code,      // trial code while busy, end code after
    output logic [10:0] count      // last count (the end code's when done), 2047 at most
);
  localparam logic [1:0] IDLE = 2'd0, WAIT = 2'd1, COUNT = 2'd2, DECIDE = 2'd3;

  logic [1:0]  state;
  logic [1:0]  step;        // 0..2 binary (bit 2..0), 3 neighbour
  logic [12:0] timer;
  logic [10:0] cnt;
  logic [2:0]  bit_k;       // the bit this binary step decides
  logic [2:0]  r_next;      // the code with that bit decided
  logic [2:0]  t_code;      // last binary trial code
  logic [10:0] t_count;     // its count
  logic [11:0] e_t, e_n, e_end, gap;
  logic        n_nearer;

  // distances from the target, in counts
  function automatic logic [11:0] off_target(input logic [10:0] c);
    if (c >= 11'(EXPECT)) off_target = 12'(c) - 12'(EXPECT);
    else off_target = 12'(EXPECT) - 12'(c);
  endfunction

  assign e_t      = off_target(t_count);
  assign e_n      = off_target(cnt);
  assign n_nearer = e_n < e_t;
  assign e_end    = n_nearer ? e_n : e_t;
  assign gap      = (t_count >= cnt) ? 12'(t_count) - 12'(cnt) : 12'(cnt) - 12'(t_count);

  assign bit_k  = 3'b100 >> step;
  // keep the trial bit when the oscillator runs fast (count above target)
  assign r_next = (cnt > 11'(EXPECT)) ? code : (code & ~bit_k);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      step    <= 2'd0;
      timer   <= '0;
      cnt     <= '0;
      t_code  <= 3'd4;
      t_count <= '0;
      code    <= 3'd4;
      count   <= '0;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: begin
          if (start) begin
            state <= WAIT;
            step  <= 2'd0;
            code  <= 3'd4;
            timer <= 13'(SETTLE - 1);
            fail  <= 1'b0;
          end
        end
        WAIT: begin
          if (timer == 13'd0) begin
            state <= COUNT;
            timer <= 13'(WINDOW - 1);
            cnt   <= '0;
          end else begin
            timer <= timer - 13'd1;
          end
        end
        COUNT: begin
          if (fb8_rise && cnt != 11'h7ff) cnt <= cnt + 11'd1;
          if (timer == 13'd0) state <= DECIDE;
          else timer <= timer - 13'd1;
        end
        DECIDE: begin
          count <= cnt;
          if (step != 2'd3) begin
            if (step == 2'd2) begin
              t_code  <= code;
              t_count <= cnt;
              // neighbour towards the target, or the only one at the band's end
              if (cnt > 11'(EXPECT)) code <= (code == 3'd7) ? 3'd6 : code + 3'd1;
              else code <= code - 3'd1;   // the last binary trial code is odd
            end else begin
              code <= r_next | (bit_k >> 1);
            end
            step  <= step + 2'd1;
            state <= WAIT;
            timer <= 13'(SETTLE - 1);
          end else begin
            if (!n_nearer) begin
              code  <= t_code;
              count <= t_count;
            end
            fail  <= ({e_end, 1'b0} > {1'b0, gap} + 13'd2);
            done  <= 1'b1;
            state <= IDLE;
          end
        end
      endcase
    end
  end
endmodule
