`timescale 1ps / 1fs

module mdll_model_trace (
  input logic       ref_clk,
  input logic [2:0] state,
  input logic [2:0] band,
  input real        vctrl,
  input logic [1:0] icp_range,
  input logic [5:0] trim,
  input real        error_ps,
  input int         comparisons,
  input logic       early,
  input logic       lock,
  input logic       lost,
  input logic       search_failed,
  input logic       ring_div,
  input logic       trim_failed,
  input logic       ref_lost,
  input logic       phase_err,
  input logic       vc_high,
  input logic       vc_low
);

  int fd, cycle, divided, compared;
  string path;

  initial begin
    fd = 0;
    cycle = -1;
    divided = 0;
    compared = 0;
    if ($value$plusargs("trace=%s", path)) begin
      fd = $fopen(path, "w");
      if (fd == 0) $fatal(1, "cannot write %s", path);
      $fdisplay(fd, "%s%s", "cycle,time_us,state,band,vctrl,icp_range,trim,error_ps,early,lock,lost,search_failed,",
                "ring_div_count,trim_failed,ref_lost,phase_err,vc_high,vc_low");
    end
  end

  always @(posedge ring_div) divided++;

  always @(posedge ref_clk) cycle++;

  // one line a reference cycle, in its low phase once the detector has compared the edges
  always @(negedge ref_clk) begin
    if (fd != 0 && cycle >= 0) begin
      if (comparisons != compared)
        $fdisplay(fd, "%0d,%.6f,%0d,%0d,%.6f,%0d,%0d,%.4f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d", cycle, $realtime / 1.0e6,
                  state, band, vctrl, icp_range, trim, error_ps, early, lock, lost, search_failed, divided,
                  trim_failed, ref_lost, phase_err, vc_high, vc_low);
      else
        $fdisplay(fd, "%0d,%.6f,%0d,%0d,%.6f,%0d,%0d,nan,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d", cycle, $realtime / 1.0e6,
                  state, band, vctrl, icp_range, trim, early, lock, lost, search_failed, divided,
                  trim_failed, ref_lost, phase_err, vc_high, vc_low);
      $fflush(fd);
      compared = comparisons;
    end
  end

  final if (fd != 0) $fclose(fd);

endmodule
