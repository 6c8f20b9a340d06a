`timescale 1ns / 1ps

module search_cosim #(
    parameter int TARGET = 0,
    parameter int WINDOW = 64,
    parameter int SETTLE = 8,
    parameter int BAND_WAIT = 4,
    parameter int READ_WAIT = 4
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic start,
    input  logic fdiv,
    output logic b1_n,
    output logic b0,
    output logic hold_vtune,
    output logic busy,
    output logic done,
    output logic error,
    output logic outside
);

  logic [1:0] band;

  band_search #(
      .WINDOW(WINDOW),
      .SETTLE(SETTLE),
      .BAND_WAIT(BAND_WAIT),
      .READ_WAIT(READ_WAIT)
  ) search (
      .clk_ref,
      .rst_n,
      .start,
      .fdiv,
      .target(16'(TARGET)),
      .band,
      .hold_vtune,
      .busy,
      .done,
      .error,
      .outside
  );

  // b1 leaves inverted, and the bench inverts it back (see benches/search_tt.sp)
  assign {b1_n, b0} = {~band[1], band[0]};

  // figures for the run log, as name = value lines
  initial $display("target_count = %0d", TARGET);

  always @(posedge clk_ref)
    if (search.timer == '0)
      case (search.state)
        search.SWITCHING: $display("band%0d_open_ns = %.3f", search.measured, $realtime);
        search.COUNTING: $display("band%0d_close_ns = %.3f", search.measured, $realtime);
        search.COMPARING: $display("band%0d_count = %0d", search.measured, search.window_count);
        default: ;
      endcase

  // strobe, since band and the flags change in the same step as done
  always @(posedge done) begin
    $strobe("done_ns = %.3f", $realtime);
    $strobe("chosen_band = %0d", band);
    $strobe("error = %0d", error);
    $strobe("outside = %0d", outside);
  end

endmodule
