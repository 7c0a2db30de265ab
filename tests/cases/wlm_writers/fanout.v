// Fanout nets for the wire-load readback

module wlm_fanout (a, b, y);
  input a;
  input b;
  output y;

  wire n1, n2, n3, n5;

  // Drivers of the test nets
  sky130_fd_sc_hd__buf_2 drive1 (.A(a), .X(n1));
  sky130_fd_sc_hd__buf_2 drive2 (.A(a), .X(n2));
  sky130_fd_sc_hd__buf_2 drive3 (.A(b), .X(n3));
  sky130_fd_sc_hd__buf_2 drive5 (.A(b), .X(n5));

  // Fanout 1
  sky130_fd_sc_hd__nand2_1 load1 (.A(n1), .B(b), .Y(y));

  // Fanout 2
  sky130_fd_sc_hd__inv_1 load2a (.A(n2), .Y());
  sky130_fd_sc_hd__inv_1 load2b (.A(n2), .Y());

  // Fanout 3
  sky130_fd_sc_hd__inv_1 load3a (.A(n3), .Y());
  sky130_fd_sc_hd__inv_1 load3b (.A(n3), .Y());
  sky130_fd_sc_hd__buf_1 load3c (.A(n3), .X());

  // Fanout 5, past the end of a three-row table
  sky130_fd_sc_hd__inv_1 load5a (.A(n5), .Y());
  sky130_fd_sc_hd__inv_1 load5b (.A(n5), .Y());
  sky130_fd_sc_hd__inv_1 load5c (.A(n5), .Y());
  sky130_fd_sc_hd__inv_1 load5d (.A(n5), .Y());
  sky130_fd_sc_hd__buf_1 load5e (.A(n5), .X());
endmodule
