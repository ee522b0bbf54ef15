// Register block on ref_clk.
module lumir_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [47:0] wdata,
  input  logic        we,
  output logic [47:0] rdata,

  // CTRL
  output logic        enable,
  output logic        start,            // pulse
  output logic        idle,
  output logic        dac_override,
  output logic        ctle_override,
  output logic        gate_en_override, // holds gate_en low, so the ring runs free
  output logic [6:0]  dac_value,
  output logic [2:0]  ctle_value,
  output logic        errors_clear,     // pulse
  output logic [47:0] timeouts,

  // STATUS
  input  logic [2:0]  state,
  input  logic        trained,
  input  logic        timeout,
  input  logic        lost,
  input  logic [2:0]  failed_state,
  input  logic        range_low,
  input  logic        range_high,
  input  logic [6:0]  dac_code,
  input  logic [2:0]  ctle_code,
  input  logic [7:0]  pass_map,
  input  logic [15:0] errors,
  input  logic [23:0] train_cycles,
  input  logic [15:0] clk4_count,
  input  logic [15:0] trk_count,
  input  logic [15:0] target
);

  localparam logic [2:0] CTRL        = 3'h0;
  localparam logic [2:0] STATUS      = 3'h1;
  localparam logic [2:0] DAC         = 3'h2;
  localparam logic [2:0] CTLE        = 3'h3;
  localparam logic [2:0] PRBS_ERRORS = 3'h4;
  localparam logic [2:0] TRAIN_TIME  = 3'h5;
  localparam logic [2:0] FREQ_COUNT  = 3'h6;
  localparam logic [2:0] TIMEOUTS    = 3'h7;

  // BIAS 16.4 us, ACQUIRE 131 us, EQUALISE 98 us, WAKE 4.1 us
  localparam logic [47:0] TIMEOUTS_RESET = {12'd16, 12'd384, 12'd512, 12'd64};

  // WRITE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable           <= 1'b0;
      start            <= 1'b0;
      idle             <= 1'b0;
      dac_override     <= 1'b0;
      ctle_override    <= 1'b0;
      gate_en_override <= 1'b0;
      dac_value        <= '0;
      ctle_value       <= '0;
      errors_clear     <= 1'b0;
      timeouts         <= TIMEOUTS_RESET;
    end else begin
      start        <= 1'b0;
      errors_clear <= 1'b0;
      if (we)
        case (addr)
          CTRL: begin
            enable           <= wdata[0];
            start            <= wdata[1];
            idle             <= wdata[2];
            dac_override     <= wdata[3];
            ctle_override    <= wdata[4];
            gate_en_override <= wdata[5];
          end
          DAC:         dac_value    <= wdata[14:8];
          CTLE:        ctle_value   <= wdata[6:4];
          PRBS_ERRORS: errors_clear <= 1'b1;
          TIMEOUTS:    timeouts     <= wdata;
          default: ;
        endcase
    end

  // READ
  always_comb begin
    rdata = '0;
    case (addr)
      CTRL:        rdata[5:0]  = {gate_en_override, ctle_override, dac_override, idle, 1'b0, enable};
      STATUS:      rdata[10:0] = {range_high, range_low, failed_state, lost, timeout, trained, state};
      DAC:         rdata[14:0] = {dac_value, 1'b0, dac_code};
      CTLE:        rdata[15:0] = {pass_map, 1'b0, ctle_value, 1'b0, ctle_code};
      PRBS_ERRORS: rdata[15:0] = errors;
      TRAIN_TIME:  rdata[23:0] = train_cycles;
      FREQ_COUNT:  rdata       = {target, trk_count, clk4_count};
      TIMEOUTS:    rdata       = timeouts;
      default: ;
    endcase
  end

endmodule
