module flow_pair (CLK, D, Q);
  input CLK;
  input D;
  output Q;
  wire launch;
  wire middle;

  sky130_fd_sc_hd__dfxtp_1 first (.CLK(CLK), .D(D), .Q(launch));
  sky130_fd_sc_hd__inv_1 between (.A(launch), .Y(middle));
  sky130_fd_sc_hd__dfxtp_1 second (.CLK(CLK), .D(middle), .Q(Q));
endmodule
