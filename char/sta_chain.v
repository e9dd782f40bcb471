// Two MCML buffers in a chain, for the OpenSTA test (char/sta.tcl): every
// rail of a pair is its own net, so a path may enter on A_N and leave on Z_P.
module sta_chain (a_p, a_n, z_p, z_n);
  input a_p, a_n;
  output z_p, z_n;
  wire m_p, m_n;
  mcml_buf_x1 u1 (.A_P(a_p), .A_N(a_n), .Z_P(m_p), .Z_N(m_n));
  mcml_buf_x1 u2 (.A_P(m_p), .A_N(m_n), .Z_P(z_p), .Z_N(z_n));
endmodule
