// Gearbox from 4-bit words on clk4 to 10-bit words on clk10, bit 0 first.
module lumir_gearbox (
  input  logic       clk4,
  input  logic       clk10,
  input  logic       rst_n,             // demux reset, released with both clocks stopped
  input  logic [3:0] q,
  output logic [9:0] word
);

  // Both clocks come from the demux's shared divide by 2, so the read below is a synchronous
  // transfer. Each 10-bit half is read 20 ck periods after it starts to fill, which leaves
  // 8 ck periods after its last bit is written and 22 before it is overwritten.
  logic [39:0] buffer;
  logic [3:0]  write_index;             // 4-bit word, 0 to 9
  logic [1:0]  read_index;              // 10-bit half, 0 to 3

  // WRITE
  always_ff @(posedge clk4 or negedge rst_n)
    if (!rst_n) begin
      buffer      <= '0;
      write_index <= '0;
    end else begin
      buffer[write_index * 4 +: 4] <= q;
      write_index <= (write_index == 4'd9) ? 4'd0 : write_index + 1'b1;
    end

  // READ
  always_ff @(posedge clk10 or negedge rst_n)
    if (!rst_n) begin
      word       <= '0;
      read_index <= 2'd3;
    end else begin
      word       <= buffer[read_index * 10 +: 10];
      read_index <= read_index + 1'b1;
    end

endmodule
