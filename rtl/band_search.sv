`timescale 1ns / 1ps

module band_search #(
    parameter int WINDOW = 1536,           // 27 counts or more between bands at 200 MHz, 2 of error
    parameter int SETTLE = 1024,           // the loop's settling requirement for vtune
    parameter int BAND_WAIT = 64,          // vsw takes about 225 ns to settle after a band change
    parameter int READ_WAIT = 16,          // three fdiv cycles and the synchroniser, with margin
    parameter int MIN_COUNT = WINDOW / 2,  // half the count of 12.8 GHz at a 200 MHz reference
    parameter int ABOVE_256 = 3,           // band 0 reaches 1.18% above mid-tune at fast
    parameter int BELOW_256 = 6            // band 3 reaches 2.42% below mid-tune at slow
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fdiv,
    input  logic [15:0] target,
    output logic [1:0]  band,
    output logic        hold_vtune,
    output logic        busy,
    output logic        done,
    output logic        error,
    output logic        outside
);

  localparam int TIMER_BITS = $clog2(WINDOW > SETTLE ? WINDOW : SETTLE) + 1;
  localparam logic [1:0] NOMINAL_BAND = 2'd2;

  typedef enum logic [2:0] {IDLE, SETTLING, SWITCHING, COUNTING, READING, DISTANCE, COMPARING, FINISHING} state_t;

  // reset synchronisers
  logic [1:0] ref_reset_sync, fdiv_reset_sync;
  logic ref_rst_n, fdiv_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) fdiv_reset_sync <= '0;
    else fdiv_reset_sync <= {fdiv_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign fdiv_rst_n = fdiv_reset_sync[1];

  // fdiv domain: gray count of the edges inside the window
  logic window;
  logic [1:0] window_sync;
  logic [15:0] fdiv_count, fdiv_gray, fdiv_next;

  assign fdiv_next = fdiv_count + 16'd1;

  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      window_sync <= '0;
      fdiv_count <= '0;
      fdiv_gray <= '0;
    end else begin
      window_sync <= {window_sync[0], window};
      if (window_sync[1]) begin
        fdiv_count <= fdiv_next;
        fdiv_gray <= fdiv_next ^ (fdiv_next >> 1);
      end
    end

  // reference domain: the gray count, read with no handshake so that a stopped fdiv cannot hang
  logic [15:0] gray_meta, gray_sync, count_now, count_bin;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      count_bin <= '0;
    end else begin
      gray_meta <= fdiv_gray;
      gray_sync <= gray_meta;
      count_bin <= count_now;
    end

  always_comb
    for (int bit_index = 0; bit_index < 16; bit_index++)
      count_now[bit_index] = ^(gray_sync >> bit_index);

  // search
  state_t state;
  logic start_last;
  logic [TIMER_BITS-1:0] timer;
  logic [1:0] measured, best_band;
  logic [15:0] wanted, count_before, window_count, highest_count, lowest_count;
  // the decode, the distance and the outside limits each get a register of their own, so that each
  // step fits one 5 ns cycle at the slow library
  logic [15:0] best_distance, distance, window_distance, margin_above, margin_below, below_margin;
  logic [16:0] above_limit;
  logic low_count;

  assign distance = wanted > window_count ? wanted - window_count : window_count - wanted;

  // a target beyond the top band's reach above its mid-tune count, or the bottom band's below it
  assign margin_above = 16'((24'(highest_count) * ABOVE_256) >> 8);
  assign margin_below = 16'((24'(lowest_count) * BELOW_256) >> 8);

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state <= IDLE;
      start_last <= 1'b0;
      above_limit <= '0;
      below_margin <= '0;
      window_distance <= '0;
      timer <= '0;
      window <= 1'b0;
      measured <= '0;
      best_band <= NOMINAL_BAND;
      wanted <= '0;
      count_before <= '0;
      window_count <= '0;
      highest_count <= '0;
      lowest_count <= '0;
      best_distance <= '0;
      low_count <= 1'b0;
      band <= NOMINAL_BAND;
      hold_vtune <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      error <= 1'b0;
      outside <= 1'b0;
    end else begin
      start_last <= start;
      above_limit <= 17'(highest_count) + 17'(margin_above);
      below_margin <= margin_below;
      if (timer != '0) timer <= timer - 1'b1;

      case (state)
        IDLE:
          if (start && !start_last) begin
            wanted <= target;
            low_count <= 1'b0;
            hold_vtune <= 1'b1;
            busy <= 1'b1;
            done <= 1'b0;
            error <= 1'b0;
            outside <= 1'b0;
            measured <= '0;
            timer <= TIMER_BITS'(SETTLE - 1);
            state <= SETTLING;
          end

        SETTLING:
          if (timer == '0) begin
            band <= measured;
            timer <= TIMER_BITS'(BAND_WAIT - 1);
            state <= SWITCHING;
          end

        SWITCHING:
          if (timer == '0) begin
            count_before <= count_bin;
            window <= 1'b1;
            timer <= TIMER_BITS'(WINDOW - 1);
            state <= COUNTING;
          end

        COUNTING:
          if (timer == '0) begin
            window <= 1'b0;
            timer <= TIMER_BITS'(READ_WAIT - 1);
            state <= READING;
          end

        READING:
          if (timer == '0) begin
            window_count <= count_bin - count_before;
            state <= DISTANCE;
          end

        DISTANCE: begin
          window_distance <= distance;
          state <= COMPARING;
        end

        COMPARING: begin
          if (window_count < 16'(MIN_COUNT)) low_count <= 1'b1;
          if (measured == 2'd0 || window_distance < best_distance) begin
            best_band <= measured;
            best_distance <= window_distance;
          end
          if (measured == 2'd0 || window_count > highest_count) highest_count <= window_count;
          if (measured == 2'd0 || window_count < lowest_count) lowest_count <= window_count;
          if (measured == 2'd3) begin
            timer <= TIMER_BITS'(1);
            state <= FINISHING;
          end else begin
            measured <= measured + 1'b1;
            band <= measured + 1'b1;
            timer <= TIMER_BITS'(BAND_WAIT - 1);
            state <= SWITCHING;
          end
        end

        FINISHING: if (timer == '0) begin
          if (low_count) begin
            band <= NOMINAL_BAND;
            error <= 1'b1;
          end else begin
            band <= best_band;
            outside <= 17'(wanted) > above_limit || 17'(wanted) + 17'(below_margin) < 17'(lowest_count);
          end
          hold_vtune <= 1'b0;
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
