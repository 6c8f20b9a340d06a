`timescale 1ns / 1fs

module band_oscillator #(
    parameter int DIVIDER = 64,
    parameter real MID_TUNE = 0.6,
    parameter real SETTLE_TAU_NS = 1000.0
) (
    input  logic [1:0] band,
    input  logic       hold_vtune,
    output logic       fdiv
);

  // carrier of each band at vtune 0.1, 0.6 and 1.1 V, index band * 3 + point
  real carrier_ghz[0:11];
  real vtune;
  bit running;

  function automatic real carrier_hz(input int band_index, input real volts);
    real low, mid, high, x;
    low = carrier_ghz[band_index * 3];
    mid = carrier_ghz[band_index * 3 + 1];
    high = carrier_ghz[band_index * 3 + 2];
    x = (volts - MID_TUNE) / 0.5;
    return 1e9 * (mid + x * (high - low) / 2.0 + x * x * (high + low - 2.0 * mid) / 2.0);
  endfunction

  task automatic set_band(input int band_index, input real low, input real mid, input real high);
    carrier_ghz[band_index * 3] = low;
    carrier_ghz[band_index * 3 + 1] = mid;
    carrier_ghz[band_index * 3 + 2] = high;
  endtask

  initial begin
    fdiv = 1'bx;
    vtune = MID_TUNE;
    running = 1'b0;
  end

  // the loop pulls vtune to mid-tune while the search holds it, and leaves it alone otherwise
  always begin
    real half_ns;
    wait (running);
    if (fdiv === 1'bx) fdiv = 1'b0;
    half_ns = DIVIDER / (2.0 * carrier_hz(band, vtune)) * 1e9;
    #(half_ns);
    if (hold_vtune === 1'b1) vtune = MID_TUNE + (vtune - MID_TUNE) * $exp(-half_ns / SETTLE_TAU_NS);
    fdiv = running ? ~fdiv : 1'b0;
  end

endmodule
