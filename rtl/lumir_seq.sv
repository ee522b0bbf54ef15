// Training sequencer from power-up through acquisition, equalisation, tracking, idle and wake.
module lumir_seq (
  input  logic        clk,              // ref_clk
  input  logic        rst_n,

  input  logic        enable,
  input  logic        start,            // pulse
  input  logic        idle,             // level, cleared to wake
  input  logic [47:0] timeouts,         // BIAS, ACQUIRE, EQUALISE, WAKE limits, 12 bits each, in 16 ref_clk cycles

  output logic        probe,
  input  logic        probe_done,
  input  logic        alive,
  output logic        acq_start,
  input  logic        acq_done,
  input  logic        acq_pass,
  output logic        sweep,            // to clk10
  input  logic        sweep_done,       // synchronised
  input  logic        sweep_none,
  input  logic        clean_run,        // synchronised

  output logic [2:0]  state,
  output logic        pd,
  output logic        pdr,
  output logic        demux_rst,
  output logic        gate_en,
  output logic        offset_fast,
  output logic        track,
  output logic        gated,
  output logic        trained,
  output logic        timeout,
  output logic [2:0]  failed_state,
  output logic        ctle_load,        // pulse, keep the chosen CTLE code
  output logic [23:0] train_cycles
);

  localparam logic [2:0] RESET    = 3'd0;
  localparam logic [2:0] BIAS     = 3'd1;
  localparam logic [2:0] ACQUIRE  = 3'd2;
  localparam logic [2:0] EQUALISE = 3'd3;
  localparam logic [2:0] TRACK    = 3'd4;
  localparam logic [2:0] IDLE     = 3'd5;
  localparam logic [2:0] WAKE     = 3'd6;
  localparam logic [2:0] FAIL     = 3'd7;

  localparam logic [8:0] BIAS_SETTLE = 9'd320;   // 5.1 us of bias start-up before the demux runs

  logic [15:0] waited;
  logic [15:0] limit;
  logic [8:0]  settle;
  logic [23:0] elapsed;
  logic        step_pending;
  logic        armed;                   // WAKE has seen clean_run low since entry
  logic        waiting;

  // LIMIT OF THE PRESENT STATE
  always_comb
    case (state)
      BIAS:     limit = {timeouts[11:0], 4'd0};
      ACQUIRE:  limit = {timeouts[23:12], 4'd0};
      EQUALISE: limit = {timeouts[35:24], 4'd0};
      WAKE:     limit = {timeouts[47:36], 4'd0};
      default:  limit = 16'hffff;
    endcase

  assign waiting = (state == BIAS) || (state == ACQUIRE) || (state == EQUALISE) || (state == WAKE);

  // OUTPUTS BY STATE
  always_comb begin
    pdr         = (state == RESET) || (state == FAIL);
    pd          = (state == RESET) || (state == FAIL) || (state == IDLE);
    demux_rst   = pd || (state == BIAS && settle != BIAS_SETTLE);
    gate_en     = (state == EQUALISE) || (state == TRACK) || (state == WAKE);
    offset_fast = (state == WAKE);
    track       = (state == TRACK) || (state == IDLE) || (state == WAKE);
    gated       = (state == TRACK);
    sweep       = (state == EQUALISE);
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= RESET;
      waited       <= '0;
      settle       <= '0;
      elapsed      <= '0;
      step_pending <= 1'b0;
      armed        <= 1'b0;
      probe        <= 1'b0;
      acq_start    <= 1'b0;
      ctle_load    <= 1'b0;
      trained      <= 1'b0;
      timeout      <= 1'b0;
      failed_state <= RESET;
      train_cycles <= '0;
    end else begin
      probe     <= 1'b0;
      acq_start <= 1'b0;
      ctle_load <= 1'b0;
      if (elapsed != 24'hffffff)
        elapsed <= elapsed + 1'b1;
      if (waited != 16'hffff)
        waited <= waited + 1'b1;

      if (!enable) begin
        state   <= RESET;
        trained <= 1'b0;
      end else if (start) begin
        state        <= BIAS;
        waited       <= '0;
        settle       <= '0;
        elapsed      <= '0;
        step_pending <= 1'b0;
        trained      <= 1'b0;
        timeout      <= 1'b0;
        failed_state <= RESET;
      end else if (waiting && waited >= limit) begin
        state        <= FAIL;
        timeout      <= 1'b1;
        failed_state <= state;
        trained      <= 1'b0;
      end else
        case (state)
          // The ring must count before the search starts, and the probe repeats until the time-out.
          BIAS:
            if (settle != BIAS_SETTLE)
              settle <= settle + 1'b1;
            else if (!step_pending) begin
              probe        <= 1'b1;
              step_pending <= 1'b1;
            end else if (probe_done) begin
              step_pending <= 1'b0;
              if (alive) begin
                state     <= ACQUIRE;
                waited    <= '0;
                acq_start <= 1'b1;
              end
            end

          ACQUIRE:
            if (acq_done) begin
              if (acq_pass) begin
                state  <= EQUALISE;
                waited <= '0;
              end else begin
                state        <= FAIL;
                timeout      <= 1'b1;
                failed_state <= ACQUIRE;
              end
            end

          EQUALISE:
            if (sweep_done) begin
              if (sweep_none) begin
                state        <= FAIL;
                timeout      <= 1'b1;
                failed_state <= EQUALISE;
              end else begin
                state        <= TRACK;
                waited       <= '0;
                ctle_load    <= 1'b1;
                trained      <= 1'b1;
                train_cycles <= elapsed;
              end
            end

          TRACK:
            if (idle) begin
              state  <= IDLE;
              waited <= '0;
            end

          IDLE:
            if (!idle) begin
              state  <= WAKE;
              waited <= '0;
              armed  <= 1'b0;
            end

          WAKE:
            if (!clean_run)
              armed <= 1'b1;
            else if (armed) begin
              state  <= TRACK;
              waited <= '0;
            end

          default: ;
        endcase
    end

endmodule
