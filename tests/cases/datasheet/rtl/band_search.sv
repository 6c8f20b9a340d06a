module band_search #(
    parameter int WINDOW = 1536,           // 27 counts or more between bands at 200 MHz, 2 of error
    parameter int SETTLE = 1024,           // the loop's settling requirement for vtune
    parameter int BAND_WAIT = 64,          // vsw takes about 225 ns to settle after a band change
    parameter int READ_WAIT = 16,          // three fdiv cycles and the synchroniser, with margin
    parameter int MIN_COUNT = WINDOW / 2,  // half the count of 12.8 GHz at a 200 MHz reference
    parameter int ABOVE_256 = 3,           // band 0 reaches 1.18% above mid-tune at fast
    parameter int BELOW_256 = 6            // band 3 reaches 2.42% below mid-tune at slow
) ();
endmodule
