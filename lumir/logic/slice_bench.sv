// Testbench top with the slice's clocks and demux words around the logic, driven from the Python model.
module slice_bench;

  // CONTROLS SET FROM PYTHON
  logic        rst_n = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic [47:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [63:0] ring_fs = 64'd1600000;   // ck period
  logic [63:0] trk_fs = 64'd6400000;    // trk period, after the divide by 4
  logic [31:0] flip_threshold = '0;     // bit error probability times 2^32
  logic        silent = 1'b0;
  logic [31:0] seed = 32'h2545f491;
  logic        reseed = 1'b0;

  // LOGIC
  logic        ref_clk = 1'b0, clk4 = 1'b0, clk10 = 1'b0, trk = 1'b0;
  logic [3:0]  q = '0;
  logic [6:0]  dac_code;
  logic [2:0]  ctle_code, state;
  logic        pd, pdr, gate_en, demux_rst, offset_fast;
  logic        trained, timeout, lost, range_low, range_high;
  logic [9:0]  rx_word, pattern;
  logic [47:0] reg_rdata;

  lumir_top dut (
    .ref_clk, .rst_n, .q, .clk4, .clk10, .trk, .dac_code, .ctle_code, .pd, .pdr, .gate_en,
    .demux_rst, .offset_fast, .rx_word, .pattern, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .state, .trained, .timeout, .lost, .range_low, .range_high
  );

  // REFERENCE CLOCK
  always #8 ref_clk = ~ref_clk;

  // TRACKING RING
  always begin
    if (pdr) begin
      trk = 1'b0;
      @(negedge pdr);
    end else
      #(trk_fs * 0.5e-6) trk = ~trk;
  end

  // GATED RING, DEMUX AND DIVIDERS
  // One ck period per bit, clk4 and clk10 rising together every 20 bits from the demux reset.
  logic [6:0]  prbs_state = 7'h7f;
  logic [31:0] random;
  logic [3:0]  shift;
  logic        bit_value, flipped;
  integer      count = 0;
  integer      word_bit = 0;
  logic        word_dirty = 1'b0;
  real         word_start = 0.0;
  logic [15:0] clean_words = '0;        // words since the last one with a flipped or silent bit
  real         word_run_start = 0.0;    // start of the first word of that run, ns
  integer      flips = 0;

  initial random = seed;
  always @(posedge reseed) random = seed;

  always begin
    if (pd || demux_rst) begin
      clk4  = 1'b0;
      clk10 = 1'b0;
      q     = '0;
      count       = 0;
      word_bit    = 0;
      word_dirty  = 1'b0;
      clean_words = '0;
      @(negedge pd or negedge demux_rst);
    end else begin
      #(ring_fs * 1.0e-6);
      if (!(pd || demux_rst)) begin
        bit_value  = prbs_state[5] ^ prbs_state[6];
        prbs_state = {prbs_state[5:0], bit_value};
        random     = random ^ (random << 13);
        random     = random ^ (random >> 17);
        random     = random ^ (random << 5);
        flipped    = (random < flip_threshold);
        if (silent)
          bit_value = 1'b0;
        else if (flipped)
          bit_value = ~bit_value;
        if (flipped)
          flips = flips + 1;
        if (word_bit == 0) begin
          word_start = $realtime;
          word_dirty = 1'b0;
        end
        word_dirty = word_dirty | silent | flipped;
        if (word_bit == 9) begin
          if (word_dirty)
            clean_words = '0;
          else begin
            if (clean_words == 16'd0)
              word_run_start = word_start;
            if (clean_words != 16'hffff)
              clean_words = clean_words + 1'b1;
          end
        end
        word_bit = (word_bit == 9) ? 0 : word_bit + 1;
        shift = {bit_value, shift[3:1]};
        count = (count == 19) ? 0 : count + 1;
        if (count % 4 == 0) clk4 = 1'b1;
        if (count % 4 == 2) begin
          clk4 = 1'b0;
          q    = shift;
        end
        if (count % 10 == 0) clk10 = 1'b1;
        if (count % 10 == 5) clk10 = 1'b0;
      end
    end
  end

endmodule
