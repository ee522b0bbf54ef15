// Frequency acquisition by binary search on the free-running ring, and tracking on the tracking ring.
module lumir_acq (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        probe,            // pulse, is the ring running; ends any search or tracking
  output logic        probe_done,
  output logic        alive,
  input  logic        start,            // pulse, search from the top bit
  output logic        done,             // pulse, search over
  output logic        pass,             // final window within 0.45%
  input  logic        track,            // TRACK, IDLE or WAKE
  input  logic        gated,            // TRACK, clk4 counted for the lost check
  input  logic        hold,             // dac_override, the port's code is not the tracked one

  output logic [6:0]  code,
  output logic [15:0] target,
  output logic [15:0] last_clk4,
  output logic [15:0] last_trk,
  output logic        lost,
  output logic        range_low,
  output logic        range_high,

  output logic        clk4_request,
  input  logic        clk4_ready,
  input  logic [15:0] clk4_value,
  output logic        trk_request,
  input  logic        trk_ready,
  input  logic [15:0] trk_value
);

  // WINDOWS AND LIMITS
  localparam logic [11:0] PROBE_WINDOW  = 12'd63;    // window length minus one, ref_clk cycles
  localparam logic [11:0] SHORT_WINDOW  = 12'd255;
  localparam logic [11:0] LONG_WINDOW   = 12'd1023;
  localparam logic [11:0] TRACK_WINDOW  = 12'd2047;
  localparam logic [15:0] SHORT_IDEAL   = 16'd640;   // clk4 cycles at 625 MHz
  localparam logic [15:0] LONG_IDEAL    = 16'd2560;
  localparam logic [15:0] TRACK_IDEAL   = 16'd5120;
  localparam logic [15:0] FINAL_LIMIT   = 16'd12;    // 0.47% of LONG_IDEAL, a count above half of a 0.9% step
  localparam logic [15:0] LOST_LIMIT    = 16'd51;    // 1% of TRACK_IDEAL
  localparam logic [15:0] HALF_DEFAULT  = 16'd16;    // band when the top code leaves no step to measure
  localparam logic [15:0] SEARCH_MARGIN = 16'd3;     // capture error of a step from two 1024-cycle counts
  localparam logic [15:0] TRACK_MARGIN  = 16'd2;     // the same for a half step from two 2048-cycle counts
  localparam logic [4:0]  ACK_LIMIT     = 5'd31;

  // METER
  typedef enum logic [2:0] {M_IDLE, M_SYNC, M_FIRST, M_RUN, M_LAST, M_DONE} meter_t;

  meter_t      meter;
  logic        meter_start, meter_done, meter_abort;
  logic [11:0] cfg_length;
  logic        cfg_clk4, cfg_trk;
  logic [11:0] length, timer;
  logic        use_clk4, use_trk;
  logic [15:0] clk4_first, trk_first, clk4_count, trk_count;
  logic        clk4_dead, trk_dead;
  logic        all_ready;

  assign all_ready    = (!use_clk4 || clk4_ready) && (!use_trk || trk_ready);
  assign clk4_request = use_clk4 && ((meter == M_SYNC && all_ready) || (meter == M_RUN && timer == length));
  assign trk_request  = use_trk  && ((meter == M_SYNC && all_ready) || (meter == M_RUN && timer == length));
  assign meter_done   = (meter == M_DONE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meter      <= M_IDLE;
      length     <= '0;
      timer      <= '0;
      use_clk4   <= 1'b0;
      use_trk    <= 1'b0;
      clk4_first <= '0;
      trk_first  <= '0;
      clk4_count <= '0;
      trk_count  <= '0;
      clk4_dead  <= 1'b0;
      trk_dead   <= 1'b0;
    end else if (meter_abort) begin
      meter    <= M_IDLE;
      use_clk4 <= 1'b0;
      use_trk  <= 1'b0;
    end else begin
      case (meter)
        M_IDLE:
          if (meter_start) begin
            meter     <= M_SYNC;
            length    <= cfg_length;
            use_clk4  <= cfg_clk4;
            use_trk   <= cfg_trk;
            clk4_dead <= 1'b0;
            trk_dead  <= 1'b0;
            timer     <= '0;
          end

        // A channel whose acknowledge never comes is dropped as dead, and the other goes on.
        M_SYNC:
          if (all_ready) begin
            meter <= M_FIRST;
            timer <= '0;
          end else if (timer[4:0] == ACK_LIMIT) begin
            if (use_clk4 && !clk4_ready) begin use_clk4 <= 1'b0; clk4_dead <= 1'b1; end
            if (use_trk && !trk_ready)   begin use_trk  <= 1'b0; trk_dead  <= 1'b1; end
            timer <= '0;
          end else
            timer <= timer + 1'b1;

        M_FIRST: begin
          timer <= timer + 1'b1;
          if (all_ready) begin
            clk4_first <= clk4_value;
            trk_first  <= trk_value;
            if (use_clk4 || use_trk)
              meter <= M_RUN;
            else
              meter <= M_DONE;
          end else if (timer[4:0] == ACK_LIMIT) begin
            if (use_clk4 && !clk4_ready) begin use_clk4 <= 1'b0; clk4_dead <= 1'b1; end
            if (use_trk && !trk_ready)   begin use_trk  <= 1'b0; trk_dead  <= 1'b1; end
          end
        end

        M_RUN:
          if (timer == length) begin
            meter <= M_LAST;
            timer <= '0;
          end else
            timer <= timer + 1'b1;

        M_LAST:
          if (all_ready) begin
            clk4_count <= clk4_value - clk4_first;
            trk_count  <= trk_value - trk_first;
            meter      <= M_DONE;
          end else if (timer[4:0] == ACK_LIMIT) begin
            if (use_clk4 && !clk4_ready) begin use_clk4 <= 1'b0; clk4_dead <= 1'b1; end
            if (use_trk && !trk_ready)   begin use_trk  <= 1'b0; trk_dead  <= 1'b1; end
            timer <= '0;
          end else
            timer <= timer + 1'b1;

        default: begin
          meter    <= M_IDLE;
          use_clk4 <= 1'b0;
          use_trk  <= 1'b0;
        end
      endcase
    end

  // SEARCH AND TRACKING
  typedef enum logic [2:0] {A_IDLE, A_PROBE, A_TRIAL, A_NEAR, A_FINAL, A_DIVIDE, A_TRACK, A_JUDGE} acq_t;

  acq_t        phase;
  logic [2:0]  bit_index;
  logic [6:0]  base;
  logic        pending;
  logic [6:0]  long_code;             // the step 6 trial, kept for the nearest-code choice
  logic [15:0] long_count;
  logic        long_valid;
  logic [15:0] low_count, high_count;
  logic [15:0] half;                  // tracking band, half a step and the capture error
  logic        low_valid, high_valid;
  logic        tracking;
  logic        stepped;               // the last judged window moved the code
  logic [15:0] stepped_count;         // trk count of that window
  logic        window_steady;         // no override since the window began
  logic        window_gated;          // TRACK held since the window began
  logic [28:0] dividend;
  logic [15:0] remainder;
  logic [4:0]  divide_steps;

  logic        keep;
  logic [6:0]  next_base;
  logic [7:0]  next_high;
  logic [15:0] low_distance, high_distance, final_distance, lost_distance;
  logic [16:0] shifted;
  logic [15:0] step_size, band;

  function automatic logic [15:0] distance(input logic [15:0] a, input logic [15:0] b);
    distance = (a > b) ? a - b : b - a;
  endfunction

  assign keep           = (bit_index >= 3'd2) ? (clk4_count <= SHORT_IDEAL) : (clk4_count <= LONG_IDEAL);
  assign next_base      = keep ? code : base;
  assign next_high      = {1'b0, next_base} + 8'd1;
  assign low_distance   = distance(low_count, LONG_IDEAL);
  assign high_distance  = distance(high_count, LONG_IDEAL);
  assign final_distance = distance(clk4_count, LONG_IDEAL);
  assign lost_distance  = distance(clk4_count, TRACK_IDEAL);
  assign shifted        = {remainder[15:0], dividend[28]};

  // The band is at least half a step and one count, so two windows either side of a step, each
  // within a count, can never both fall outside it. After a step it is taken again from the two
  // windows either side, because the step narrows from the bottom of the table to the top.
  assign step_size = distance(trk_count, stepped_count);
  assign band      = stepped ? (step_size >> 1) + {15'd0, step_size[0]} + TRACK_MARGIN : half;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase          <= A_IDLE;
      meter_start  <= 1'b0;
      meter_abort  <= 1'b0;
      cfg_length   <= '0;
      cfg_clk4     <= 1'b0;
      cfg_trk      <= 1'b0;
      probe_done   <= 1'b0;
      alive        <= 1'b0;
      done         <= 1'b0;
      pass         <= 1'b0;
      code         <= '0;
      bit_index    <= '0;
      base         <= '0;
      pending      <= 1'b0;
      long_code    <= '0;
      long_count   <= '0;
      long_valid   <= 1'b0;
      low_count    <= '0;
      high_count   <= '0;
      low_valid    <= 1'b0;
      high_valid   <= 1'b0;
      half         <= HALF_DEFAULT;
      target       <= '0;
      tracking     <= 1'b0;
      stepped      <= 1'b0;
      stepped_count <= '0;
      window_steady <= 1'b0;
      window_gated  <= 1'b0;
      last_clk4    <= '0;
      last_trk     <= '0;
      lost         <= 1'b0;
      range_low    <= 1'b0;
      range_high   <= 1'b0;
      dividend     <= '0;
      remainder    <= '0;
      divide_steps <= '0;
    end else begin
      meter_start <= 1'b0;
      meter_abort <= 1'b0;
      probe_done  <= 1'b0;
      done        <= 1'b0;

      if (start) begin
        phase         <= A_TRIAL;
        meter_abort <= 1'b1;
        bit_index   <= 3'd6;
        base        <= '0;
        code        <= 7'd64;
        long_valid  <= 1'b0;
        pending     <= 1'b0;
        tracking    <= 1'b0;
        stepped     <= 1'b0;
        pass        <= 1'b0;
        lost        <= 1'b0;
        range_low   <= 1'b0;
        range_high  <= 1'b0;
        half        <= HALF_DEFAULT;
      end else if (probe) begin
        phase         <= A_PROBE;
        meter_abort <= 1'b1;
        pending     <= 1'b0;
        tracking    <= 1'b0;
        stepped     <= 1'b0;
      end else begin
        case (phase)
          A_IDLE:
            if (track && tracking) begin
              phase         <= A_TRACK;
              meter_start   <= 1'b1;
              cfg_length    <= TRACK_WINDOW;
              cfg_clk4      <= gated;
              cfg_trk       <= 1'b1;
              window_steady <= !hold;
              window_gated  <= gated;
            end

          A_PROBE:
            if (!pending) begin
              pending     <= 1'b1;
              meter_start <= 1'b1;
              cfg_length  <= PROBE_WINDOW;
              cfg_clk4    <= 1'b1;
              cfg_trk     <= 1'b0;
            end else if (meter_done) begin
              pending    <= 1'b0;
              alive      <= !clk4_dead && clk4_count != 16'd0;
              probe_done <= 1'b1;
              phase        <= A_IDLE;
            end

          // The window after a start or a probe is launched a cycle late, so the aborted meter is idle.
          A_TRIAL:
            if (!pending) begin
              pending     <= 1'b1;
              meter_start <= 1'b1;
              cfg_length  <= (bit_index >= 3'd2) ? SHORT_WINDOW : LONG_WINDOW;
              cfg_clk4    <= 1'b1;
              cfg_trk     <= 1'b0;
            end else if (meter_done) begin
              pending <= 1'b0;
              if (clk4_dead) begin
                done <= 1'b1;
                phase  <= A_IDLE;
              end else begin
                base <= next_base;
                if (bit_index == 3'd1) begin
                  long_code  <= code;
                  long_count <= clk4_count;
                  long_valid <= 1'b1;
                end
                if (bit_index == 3'd0) begin
                  phase        <= A_NEAR;
                  low_valid  <= (code == next_base) || (long_valid && long_code == next_base);
                  low_count  <= (code == next_base) ? clk4_count : long_count;
                  high_valid <= ({1'b0, code} == next_high) || (long_valid && {1'b0, long_code} == next_high);
                  high_count <= ({1'b0, code} == next_high) ? clk4_count : long_count;
                end else begin
                  bit_index <= bit_index - 3'd1;
                  code      <= next_base | (7'd1 << (bit_index - 3'd1));
                end
              end
            end

          // Both neighbours need a long count, so a code seen only in a short window is measured again.
          A_NEAR:
            if (!pending) begin
              if (!low_valid || (!high_valid && base != 7'd127)) begin
                pending     <= 1'b1;
                meter_start <= 1'b1;
                cfg_length  <= LONG_WINDOW;
                cfg_clk4    <= 1'b1;
                cfg_trk     <= 1'b0;
                code        <= low_valid ? base + 7'd1 : base;
              end else begin
                phase         <= A_FINAL;
                meter_start <= 1'b1;
                cfg_length  <= LONG_WINDOW;
                cfg_clk4    <= 1'b1;
                cfg_trk     <= 1'b1;
                if (base != 7'd127 && high_distance < low_distance)
                  code <= base + 7'd1;
                else
                  code <= base;
                if (base != 7'd127 && high_count > low_count)
                  half <= high_count - low_count + SEARCH_MARGIN;
              end
            end else if (meter_done) begin
              pending <= 1'b0;
              if (clk4_dead) begin
                done <= 1'b1;
                phase  <= A_IDLE;
              end else if (code == base) begin
                low_valid <= 1'b1;
                low_count <= clk4_count;
              end else begin
                high_valid <= 1'b1;
                high_count <= clk4_count;
              end
            end

          A_FINAL:
            if (meter_done) begin
              last_clk4 <= clk4_count;
              last_trk  <= trk_count;
              if (clk4_dead || trk_dead || final_distance > FINAL_LIMIT) begin
                done <= 1'b1;
                phase  <= A_IDLE;
              end else begin
                // target = trk count x 5120 / clk4 count, rounded
                dividend     <= {13'd0, trk_count} * 29'd5120 + {14'd0, clk4_count[15:1]};
                remainder    <= '0;
                divide_steps <= 5'd29;
                phase          <= A_DIVIDE;
              end
            end

          A_DIVIDE:
            if (divide_steps != 5'd0) begin
              divide_steps <= divide_steps - 5'd1;
              if (shifted >= {1'b0, last_clk4}) begin
                remainder <= 16'(shifted - {1'b0, last_clk4});
                dividend  <= {dividend[27:0], 1'b1};
              end else begin
                remainder <= shifted[15:0];
                dividend  <= {dividend[27:0], 1'b0};
              end
            end else begin
              target   <= (dividend[28:16] != 13'd0) ? 16'hffff : dividend[15:0];
              pass     <= 1'b1;
              done     <= 1'b1;
              tracking <= 1'b1;
              phase      <= A_IDLE;
            end

          // A window counts only if the override stayed clear and, for lost, TRACK held from its
          // start, because an idle resets the clk4 counter and an override moves the rings. The
          // band is registered here and the window judged in A_JUDGE, to keep the band's arithmetic
          // and the compare out of one ref_clk cycle.
          A_TRACK:
            if (meter_done) begin
              phase   <= A_IDLE;
              stepped <= 1'b0;
              if (track && !trk_dead)
                last_trk <= trk_count;
              if (track && !trk_dead && window_steady && !hold) begin
                phase         <= A_JUDGE;
                half          <= band;
                stepped_count <= trk_count;
              end
              if (gated && window_gated && use_clk4 && !clk4_dead) begin
                last_clk4 <= clk4_count;
                if (window_steady && !hold && lost_distance > LOST_LIMIT)
                  lost <= 1'b1;
              end
            end else begin
              if (hold || !track)
                window_steady <= 1'b0;
              if (!gated)
                window_gated <= 1'b0;
            end

          A_JUDGE: begin
            phase <= A_IDLE;
            if (trk_count > target + half) begin
              range_high <= 1'b0;
              range_low  <= (code == 7'd0);
              if (code != 7'd0) begin
                code    <= code - 7'd1;
                stepped <= 1'b1;
              end
            end else if (trk_count + half < target) begin
              range_low  <= 1'b0;
              range_high <= (code == 7'd127);
              if (code != 7'd127) begin
                code    <= code + 7'd1;
                stepped <= 1'b1;
              end
            end else begin
              range_low  <= 1'b0;
              range_high <= 1'b0;
            end
          end

          default:
            phase <= A_IDLE;
        endcase
      end
    end

endmodule
