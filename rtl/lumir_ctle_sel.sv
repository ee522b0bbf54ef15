// CTLE code sweep on the PRBS checker, choosing the centre of the longest error-free run of codes.
module lumir_ctle_sel (
  input  logic       clk,               // clk10
  input  logic       rst_n,
  input  logic       sweep,             // level, synchronised
  input  logic       word_valid,
  input  logic       word_error,
  output logic [2:0] code,
  output logic [2:0] best,
  output logic [7:0] pass_map,
  output logic       none,              // no code passed
  output logic       done
);

  localparam logic [8:0] SETTLE_WORDS = 9'd63;    // count minus one
  localparam logic [8:0] CHECK_WORDS  = 9'd255;
  localparam logic [8:0] RESULT_WORDS = 9'd2;     // none and best steady before done rises

  typedef enum logic [2:0] {S_IDLE, S_SETTLE, S_CHECK, S_RESULT, S_DONE} sweep_t;

  sweep_t     phase;
  logic [8:0] count;
  logic       clean;

  // LONGEST RUN
  // Equal runs resolve to the lowest codes, and the centre of an even run to its lower middle.
  function automatic logic [3:0] run_choice(input logic [7:0] map);
    logic [3:0] length, best_length;
    logic [2:0] best_centre;
    logic       ones;
    best_length = 4'd0;
    best_centre = 3'd0;
    for (int a = 0; a < 8; a++)
      for (int b = a; b < 8; b++) begin
        ones = 1'b1;
        for (int k = a; k <= b; k++)
          ones = ones & map[k];
        length = 4'(b - a + 1);
        if (ones && length > best_length) begin
          best_length = length;
          best_centre = 3'((a + b) / 2);
        end
      end
    run_choice = {best_length != 4'd0, best_centre};
  endfunction

  logic [3:0] choice;
  assign choice = run_choice(pass_map);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase    <= S_IDLE;
      count    <= '0;
      clean    <= 1'b0;
      code     <= '0;
      best     <= '0;
      pass_map <= '0;
      none     <= 1'b0;
      done     <= 1'b0;
    end else begin
      case (phase)
        S_IDLE:
          if (sweep) begin
            phase    <= S_SETTLE;
            code     <= '0;
            count    <= '0;
            pass_map <= '0;
            done     <= 1'b0;
          end

        S_SETTLE:
          if (word_valid) begin
            if (count == SETTLE_WORDS) begin
              phase <= S_CHECK;
              count <= '0;
              clean <= 1'b1;
            end else
              count <= count + 1'b1;
          end

        S_CHECK:
          if (word_valid) begin
            if (count == CHECK_WORDS) begin
              pass_map[code] <= clean && !word_error;
              count          <= '0;
              if (code == 3'd7)
                phase <= S_RESULT;
              else begin
                code  <= code + 1'b1;
                phase <= S_SETTLE;
              end
            end else begin
              count <= count + 1'b1;
              if (word_error)
                clean <= 1'b0;
            end
          end

        // done rises two cycles after none and best. One cycle is not enough, because a clk10 period
        // can be shorter than a ref_clk period, and done's synchroniser could then take it first.
        S_RESULT: begin
          best <= choice[2:0];
          none <= !choice[3];
          if (count == RESULT_WORDS) begin
            phase <= S_DONE;
            done  <= 1'b1;
          end else
            count <= count + 1'b1;
        end

        S_DONE:
          if (!sweep) begin
            phase <= S_IDLE;
            done  <= 1'b0;
          end

        default:
          phase <= S_IDLE;
      endcase
    end

endmodule
