// PRBS7 generator and self-synchronising checker on 10-bit words, bit 0 first.
module lumir_prbs7 (
  input  logic        clk,              // clk10
  input  logic        rst_n,
  input  logic [9:0]  word,
  input  logic        clear,            // pulse, clears the error count
  output logic [9:0]  pattern,          // generated x^7 + x^6 + 1 sequence
  output logic        word_valid,
  output logic        word_error,
  output logic        clean_run,        // eight error-free words in a row
  output logic [15:0] error_count       // errored words, saturating
);

  localparam logic [3:0] RUN_WORDS = 4'd8;

  logic [6:0] history;                  // received bits, latest in bit 0
  logic [6:0] generator;
  logic [3:0] run;

  // CHECKER
  // A word and the seven bits before it all zero count as an error, because PRBS7 never holds more than six zeros.
  logic [6:0] next_history;
  logic       mismatch, silent;

  always_comb begin
    logic [6:0] h;
    h        = history;
    mismatch = 1'b0;
    for (int i = 0; i < 10; i++) begin
      mismatch = mismatch | (word[i] ^ h[5] ^ h[6]);
      h        = {h[5:0], word[i]};
    end
    next_history = h;
    silent       = (word == 10'd0) && (history == 7'd0);
  end

  // GENERATOR
  logic [6:0] next_generator;
  logic [9:0] next_pattern;

  always_comb begin
    logic [6:0] g;
    g = generator;
    for (int i = 0; i < 10; i++) begin
      next_pattern[i] = g[5] ^ g[6];
      g               = {g[5:0], g[5] ^ g[6]};
    end
    next_generator = g;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      generator   <= 7'h7f;
      pattern     <= '0;
      word_valid  <= 1'b0;
      word_error  <= 1'b0;
      run         <= '0;
      clean_run   <= 1'b0;
      error_count <= '0;
    end else begin
      history    <= next_history;
      generator  <= next_generator;
      pattern    <= next_pattern;
      word_valid <= 1'b1;
      word_error <= mismatch || silent;

      if (mismatch || silent)
        run <= '0;
      else if (run != RUN_WORDS)
        run <= run + 1'b1;
      clean_run <= (run == RUN_WORDS);

      if (clear)
        error_count <= '0;
      else if ((mismatch || silent) && error_count != 16'hffff)
        error_count <= error_count + 1'b1;
    end

endmodule
