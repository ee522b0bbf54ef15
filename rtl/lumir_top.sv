// Training and tracking logic of the LUMIR receive slice.
module lumir_top (
  input  logic        ref_clk,          // 62.5 MHz
  input  logic        rst_n,

  // ANALOG SLICE
  input  logic [3:0]  q,                // demux word, q[0] first
  input  logic        clk4,
  input  logic        clk10,
  input  logic        trk,
  output logic [6:0]  dac_code,
  output logic [2:0]  ctle_code,
  output logic        pd,
  output logic        pdr,
  output logic        gate_en,
  output logic        demux_rst,
  output logic        offset_fast,

  // WORDS
  output logic [9:0]  rx_word,          // clk10
  output logic [9:0]  pattern,          // clk10, PRBS7

  // REGISTERS
  input  logic [2:0]  reg_addr,
  input  logic [47:0] reg_wdata,
  input  logic        reg_we,
  output logic [47:0] reg_rdata,

  // STATUS
  output logic [2:0]  state,
  output logic        trained,
  output logic        timeout,
  output logic        lost,
  output logic        range_low,
  output logic        range_high
);

  localparam logic [2:0] EQUALISE = 3'd3;

  // RESETS
  logic ref_rst_n, word_rst_n, trk_rst_n;

  lumir_sync reset_sync (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));

  // word_rst_n and trk_rst_n assert with demux_rst and pdr and release a cycle ahead of them, so the
  // word and tracking domains leave reset while their clocks are still stopped.
  logic seq_pdr, seq_demux_rst;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      word_rst_n <= 1'b0;
      trk_rst_n  <= 1'b0;
    end else begin
      word_rst_n <= !seq_demux_rst;
      trk_rst_n  <= !seq_pdr;
    end

  // REGISTERS
  logic        enable, start, idle, dac_override, ctle_override, gate_en_override, errors_clear;
  logic [6:0]  dac_value;
  logic [2:0]  ctle_value;
  logic [47:0] timeouts;
  logic [2:0]  failed_state;
  logic [7:0]  pass_map;
  logic [15:0] errors;
  logic [23:0] train_cycles;
  logic [15:0] target, last_clk4, last_trk;
  logic [6:0]  acq_code;

  lumir_regs regs (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .enable, .start, .idle, .dac_override, .ctle_override, .gate_en_override,
    .dac_value, .ctle_value, .errors_clear, .timeouts,
    .state, .trained, .timeout, .lost, .failed_state, .range_low, .range_high,
    .dac_code, .ctle_code, .pass_map, .errors, .train_cycles,
    .clk4_count(last_clk4), .trk_count(last_trk), .target
  );

  // SEQUENCER
  logic probe, probe_done, alive, acq_start, acq_done, acq_pass;
  logic sweep, sweep_done, sweep_none, clean_run, ctle_load, track, gated;
  logic seq_pd, seq_gate_en, seq_offset_fast;

  lumir_seq seq (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable, .start, .idle, .timeouts,
    .probe, .probe_done, .alive, .acq_start, .acq_done, .acq_pass,
    .sweep, .sweep_done, .sweep_none, .clean_run,
    .state, .pd(seq_pd), .pdr(seq_pdr), .demux_rst(seq_demux_rst), .gate_en(seq_gate_en),
    .offset_fast(seq_offset_fast), .track, .gated, .trained, .timeout, .failed_state,
    .ctle_load, .train_cycles
  );

  // ACQUISITION AND TRACKING
  logic        clk4_request, clk4_ready, trk_request, trk_ready;
  logic [15:0] clk4_value, trk_value;

  lumir_acq acq (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .probe, .probe_done, .alive, .start(acq_start), .done(acq_done), .pass(acq_pass),
    .track, .gated, .hold(dac_override), .code(acq_code), .target, .last_clk4, .last_trk,
    .lost, .range_low, .range_high,
    .clk4_request, .clk4_ready, .clk4_value, .trk_request, .trk_ready, .trk_value
  );

  // COUNTERS AND THEIR HANDSHAKES
  logic [15:0] clk4_cycles, trk_cycles;

  always_ff @(posedge clk4 or negedge word_rst_n)
    if (!word_rst_n) clk4_cycles <= '0;
    else             clk4_cycles <= clk4_cycles + 1'b1;

  always_ff @(posedge trk or negedge trk_rst_n)
    if (!trk_rst_n) trk_cycles <= '0;
    else            trk_cycles <= trk_cycles + 1'b1;

  lumir_snapshot clk4_snapshot (
    .ref_clk, .ref_rst_n, .request(clk4_request), .ready(clk4_ready), .value(clk4_value),
    .src_clk(clk4), .src_rst_n(word_rst_n), .src_value(clk4_cycles)
  );

  lumir_snapshot trk_snapshot (
    .ref_clk, .ref_rst_n, .request(trk_request), .ready(trk_ready), .value(trk_value),
    .src_clk(trk), .src_rst_n(trk_rst_n), .src_value(trk_cycles)
  );

  // WORD DOMAIN
  logic [9:0]  word;
  logic        word_valid, word_error, word_clean_run, word_sweep, word_clear;
  logic        clear_toggle;
  logic [15:0] error_count;
  logic [2:0]  sweep_code, best;
  logic [7:0]  word_map;
  logic        word_none, word_done;

  lumir_gearbox gearbox (.clk4, .clk10, .rst_n(word_rst_n), .q, .word);

  assign rx_word = word;

  lumir_prbs7 prbs (
    .clk(clk10), .rst_n(word_rst_n), .word, .clear(word_clear), .pattern,
    .word_valid, .word_error, .clean_run(word_clean_run), .error_count
  );

  // sweep is a decode of the state, so it is registered before it crosses
  logic sweep_ref;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) sweep_ref <= 1'b0;
    else            sweep_ref <= sweep;

  lumir_sync sweep_sync (.clk(clk10), .rst_n(word_rst_n), .d(sweep_ref), .q(word_sweep));

  lumir_ctle_sel ctle_sel (
    .clk(clk10), .rst_n(word_rst_n), .sweep(word_sweep), .word_valid, .word_error,
    .code(sweep_code), .best, .pass_map(word_map), .none(word_none), .done(word_done)
  );

  // error-count clear, a toggle into clk10
  logic clear_sync, clear_last;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)        clear_toggle <= 1'b0;
    else if (errors_clear) clear_toggle <= ~clear_toggle;

  lumir_sync clear_meta (.clk(clk10), .rst_n(word_rst_n), .d(clear_toggle), .q(clear_sync));

  always_ff @(posedge clk10 or negedge word_rst_n)
    if (!word_rst_n) clear_last <= 1'b0;
    else             clear_last <= clear_sync;

  assign word_clear = clear_sync ^ clear_last;

  // WORD DOMAIN TO REF_CLK
  logic [2:0] sweep_code_sync;
  logic       error_ready, error_request;
  logic [15:0] error_value;

  // done rises two clk10 cycles after none and best settle, so its own synchroniser never passes
  // it ahead of none's, and none, best and the map are steady once it has crossed.
  lumir_sync done_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(word_done), .q(sweep_done));
  lumir_sync none_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(word_none), .q(sweep_none));
  lumir_sync clean_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(word_clean_run), .q(clean_run));

  // The sweep code moves once in 320 words, so a two-flop bus is safe for the CTLE control.
  lumir_sync #(.WIDTH(3)) code_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(sweep_code), .q(sweep_code_sync));

  lumir_snapshot error_snapshot (
    .ref_clk, .ref_rst_n, .request(error_request), .ready(error_ready), .value(error_value),
    .src_clk(clk10), .src_rst_n(word_rst_n), .src_value(error_count)
  );

  logic error_pending;

  assign error_request = error_ready && !error_pending;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      error_pending <= 1'b0;
      errors        <= '0;
    end else if (error_pending && error_ready) begin
      error_pending <= 1'b0;
      errors        <= error_value;
    end else if (error_request)
      error_pending <= 1'b1;

  // KEPT CTLE CODE
  // best and the map are steady from before done rises, so they are taken once done has crossed.
  // The port takes best in the cycle that loads it, to avoid a cycle of the old kept code.
  logic [2:0] ctle_held;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ctle_held <= '0;
      pass_map  <= '0;
    end else begin
      if (ctle_load)
        ctle_held <= best;
      if (state == EQUALISE && sweep_done)
        pass_map <= word_map;
    end

  // OUTPUTS TO THE SLICE
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      pd          <= 1'b1;
      pdr         <= 1'b1;
      demux_rst   <= 1'b1;
      gate_en     <= 1'b0;
      offset_fast <= 1'b0;
      dac_code    <= '0;
      ctle_code   <= '0;
    end else begin
      pd          <= seq_pd;
      pdr         <= seq_pdr || !trk_rst_n;
      demux_rst   <= seq_demux_rst || !word_rst_n;
      gate_en     <= seq_gate_en && !gate_en_override;
      offset_fast <= seq_offset_fast;
      dac_code    <= dac_override ? dac_value : acq_code;
      if (ctle_override)
        ctle_code <= ctle_value;
      else if (state == EQUALISE)
        ctle_code <= sweep_code_sync;
      else if (ctle_load)
        ctle_code <= best;
      else
        ctle_code <= ctle_held;
    end

endmodule
