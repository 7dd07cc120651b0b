// Feedback divided by 8 in its own clock domain; its top bit is the output.
module tias_fbdiv (
    input  logic fb,
    input  logic rst_n,
    output logic fb8
);
  logic [2:0] cnt;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) cnt <= 3'd0;
    else cnt <= cnt + 3'd1;
  end

  assign fb8 = cnt[2];
endmodule
