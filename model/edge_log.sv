`timescale 1ps / 1fs

// With +edges=FILE, every edge of the signals that the step comparison reads, one line each
// with vctrl at that moment, so that the model's cycles can be read as the transistors' are.
module edge_log (
  input logic ref_in,
  input logic mux_out,
  input logic ref_q,
  input logic fb_q,
  input logic up,
  input logic dn,
  input real  vctrl
);

  int fd;
  string path;

  initial begin
    fd = 0;
    if ($value$plusargs("edges=%s", path)) begin
      fd = $fopen(path, "w");
      if (fd == 0) $fatal(1, "cannot write %s", path);
      $fdisplay(fd, "signal,time_ps,level,vctrl");
    end
  end

  task automatic note(string name, logic level);
    if (fd != 0) $fdisplay(fd, "%s,%.4f,%0d,%.7f", name, $realtime, level, vctrl);
  endtask

  always @(ref_in) note("ref", ref_in);
  always @(mux_out) note("mux_out", mux_out);
  always @(ref_q) note("ref_q", ref_q);
  always @(fb_q) note("fb_q", fb_q);
  always @(up) note("up", up);
  always @(dn) note("dn", dn);

  final if (fd != 0) $fclose(fd);

endmodule
