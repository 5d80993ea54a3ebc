module mdll_ring_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             ring_div,
  output logic [WIDTH-1:0] count
);

  logic [1:0] ring_reset;
  logic [WIDTH-1:0] ring_binary, ring_binary_next, ring_gray;
  logic [WIDTH-1:0] gray_meta, gray_sync;

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
    logic [WIDTH-1:0] binary;
    binary[WIDTH-1] = gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // reset leaves the ring_div domain two edges late, so the counter never sees a recovery violation
  always_ff @(posedge ring_div or negedge rst_n)
    if (!rst_n) ring_reset <= 2'b00;
    else ring_reset <= {ring_reset[0], 1'b1};

  // ring_div domain
  assign ring_binary_next = ring_binary + 1'b1;

  always_ff @(posedge ring_div or negedge rst_n)
    if (!rst_n) begin
      ring_binary <= '0;
      ring_gray <= '0;
    end else if (ring_reset[1]) begin
      ring_binary <= ring_binary_next;
      ring_gray <= ring_binary_next ^ (ring_binary_next >> 1);
    end

  // into ref_clk
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      count <= '0;
    end else begin
      gray_meta <= ring_gray;
      gray_sync <= gray_meta;
      count <= gray_to_binary(gray_sync);
    end

endmodule
