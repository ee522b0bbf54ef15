// Hands a count from its own clock domain to ref_clk by request and acknowledge.
module lumir_snapshot #(
  parameter int WIDTH = 16
) (
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic             request,      // honoured only while ready
  output logic             ready,
  output logic [WIDTH-1:0] value,        // the capture of the last request, while ready

  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_value
);

  logic             req_toggle, req_meta, req_sync;
  logic             ack_toggle, ack_meta, ack_sync;
  logic [WIDTH-1:0] hold;

  // SOURCE SIDE
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      req_meta   <= 1'b0;
      req_sync   <= 1'b0;
      ack_toggle <= 1'b0;
      hold       <= '0;
    end else begin
      req_meta <= req_toggle;
      req_sync <= req_meta;
      if (req_sync != ack_toggle) begin
        hold       <= src_value;
        ack_toggle <= req_sync;
      end
    end

  // REFERENCE SIDE
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      req_toggle <= 1'b0;
      ack_meta   <= 1'b0;
      ack_sync   <= 1'b0;
    end else begin
      ack_meta <= ack_toggle;
      ack_sync <= ack_meta;
      if (request && ready)
        req_toggle <= ~req_toggle;
    end

  // hold only changes after a request, while ready is low
  assign ready = (ack_sync == req_toggle);
  assign value = hold;

endmodule
