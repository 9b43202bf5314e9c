// Tap-pattern tests shared by the band search and the lock detector.
package khutap_pkg;

  // bit 0 is q1, bit 7 is q8

  // no ones, or one run that includes q8
  function automatic logic pat_short(input logic [7:0] p);
    return ((p & ~(p >> 1)) & 8'h7f) == 8'h00;
  endfunction

  // two runs or more
  function automatic logic pat_multi(input logic [7:0] p);
    logic [7:0] starts;
    starts = p & ~(p << 1);
    return (starts & (starts - 8'd1)) != 8'h00;
  endfunction

endpackage
