`timescale 1ns / 1fs

module band_search_tb;

  localparam int DIVIDER = 64;

  // count error of a window (quantisation and the two-flop synchroniser), in counts
  localparam int COUNT_ERROR = 2;
  localparam int TARGETS = 41;
  localparam real FIRST_TARGET_GHZ = 13.6;
  localparam real LAST_TARGET_GHZ = 14.4;
  localparam real PERTURBATION = 0.03;
  localparam int CORNERS = 4;
  localparam int SEARCH_LIMIT_CYCLES = 20000;

  logic clk_ref, rst_n, start, fdiv;
  logic [15:0] target;
  logic [1:0] band;
  logic hold_vtune, busy, done, error, outside;

  band_search dut (.*);

  // the logic's own parameters, so that the testbench judges them as built
  int window, settle, band_wait, read_wait, above_256, below_256;

  initial begin
    window = dut.WINDOW;
    settle = dut.SETTLE;
    band_wait = dut.BAND_WAIT;
    read_wait = dut.READ_WAIT;
    above_256 = dut.ABOVE_256;
    below_256 = dut.BELOW_256;
  end

  band_oscillator #(.DIVIDER(DIVIDER)) oscillator (.band, .hold_vtune, .fdiv);

  // model table
  string corner_names[0:CORNERS-1];
  real table_ghz[0:CORNERS*12-1];

  task automatic read_table(input string path);
    int file, band_index, fields, rows;
    string line, corner;
    real low, mid, high;
    rows = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the band table %s", path);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %d %f %f %f", corner, band_index, low, mid, high);
      if (fields != 5 || band_index < 0 || band_index > 3 || low <= 0.0 || mid <= 0.0 || high <= 0.0)
        $fatal(1, "%s: unparsed line: %s", path, line);
      if (band_index == 0) begin
        if (rows / 4 >= CORNERS) $fatal(1, "%s: more than %0d corners", path, CORNERS);
        corner_names[rows / 4] = corner;
      end
      if (rows % 4 != band_index || corner != corner_names[rows / 4])
        $fatal(1, "%s: band %0d of %s out of order", path, band_index, corner);
      table_ghz[rows * 3] = low;
      table_ghz[rows * 3 + 1] = mid;
      table_ghz[rows * 3 + 2] = high;
      rows++;
    end
    $fclose(file);
    if (rows != CORNERS * 4) $fatal(1, "%s: %0d rows, expected %0d", path, rows, CORNERS * 4);
  endtask

  // clocks and stimulus
  real ref_hz = 200e6;
  bit ref_running = 0;

  initial begin
    clk_ref = 1'bx;
    rst_n = 1'bx;
    start = 1'bx;
    target = 'x;
  end

  always begin
    wait (ref_running);
    if (clk_ref === 1'bx) clk_ref = 1'b0;
    #(0.5e9 / ref_hz) clk_ref = ~clk_ref;
  end

  // results
  int searches = 0;
  int failures = 0;
  int conflicts = 0;
  real longest_us = 0.0;
  realtime started;
  int seed = 20261224;

  task automatic miss(input string what);
    failures++;
    $display("miss: %s", what);
  endtask

  function automatic int count_of(input real carrier_hz);
    return $rtoi(carrier_hz * window / (DIVIDER * ref_hz) + 0.5);
  endfunction

  function automatic real band_hz(input int band_index, input int point);
    return oscillator.carrier_ghz[band_index * 3 + point] * 1e9;
  endfunction

  task automatic load_corner(input int corner, input bit perturbed);
    real scale;
    for (int band_index = 0; band_index < 4; band_index++) begin
      scale = 1.0;
      if (perturbed) scale = 1.0 + PERTURBATION * $dist_uniform(seed, -100000, 100000) / 100000.0;
      oscillator.set_band(band_index, scale * table_ghz[(corner * 4 + band_index) * 3],
                          scale * table_ghz[(corner * 4 + band_index) * 3 + 1],
                          scale * table_ghz[(corner * 4 + band_index) * 3 + 2]);
    end
  endtask

  task automatic start_search(input int target_count);
    @(posedge clk_ref);
    target <= 16'(target_count);
    start <= 1'b1;
    started = $realtime;
    @(posedge clk_ref) start <= 1'b0;
  endtask

  task automatic run_until_done(output bit finished);
    int cycles;
    cycles = 0;
    while (done !== 1'b1 && cycles < SEARCH_LIMIT_CYCLES) begin
      @(posedge clk_ref);
      cycles++;
    end
    finished = done === 1'b1;
    searches++;
  endtask

  // one search from a start edge to done; finished stays low when done never came
  task automatic run_search(input int target_count, output bit finished);
    start_search(target_count);

    // done falls on the edge that takes the start
    @(posedge clk_ref);
    run_until_done(finished);
    if (finished && ($realtime - started) / 1000.0 > longest_us) longest_us = ($realtime - started) / 1000.0;
  endtask

  // a search ends on a band whose span holds the target where any band's does, and on the band
  // nearest at mid-tune unless another is as near within twice the count error
  task automatic judge(input string label, input real wanted_hz, input int target_count, input bit finished);
    real low, high;
    bit held, conflict;
    bit reaches[0:3];
    int distance[0:3];
    int nearest, highest, lowest, excess;
    string reasons;

    if (!finished) begin
      miss($sformatf("%s: no done within %0d reference cycles", label, SEARCH_LIMIT_CYCLES));
      return;
    end
    if (busy !== 1'b0 || hold_vtune !== 1'b0 || error !== 1'b0 || $isunknown(outside) || $isunknown(band)) begin
      miss($sformatf("%s: busy %b, hold_vtune %b, error %b, outside %b, band %b after done", label, busy,
                     hold_vtune, error, outside, band));
      return;
    end

    held = 0;
    nearest = 0;
    for (int band_index = 0; band_index < 4; band_index++) begin
      low = band_hz(band_index, 0) < band_hz(band_index, 2) ? band_hz(band_index, 0) : band_hz(band_index, 2);
      high = band_hz(band_index, 0) < band_hz(band_index, 2) ? band_hz(band_index, 2) : band_hz(band_index, 0);
      reaches[band_index] = wanted_hz >= low && wanted_hz <= high;
      held |= reaches[band_index];
      if (band_index == 0 || count_of(band_hz(band_index, 1)) > highest) highest = count_of(band_hz(band_index, 1));
      if (band_index == 0 || count_of(band_hz(band_index, 1)) < lowest) lowest = count_of(band_hz(band_index, 1));
      distance[band_index] = count_of(band_hz(band_index, 1)) - target_count;
      if (distance[band_index] < 0) distance[band_index] = -distance[band_index];
      if (distance[band_index] < distance[nearest]) nearest = band_index;
    end

    reasons = "";
    if (held && !reaches[band])
      reasons = $sformatf(" band %0d does not reach the target, another band does;", band);
    if (distance[band] - distance[nearest] > 2 * COUNT_ERROR)
      reasons = {reasons, $sformatf(" band %0d is %0d counts from the target, band %0d only %0d;", band,
                                    distance[band], nearest, distance[nearest])};
    excess = target_count - highest - highest * above_256 / 256;
    if (lowest - lowest * below_256 / 256 - target_count > excess)
      excess = lowest - lowest * below_256 / 256 - target_count;
    if (excess > 2 * COUNT_ERROR && outside !== 1'b1)
      reasons = {reasons, $sformatf(" target %0d counts beyond the outer bands' reach, outside low;", excess)};
    if (excess < -2 * COUNT_ERROR && outside !== 1'b0)
      reasons = {reasons, $sformatf(" target %0d counts inside the outer bands' reach, outside high;", -excess)};

    if (reasons != "") begin
      conflict = 1;
      for (int band_index = 0; band_index < 4; band_index++)
        if ((reaches[band_index] || !held) && distance[band_index] - distance[nearest] <= 2 * COUNT_ERROR)
          conflict = 0;
      if (conflict) begin
        conflicts++;
        reasons = {reasons, " no band meets both rules"};
      end
      miss({label, ":", reasons});
    end
  endtask

  task automatic sweep(input int corner, input bit perturbed, input real from_vtune);
    real wanted_hz;
    int target_count;
    bit finished;
    string label;
    for (int index = 0; index < TARGETS; index++) begin
      load_corner(corner, perturbed);
      oscillator.vtune = from_vtune;
      wanted_hz = 1e9 * (FIRST_TARGET_GHZ + (LAST_TARGET_GHZ - FIRST_TARGET_GHZ) * index / (TARGETS - 1));
      target_count = count_of(wanted_hz);
      run_search(target_count, finished);
      label = $sformatf("%s, %0.2f MHz reference, %s, vtune from %0.1f V, %0.3f GHz", corner_names[corner],
                        ref_hz / 1e6, perturbed ? "perturbed" : "nominal", from_vtune, wanted_hz / 1e9);
      judge(label, wanted_hz, target_count, finished);
    end
  endtask

  // a case expecting the search to end on band 2 with error raised
  task automatic expect_error(input string label, input bit finished);
    if (!finished) miss($sformatf("%s: no done within %0d reference cycles", label, SEARCH_LIMIT_CYCLES));
    else if (error !== 1'b1 || band !== 2'd2 || busy !== 1'b0 || hold_vtune !== 1'b0)
      miss($sformatf("%s: error %b, band %b, busy %b, hold_vtune %b", label, error, band, busy, hold_vtune));
    else $display("case %s: error raised, band 2", label);
  endtask

  task automatic expect_reset_values(input string label);
    if (band !== 2'd2 || hold_vtune !== 1'b0 || busy !== 1'b0 || done !== 1'b0 || error !== 1'b0 || outside !== 1'b0)
      miss($sformatf("%s: band %b, hold_vtune %b, busy %b, done %b, error %b, outside %b", label, band,
                     hold_vtune, busy, done, error, outside));
  endtask

  // unknown outputs from the first assertion of reset
  bit reset_seen = 0;
  logic [6:0] unknown_bits = '0;
  wire [6:0] outputs = {band, hold_vtune, busy, done, error, outside};

  always @(outputs or reset_seen)
    if (reset_seen)
      for (int bit_index = 0; bit_index < 7; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown_bits[bit_index] = 1'b1;

  task automatic reset_test;
    bit finished;
    #20;
    rst_n = 1'b0;
    #1 reset_seen = 1;
    expect_reset_values("reset with every input unknown");
    #20;
    load_corner(0, 0);
    oscillator.running = 1;
    ref_running = 1;
    start = 1'b0;
    target = '0;
    #100;
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (8) @(posedge clk_ref);
    run_search(count_of(band_hz(2, 1)), finished);
    judge("reset test search", band_hz(2, 1), count_of(band_hz(2, 1)), finished);
    reset_seen = 0;
  endtask

  // cases of defined behaviour, at tt with the 200 MHz reference
  task automatic special_cases;
    bit finished;
    int target_count;

    ref_hz = 200e6;
    load_corner(0, 0);

    // start while a search runs is ignored
    oscillator.vtune = 1.1;
    target_count = count_of(band_hz(1, 1));
    start_search(target_count);
    repeat (settle + 2 * window) @(posedge clk_ref);
    start_search(count_of(band_hz(3, 1)));
    run_until_done(finished);
    judge("start while a search runs", band_hz(1, 1), target_count, finished);
    if (band !== 2'd1) miss("start while a search runs: the second start changed the result");
    else $display("case start while a search runs: ignored, band 1");

    // reset in the middle of a window, then a whole search
    target_count = count_of(band_hz(0, 1));
    start_search(target_count);
    repeat (settle + window + window / 2) @(posedge clk_ref);
    #1.3 rst_n = 1'b0;
    #0.1 expect_reset_values("reset in the middle of a search");
    #30;
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    expect_reset_values("reset release");
    run_search(target_count, finished);
    judge("search after a reset in the middle of one", band_hz(0, 1), target_count, finished);
    $display("case reset in the middle of a search: outputs at reset values, next search ends on band %0d", band);

    // fdiv stopped in the middle of the first window
    target_count = count_of(band_hz(1, 1));
    start_search(target_count);
    repeat (settle + band_wait + window / 2) @(posedge clk_ref);
    oscillator.running = 0;
    run_until_done(finished);
    expect_error("fdiv stopped in the middle of the first window", finished);

    // fdiv stopped a quarter into the last window
    oscillator.running = 1;
    start_search(target_count);
    repeat (settle + 4 * band_wait + 3 * (window + read_wait + 2) + window / 4) @(posedge clk_ref);
    oscillator.running = 0;
    run_until_done(finished);
    expect_error("fdiv stopped a quarter into the last window", finished);

    // fdiv stopped through reset release
    #10 rst_n = 1'b0;
    #30;
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    run_search(target_count, finished);
    expect_error("fdiv stopped at reset release", finished);

    // fdiv back, the next search is whole
    oscillator.running = 1;
    run_search(target_count, finished);
    judge("search once fdiv is back", band_hz(1, 1), target_count, finished);

    // targets outside every band end on the nearest band, flagged
    outside_case("target below every band", 12.8e9, 3);
    outside_case("target above every band", 15.6e9, 0);
  endtask

  task automatic outside_case(input string label, input real wanted_hz, input int expected);
    bit finished;
    run_search(count_of(wanted_hz), finished);
    if (!finished || band !== 2'(expected) || outside !== 1'b1 || error !== 1'b0)
      miss($sformatf("%s: band %b, outside %b, error %b", label, band, outside, error));
    else $display("case %s: band %0d, outside raised", label, expected);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("table=%s", path)) path = "benches/band_table.txt";
    read_table(path);

    reset_test;
    special_cases;

    for (int corner = 0; corner < CORNERS; corner++)
      for (int perturbed = 0; perturbed < 2; perturbed++)
        for (int reference = 0; reference < 2; reference++)
          for (int from_top = 0; from_top < 2; from_top++) begin
            ref_hz = reference ? 200e6 : 156.25e6;
            sweep(corner, perturbed, from_top ? 1.1 : 0.1);
          end

    $display("searches = %0d", searches);
    $display("failures = %0d", failures);
    $display("conflicts = %0d", conflicts);
    $display("search_us = %0.2f", longest_us);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
