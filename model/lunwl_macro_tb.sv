`timescale 1ns / 1fs

module lunwl_macro_tb;

  localparam real PERIOD_NS     = 10.0;
  localparam int  SEARCH_CYCLES = 200;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        recal = 1'b0;
  logic        en = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'h0000;
  logic [15:0] m_dout;
  wire         m_rst_n;
  logic        m_en, m_we;
  logic [3:0]  m_addr;
  logic [15:0] m_din;
  logic [3:0]  code;
  logic        ready, cal_fail, cal_clip, cal_floor;
  real         vref, vwl, vdd, vdda, vss;

  lunwl_ctrl ctrl (.*);

  // the macro's reset comes through lunwl_ctrl where it drives m_rst_n
  wire macro_rst_n = (m_rst_n === 1'bz) ? rst_n : m_rst_n;

  lunwl_macro macro (
    .clk   (clk),
    .rst_n (macro_rst_n),
    .en    (m_en),
    .we    (m_we),
    .addr  (m_addr),
    .din   (m_din),
    .dout  (m_dout),
    .code  (code),
    .vref  (vref),
    .vwl   (vwl),
    .vdd   (vdd),
    .vdda  (vdda),
    .vss   (vss)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // clk and dout as the transistor bench writes them: time, then volts, a line before and after each change
  int          trace;
  logic [16:0] last;

  function automatic void sample(input logic [16:0] now);
    string line;
    line = $sformatf("%.9e %.6f", 1e-9 * $realtime, now[16] ? vdd : 0.0);
    for (int i = 0; i < 16; i++)
      line = $sformatf("%0s %.6f", line, now[i] ? vdd : 0.0);
    $fdisplay(trace, "%0s", line);
  endfunction

  always @(clk or m_dout) begin
    if (trace != 0) begin
      sample(last);
      sample({clk, m_dout});
    end
    last = {clk, m_dout};
  end

  task automatic request(input logic write, input logic [3:0] row, input logic [15:0] data);
    @(negedge clk);
    #1;
    en   = 1'b1;
    we   = write;
    addr = row;
    din  = data;
  endtask

  initial begin
    string     path, header;
    int        row, word, cycles;
    realtime   release_time, check_time, first_time;

    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vref=%f", vref)
        || !$value$plusargs("row=%d", row) || !$value$plusargs("word=%d", word)
        || !$value$plusargs("trace=%s", path))
      $fatal(1, "lunwl_macro_tb: needs +vdd +vref +row +word +trace");
    vdda = vdd;
    vss  = 0.0;

    trace = $fopen(path, "w");
    if (trace == 0)
      $fatal(1, "lunwl_macro_tb: can't write %0s", path);
    header = "time v(clk)";
    for (int i = 0; i < 16; i++)
      header = $sformatf("%0s v(q%0d)", header, i);
    $fdisplay(trace, "%0s", header);
    last = 17'h0;
    sample(last);

    // release 3 ns before a falling edge, as the transistor benches do
    #(5 * PERIOD_NS - 3);
    rst_n = 1'b1;
    release_time = $realtime;
    cycles = 0;
    while (!ready && cycles < SEARCH_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    if (!ready)
      $fatal(1, "lunwl_macro_tb: ready still low %0d cycles after reset", SEARCH_CYCLES);
    #(1e-3);

    // write, read, write the inverse, read, in consecutive cycles
    request(1'b1, row, word);
    request(1'b0, row, 16'h0000);
    request(1'b1, row, ~word);
    request(1'b0, row, 16'h0000);
    @(negedge clk);
    #1;
    en = 1'b0;
    @(posedge clk);
    check_time = $realtime;
    first_time = check_time - 2 * PERIOD_NS;
    #(PERIOD_NS - 0.5);

    $display("code = %0d", code);
    $display("cal_fail = %0d", cal_fail);
    $display("cal_clip = %0d", cal_clip);
    $display("cal_floor = %0d", cal_floor);
    $display("search_cycles = %0d", cycles);
    $display("first_read_ns = %.6f", first_time);
    $display("check_read_ns = %.6f", check_time);
    $display("level_v = %.6f", macro.level);
    $display("top_v = %.6f", macro.top);
    $display("split_v = %.6f", macro.split);
    $display("trip_ns = %.6f", macro.t_trip);
    $display("sae_ns = %.6f", macro.t_sae);
    $fclose(trace);
    trace = 0;
    $finish;
  end

endmodule
