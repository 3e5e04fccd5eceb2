module ebufn_2_load (a, te_b, z);
  input a;
  input te_b;
  output z;

  sky130_fd_sc_hd__ebufn_2 buffer (.A(a), .TE_B(te_b), .Z(z));
endmodule
