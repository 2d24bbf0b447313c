`timescale 1ns / 1ps

module lunwl_ctrl_tb;

  localparam real PERIOD      = 10.0;
  localparam real ACCESS_MAX  = 4.0;
  localparam int  READY_LIMIT = 100;
  localparam int  MONITOR_ROW = 15;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        en, we;
  logic [3:0]  addr;
  logic [15:0] din;
  logic [15:0] m_dout;
  logic        m_en, m_we;
  logic [3:0]  m_addr;
  logic [15:0] m_din;
  logic [3:0]  code;
  logic        ready, cal_fail, cal_clip, cal_floor;

  always #(PERIOD / 2.0) clk = ~clk;

  lunwl_ctrl dut (
    .clk, .rst_n, .en, .we, .addr, .din, .m_dout,
    .m_en, .m_we, .m_addr, .m_din,
    .code, .ready, .cal_fail, .cal_clip, .cal_floor
  );

  // co-simulation wrapper in parallel, held to the vector order that the
  // ngspice instance lines use
  logic [29:0] cosim_out;
  int          wrapper_mismatches = 0;

  lunwl_ctrl_cosim cosim (
    .in_dout (m_dout),
    .in_port ({din, addr, we, en, rst_n, clk}),
    .out     (cosim_out)
  );

  always @(negedge clk)
    if (rst_n) begin
      #1;
      if (cosim_out !== {cal_floor, cal_clip, cal_fail, ready, code, m_din, m_addr, m_we, m_en})
        wrapper_mismatches++;
    end

  int     failures        = 0;
  int     unknown_outputs = 0;
  int     cases           = 0;
  integer seed            = 1551;

  // case under test
  string name;
  int    threshold;
  string below;
  string monitor;
  int    slow_below;
  real   slow_ns;
  int    restart;
  int    expect_code, expect_fail, expect_clip, expect_floor, expect_cycles;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s", name, message);
  endtask

  // behavioural macro, 16 x 16, writes only at code >= threshold
  logic [15:0] array [16];
  logic [15:0] original [16];
  logic [15:0] read_word;
  real         read_delay;
  int          late_reads;
  logic        read_pending;

  function automatic real delay_at(input logic [3:0] level);
    return (level < slow_below) ? slow_ns : 2.0;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m_dout       <= 16'h0000;
      read_pending <= 1'b0;
    end else begin
      read_pending <= 1'b0;
      if (m_en && m_we) begin
        if (code >= threshold)
          array[m_addr] <= m_din;
        else if (below == "rise_only")
          array[m_addr] <= array[m_addr] | m_din;
        else if (below == "fall_only")
          array[m_addr] <= array[m_addr] & m_din;
        else if (below == "even_rise_only")
          array[m_addr] <= ((array[m_addr] | m_din) & 16'h5555) | (m_din & 16'hAAAA);
      end else if (m_en) begin
        read_word    = array[m_addr];
        read_delay   = delay_at(code);
        read_pending <= 1'b1;
        m_dout       <= #(read_delay) read_word;
      end
    end
  end

  // a read whose data miss the end of its own cycle shows the late sampling edge
  always @(negedge clk)
    if (rst_n && read_pending && m_dout !== read_word)
      late_reads++;

  // search accesses: monitor row only, settled code, recorded in order
  localparam int ACCESS_LIMIT = 64;

  // cycles that the regulator needs after an upward step of four codes or more
  localparam int RISE_SETTLE = 7;

  realtime code_changed;
  logic    access_write [ACCESS_LIMIT];
  logic [15:0] access_data [ACCESS_LIMIT];
  int      accesses;
  int      settle_needed;
  logic [3:0] code_before;

  always @(code) begin
    if (rst_n && !$isunknown(code_before)) begin
      if (((code > code_before) ? code - code_before : code_before - code) < 4)
        settle_needed = 3;
      else
        settle_needed = (code > code_before) ? RISE_SETTLE : 4;
      code_changed  = $realtime;
    end
    code_before = code;
  end

  always @(posedge clk)
    if (rst_n && !ready && m_en) begin
      if (accesses < ACCESS_LIMIT) begin
        access_write[accesses] = m_we;
        access_data[accesses]  = m_din;
      end
      accesses++;
      if (m_addr != MONITOR_ROW)
        fail($sformatf("search access to row %0d", m_addr));
      if ($realtime - code_changed < settle_needed * PERIOD + PERIOD / 2.0 - 0.01)
        fail($sformatf("access %0.1f ns after a code step that needs %0d cycles",
                       $realtime - code_changed, settle_needed));
    end

  // unknown outputs after reset. Icarus 13 returns 1 from $isunknown on a
  // concatenation of port-driven variables even when every bit is known,
  // so the check reduces with XOR instead.
  task automatic check_known(input string where);
    if ((^{m_en, m_we, m_addr, m_din, code, ready, cal_fail, cal_clip, cal_floor}) === 1'bx) begin
      unknown_outputs++;
      fail($sformatf("unknown output %s at %0t: m_en=%b m_we=%b m_addr=%b m_din=%b code=%b ready=%b flags=%b%b%b",
                     where, $realtime, m_en, m_we, m_addr, m_din, code, ready, cal_fail, cal_clip, cal_floor));
    end
  endtask

  always @(negedge clk)
    if (rst_n) begin
      #1;
      check_known("after a falling edge");
    end

  // user port is ignored until ready, so drive junk or unknowns there
  int junk_mode;

  always @(posedge clk)
    if (!ready) begin
      if (junk_mode == 0) begin
        {en, we, addr, din} = {2'b11, 4'($random(seed)), 16'($random(seed))};
      end else begin
        {en, we, addr, din} = 'x;
      end
    end

  // save read, then per probe: checkerboard, read, inverse, read,
  // checkerboard, read, restore, and a last restore at the chosen code
  task automatic check_accesses();
    int          probes;
    int          step;
    logic        write;
    logic [15:0] data;

    probes = (accesses - 2) / 7;
    if (accesses > ACCESS_LIMIT || access_write[0] !== 1'b0 || (accesses - 2) % 7 != 0
        || probes < 4 || probes > 5) begin
      fail($sformatf("search made %0d accesses", accesses));
      return;
    end
    for (int i = 1; i < accesses; i++) begin
      step  = (i == accesses - 1) ? 6 : (i - 1) % 7;
      write = (step % 2 == 0);
      data  = (step == 6) ? original[MONITOR_ROW] : (step == 2) ? 16'h5555 : 16'hAAAA;
      if (access_write[i] !== write || (write && access_data[i] !== data))
        fail($sformatf("search access %0d is %s %h, expected %s %h", i,
                       access_write[i] ? "write" : "read", access_data[i],
                       write ? "write" : "read", data));
    end
  endtask

  task automatic assert_reset();
    @(posedge clk);
    #2 rst_n = 1'b0;
    #0.5;
    check_known("during reset");
    if (m_en !== 1'b0 || code !== 4'd15 || ready !== 1'b0 || {cal_fail, cal_clip, cal_floor} !== 3'b000)
      fail($sformatf("reset state m_en=%b code=%0d ready=%b flags=%b%b%b",
                     m_en, code, ready, cal_fail, cal_clip, cal_floor));
    if (dut.saved !== 16'h0000)
      fail("saved-data register not cleared by reset");
    repeat (2) @(negedge clk);
  endtask

  task automatic release_reset();
    @(posedge clk);
    #1 rst_n = 1'b1;
  endtask

  task automatic run_case();
    int       edges;
    int       cycles;
    realtime  released;
    realtime  ready_time;
    logic [15:0] word;
    logic [15:0] expect_word;
    realtime  rise;

    late_reads    = 0;
    settle_needed = 0;
    code_changed  = 0.0;
    junk_mode     = cases % 2;
    for (int row = 0; row < 16; row++)
      array[row] = 16'($random(seed));
    if (monitor != "random")
      array[MONITOR_ROW] = monitor.atohex();

    assert_reset();
    code_before = 4'd15;

    // Field restart: reset part way through a search. The interrupted search
    // leaves its own pattern in the monitor row, and that is what the second
    // search saves and restores.
    if (restart) begin
      release_reset();
      repeat (20) @(negedge clk);
      assert_reset();
      code_before = 4'd15;
    end

    for (int row = 0; row < 16; row++)
      original[row] = array[row];
    accesses = 0;
    release_reset();
    released = $realtime;

    edges = 0;
    while (!ready && edges < READY_LIMIT) begin
      @(negedge clk);
      edges++;
      ready_time = $realtime;
      #0.1;
    end
    if (!ready) begin
      fail($sformatf("ready not asserted within %0d falling edges", READY_LIMIT));
      return;
    end
    cycles = edges - 1;

    if (code !== expect_code[3:0])
      fail($sformatf("code %0d, expected %0d", code, expect_code));
    if (cal_fail !== expect_fail[0] || cal_clip !== expect_clip[0] || cal_floor !== expect_floor[0])
      fail($sformatf("flags fail=%b clip=%b floor=%b, expected %0d %0d %0d",
                     cal_fail, cal_clip, cal_floor, expect_fail, expect_clip, expect_floor));
    if (cycles != expect_cycles)
      fail($sformatf("%0d cycles to ready, expected %0d", cycles, expect_cycles));
    check_accesses();
    if (slow_below > 0 && late_reads == 0)
      fail("no read arrived late, so the case does not test the sampling edge");

    // monitor row restored, other rows untouched
    @(posedge clk);
    for (int row = 0; row < 16; row++)
      if (array[row] !== original[row])
        fail($sformatf("row %0d holds %h, held %h before the search", row, array[row], original[row]));

    // user write then read of row 3, registered at a falling edge and
    // accessed at the following rising edge
    word = 16'($random(seed)) ^ array[3] ^ m_dout;
    if (word == array[3] || word == m_dout)
      word = ~word;
    expect_word = (code >= threshold) ? word : array[3];
    {en, we, addr, din} = {1'b1, 1'b1, 4'd3, word};
    @(posedge clk);
    {en, we, addr, din} = {1'b1, 1'b0, 4'd3, 16'h0000};
    #0.1;
    if (array[3] !== expect_word)
      fail($sformatf("user write left row 3 at %h, expected %h", array[3], expect_word));
    @(negedge clk);
    #0.1;
    if (m_dout === expect_word)
      fail("dout already valid before the read was accessed");
    @(posedge clk);
    rise = $realtime;
    {en, we, addr, din} = {1'b0, 1'b0, 4'd0, 16'h0000};
    if (m_en !== 1'b1 || m_we !== 1'b0 || m_addr !== 4'd3)
      fail("user read not presented to the macro at the rising edge after it was registered");
    #(ACCESS_MAX);
    if (delay_at(code) <= ACCESS_MAX && m_dout !== expect_word)
      fail($sformatf("dout %h at %0.1f ns after the rising edge, expected %h",
                     m_dout, ACCESS_MAX, expect_word));
    #(PERIOD);
    if (m_dout !== expect_word)
      fail($sformatf("dout %h one cycle after the read, expected %h", m_dout, expect_word));
    if (m_en !== 1'b0)
      fail("m_en still high after the user port went idle");

    $display("case %s: code=%0d fail=%0d clip=%0d floor=%0d cycles=%0d ready_after_ns=%0.1f late_reads=%0d",
             name, code, cal_fail, cal_clip, cal_floor, cycles, ready_time - released, late_reads);
  endtask

  // case file: +cases=PATH, one case a line, # comments
  initial begin
    string path;
    string line;
    int    file;
    int    fields;
    int    count;
    int    line_number;

    {en, we, addr, din} = 'x;
    if (!$value$plusargs("cases=%s", path))
      path = "tests/cases/ctrl_cases.txt";
    file = $fopen(path, "r");
    if (file == 0) begin
      name = "setup";
      fail($sformatf("cannot open case file %s", path));
    end else begin
      line_number = 0;
      while (!$feof(file)) begin
        line = "";
        count = $fgets(line, file);
        line_number++;
        if (count == 0 || line.len() == 0 || line[0] == "#" || line == "\n")
          continue;
        fields = $sscanf(line, "%s %d %s %s %d %f %d %d %d %d %d %d",
                         name, threshold, below, monitor, slow_below, slow_ns, restart,
                         expect_code, expect_fail, expect_clip, expect_floor, expect_cycles);
        if (fields != 12 || !(below == "keep" || below == "rise_only" || below == "fall_only"
                                || below == "even_rise_only")
            || !(monitor == "random" || monitor.len() == 4)) begin
          name = $sformatf("%s line %0d", path, line_number);
          fail("garbled case line");
          continue;
        end
        cases++;
        run_case();
      end
      $fclose(file);
      if (cases == 0) begin
        name = "setup";
        fail($sformatf("no cases in %s", path));
      end
    end

    if (wrapper_mismatches != 0) begin
      name = "cosim wrapper";
      fail($sformatf("out differs from the module's ports at %0d edges", wrapper_mismatches));
    end

    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "FAIL");
    $display("PASS");
    $finish;
  end

endmodule
