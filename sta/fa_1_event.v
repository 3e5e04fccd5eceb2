module fa_1_event (a, b, cin, sum, cout);
  input a;
  input b;
  input cin;
  output sum;
  output cout;

  sky130_fd_sc_hd__fa_1 adder (.A(a), .B(b), .CIN(cin), .SUM(sum), .COUT(cout));
endmodule
