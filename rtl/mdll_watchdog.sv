module mdll_watchdog #(
  parameter int PERIODS = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic ring_div,
  output logic missing,
  output logic lost_edge
);

  logic [2:0] ref_count, ref_gray;
  logic [1:0] ring_reset;
  logic [2:0] gray_meta, gray_sync, gray_last;
  logic seen;
  logic acknowledge_meta, acknowledge_sync;
  logic [2:0] quiet;
  logic missing_meta, missing_sync, missing_last;

  // Reference edges as a Gray count. A single toggle would alias: in hold ring_div runs at
  // half the reference rate and would sample it at the same level every time.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ref_count <= '0;
      ref_gray <= '0;
    end else begin
      ref_count <= ref_count + 1'b1;
      ref_gray <= (ref_count + 1'b1) ^ ((ref_count + 1'b1) >> 1);
    end

  // reset leaves the ring_div domain two edges late, as in the ring counter
  always_ff @(posedge ring_div or negedge rst_n)
    if (!rst_n) ring_reset <= 2'b00;
    else ring_reset <= {ring_reset[0], 1'b1};

  // ring_div domain: ring_div edges since the last reference edge seen
  assign seen = gray_sync != gray_last;

  always_ff @(posedge ring_div or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      gray_last <= '0;
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
      quiet <= '0;
      missing <= 1'b0;
    end else if (ring_reset[1]) begin
      gray_meta <= ref_gray;
      gray_sync <= gray_meta;
      gray_last <= gray_sync;
      acknowledge_meta <= missing_sync;
      acknowledge_sync <= acknowledge_meta;
      if (seen) quiet <= '0;
      else if (quiet != 3'(PERIODS)) quiet <= quiet + 1'b1;

      // missing holds until ref_clk has run again and the ref_clk domain has taken it
      if (!seen && quiet == 3'(PERIODS - 1)) missing <= 1'b1;
      else if (seen && acknowledge_sync) missing <= 1'b0;
    end

  // back into ref_clk once the reference runs again
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      missing_meta <= 1'b0;
      missing_sync <= 1'b0;
      missing_last <= 1'b0;
    end else begin
      missing_meta <= missing;
      missing_sync <= missing_meta;
      missing_last <= missing_sync;
    end

  assign lost_edge = missing_sync && !missing_last;

endmodule
