module pins(n1, n2, n3);
  input n1;
  wire n1;
  input n2;
  wire n2;
  output n3;
  wire n3;
  sg13g2_nand2_1 _1_ (
    .C(n1),
    .A(n2),
    .Y(n3)
  );
endmodule
