`timescale 1ns / 10ps

// ngspice d_cosim fills the ports in declaration order, most significant bit
// first, so the instance sees one 41-bit input list in[40:0] and one 31-bit
// output list out[30:0]. The input is split in two ports because the Icarus
// shim (ivlng) carries at most 32 bits a port and drops the rest.
module lunwl_ctrl_cosim (
  input  logic [15:0] in_dout,
  input  logic [24:0] in_port,
  output logic [30:0] out
);

  logic [40:0] in;

  assign in = {in_dout, in_port};

  // ngspice can reject a time step after Icarus has already taken a clock
  // edge (the shim then reports a time reversal), so the edge could arrive a
  // second time; a clock change within 100 ps of the last one is dropped
  logic    clk = 1'b0;
  realtime clk_changed = -1.0;

  always @(in[0])
    if ($realtime - clk_changed > 0.1) begin
      clk         = in[0];
      clk_changed = $realtime;
    end

  lunwl_ctrl ctrl (
    .clk       (clk),
    .rst_n     (in[1]),
    .en        (in[2]),
    .we        (in[3]),
    .addr      (in[7:4]),
    .din       (in[23:8]),
    .recal     (in[24]),
    .m_dout    (in[40:25]),
    .m_rst_n   (out[30]),
    .m_en      (out[0]),
    .m_we      (out[1]),
    .m_addr    (out[5:2]),
    .m_din     (out[21:6]),
    .code      (out[25:22]),
    .ready     (out[26]),
    .cal_fail  (out[27]),
    .cal_clip  (out[28]),
    .cal_floor (out[29])
  );

endmodule
