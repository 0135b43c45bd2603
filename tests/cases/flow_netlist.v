// a routed netlist's registers, with a known answer: three of six map onto flow_lock_vcd.txt, and r
// is renamed past its RTL range
module picoskew_ctrl (ck);
  input ck;
  sg13g2_dfrbpq_1 \q[0]$_DFF_PN0_  (
    .CLK(ck),
    .Q(n1)
  );
  sg13g2_dfrbpq_1 \q[1]$_DFF_PN0_  (
    .CLK(ck),
    .Q(n2)
  );
  sg13g2_dfrbp_1 \u_seq.locked$_DFFE_PN1P_  (
    .CLK(ck),
    .Q(n3)
  );
  sg13g2_dfrbpq_1 _1220_ (
    .CLK(ck),
    .Q(n4)
  );
  sg13g2_dfrbpq_1 \r[1]$_DFF_PN0_  (
    .CLK(ck),
    .Q(n6)
  );
  sg13g2_dfrbpq_1 \r[2]$_DFF_PN0_  (
    .CLK(ck),
    .Q(n7)
  );
  sg13g2_buf_1 \q[0]$_BUF_  (
    .A(n1),
    .X(n5)
  );
endmodule
