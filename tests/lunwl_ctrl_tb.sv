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
  logic        recal = 1'b0;
  logic [15:0] m_dout;
  logic        m_rst_n, m_en, m_we;
  logic [3:0]  m_addr;
  logic [15:0] m_din;
  logic [3:0]  code;
  logic        ready, cal_fail, cal_clip, cal_floor;

  always #(PERIOD / 2.0) clk = ~clk;

  lunwl_ctrl dut (
    .clk, .rst_n, .en, .we, .addr, .din, .recal, .m_dout,
    .m_rst_n, .m_en, .m_we, .m_addr, .m_din,
    .code, .ready, .cal_fail, .cal_clip, .cal_floor
  );

  // co-simulation wrapper in parallel, held to the vector order that the
  // ngspice instance lines use
  logic [30:0] cosim_out;
  int          wrapper_mismatches = 0;
  logic        started = 1'b0;

  lunwl_ctrl_cosim cosim (
    .in_dout (m_dout),
    .in_port ({recal, din, addr, we, en, rst_n, clk}),
    .out     (cosim_out)
  );

  always @(negedge clk)
    if (started) begin
      #1;
      if (cosim_out !== {m_rst_n, cal_floor, cal_clip, cal_fail, ready, code, m_din, m_addr, m_we, m_en})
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

  // threshold code of each row, and what a write below it does
  int          limit [16];
  logic [15:0] original [16];
  int          late_reads;

  function automatic logic [15:0] written(input logic [15:0] held, input logic [15:0] data, input int row);
    if (code >= limit[row])
      return data;
    if (below == "rise_only")
      return held | data;
    if (below == "fall_only")
      return held & data;
    if (below == "even_rise_only")
      return ((held | data) & 16'h5555) | (data & 16'hAAAA);
    return held;
  endfunction

  function automatic real delay_at(input logic [3:0] level);
    return (level < slow_below) ? slow_ns : 2.0;
  endfunction

`ifdef MACRO_MODEL
  // the timed model of the macro, with the supplies and reference of the
  // parameters' corner; a 50 ps step is ample for the logic
  real vref = 1.0;
  real vdd  = 1.2;
  real vss  = 0.0;
  real vwl;
  int  behavioural_only = 0;

  lunwl_macro #(.STEP_NS(0.05)) macro (
    .clk, .rst_n (m_rst_n), .en (m_en), .we (m_we), .addr (m_addr), .din (m_din), .dout (m_dout),
    .code, .vref, .vwl, .vdd, .vdda (vdd), .vss
  );

  `define CELLS macro.memory

  // Each half cell's minimum writing level lies halfway between the access
  // levels of the codes on either side of its row's threshold. A write below
  // the threshold then lands only in the half cells that the case leaves
  // weak, as on a die whose cells are mismatched.
  function automatic real threshold_level(input int threshold);
    if (threshold <= 0)
      return macro.access_level(4'd0) - 0.05;
    if (threshold >= 16)
      return macro.access_level(4'd15) + 0.05;
    return (macro.access_level(4'(threshold - 1)) + macro.access_level(4'(threshold))) / 2.0;
  endfunction

  task automatic apply_limits();
    real level;
    real any;

    any = threshold_level(0);
    for (int row = 0; row < 16; row++) begin
      level = threshold_level(limit[row]);
      for (int column = 0; column < 16; column++)
        if (below == "rise_only" || (below == "even_rise_only" && column % 2 == 0))
          macro.set_minimum_writing_level(row, column, any, level);
        else if (below == "fall_only")
          macro.set_minimum_writing_level(row, column, level, any);
        else if (below == "even_rise_only")
          macro.set_minimum_writing_level(row, column, any, any);
        else
          macro.set_minimum_writing_level(row, column, level, level);
    end
  endtask
`else
  // behavioural macro, 16 x 16, writes a row only at a code at or above its
  // threshold; lunwl_ctrl's m_rst_n stands for the macro's reset
  logic [15:0] array [16];
  logic [15:0] read_word;
  real         read_delay;
  logic        read_pending;

  `define CELLS array

  always @(posedge clk or negedge m_rst_n) begin
    if (!m_rst_n) begin
      m_dout       <= 16'h0000;
      read_pending <= 1'b0;
    end else begin
      read_pending <= 1'b0;
      if (m_en && m_we) begin
        array[m_addr] <= written(array[m_addr], m_din, m_addr);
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
    if (m_rst_n && read_pending && m_dout !== read_word)
      late_reads++;
`endif

  // search accesses, settled code, recorded in order
  localparam int ACCESS_LIMIT = 80;

  // cycles that the regulator needs after an upward step of four codes or more
  localparam int RISE_SETTLE = 7;

  realtime code_changed;
  logic    access_write [ACCESS_LIMIT];
  logic [15:0] access_data [ACCESS_LIMIT];
  logic [3:0]  access_row [ACCESS_LIMIT];
  logic [3:0]  access_code [ACCESS_LIMIT];
  int      accesses;
  logic    recording = 1'b0;
  int      settle_needed;
  logic [3:0] code_before;

  // the code is followed while the macro is out of reset, which includes a
  // reset held off by a re-run
  always @(code) begin
    if (m_rst_n === 1'b1 && !$isunknown(code_before)) begin
      if (((code > code_before) ? code - code_before : code_before - code) < 4)
        settle_needed = 3;
      else
        settle_needed = (code > code_before) ? RISE_SETTLE : 4;
      code_changed  = $realtime;
    end
    code_before = code;
  end

  always @(posedge clk)
    if (m_rst_n === 1'b1 && recording && !ready && m_en) begin
      if (accesses < ACCESS_LIMIT) begin
        access_write[accesses] = m_we;
        access_data[accesses]  = m_din;
        access_row[accesses]   = m_addr;
        access_code[accesses]  = code;
      end
      accesses++;
      if ($realtime - code_changed < settle_needed * PERIOD + PERIOD / 2.0 - 0.01)
        fail($sformatf("access %0.1f ns after a code step that needs %0d cycles",
                       $realtime - code_changed, settle_needed));
    end

  // unknown outputs after reset. Icarus 13 returns 1 from $isunknown on a
  // concatenation of port-driven variables even when every bit is known,
  // so the check reduces with XOR instead.
  task automatic check_known(input string where);
    if ((^{m_rst_n, m_en, m_we, m_addr, m_din, code, ready, cal_fail, cal_clip, cal_floor}) === 1'bx) begin
      unknown_outputs++;
      fail($sformatf("unknown output %s at %0t: m_rst_n=%b m_en=%b m_we=%b m_addr=%b m_din=%b code=%b ready=%b flags=%b%b%b",
                     where, $realtime, m_rst_n, m_en, m_we, m_addr, m_din, code, ready, cal_fail, cal_clip,
                     cal_floor));
    end
`ifdef MACRO_MODEL
    // the model's outputs too; a real is unknown as NaN
    if ((^m_dout) === 1'bx || vwl != vwl) begin
      unknown_outputs++;
      fail($sformatf("unknown model output %s at %0t: dout=%b vwl=%f", where, $realtime, m_dout, vwl));
    end
`endif
  endtask

  always @(negedge clk)
    if (started) begin
      #1;
      check_known("after a falling edge");
    end

  // user port is ignored until ready, so drive junk or unknowns there; the
  // re-run cases keep it idle, as a user that waits for ready does
  int junk_mode;

  always @(posedge clk)
    if (!ready) begin
      if (junk_mode == 0)
        {en, we, addr, din} = {2'b11, 4'($random(seed)), 16'($random(seed))};
      else if (junk_mode == 1)
        {en, we, addr, din} = 'x;
    end

  // save read, then per probe: checkerboard, read, inverse, read,
  // checkerboard, read, restore, and a last restore at the chosen code; a
  // re-run ends with a read of the row of the user's last read
  task automatic check_accesses(input int row, input logic [15:0] word, input int reread_row);
    int          probes;
    int          searched;
    int          step;
    logic        write;
    logic [15:0] board;
    logic [15:0] data;

    searched = (reread_row < 0) ? accesses : accesses - 1;
    probes   = (searched - 2) / 7;
    board    = row[0] ? 16'hAAAA : 16'h5555;
    if (accesses > ACCESS_LIMIT || access_write[0] !== 1'b0 || (searched - 2) % 7 != 0
        || probes < 4 || probes > 5) begin
      fail($sformatf("search made %0d accesses", accesses));
      return;
    end
    for (int i = 0; i < searched; i++)
      if (access_row[i] !== 4'(row))
        fail($sformatf("search access %0d to row %0d, expected row %0d", i, access_row[i], row));
    for (int i = 1; i < searched; i++) begin
      step  = (i == searched - 1) ? 6 : (i - 1) % 7;
      write = (step % 2 == 0);
      data  = (step == 6) ? word : (step == 2) ? ~board : board;
      if (access_write[i] !== write || (write && access_data[i] !== data))
        fail($sformatf("search access %0d is %s %h, expected %s %h", i,
                       access_write[i] ? "write" : "read", access_data[i],
                       write ? "write" : "read", data));
    end
    if (reread_row >= 0 && (access_write[accesses - 1] !== 1'b0 || access_row[accesses - 1] !== 4'(reread_row)))
      fail($sformatf("last re-run access is %s of row %0d, expected a read of row %0d",
                     access_write[accesses - 1] ? "a write" : "a read", access_row[accesses - 1], reread_row));
  endtask

  task automatic assert_reset();
    @(posedge clk);
    #2 rst_n = 1'b0;
    #0.5;
    check_known("during reset");
    if (m_rst_n !== 1'b0 || m_en !== 1'b0 || code !== 4'd15 || ready !== 1'b0
        || {cal_fail, cal_clip, cal_floor} !== 3'b000 || m_dout !== 16'h0000)
      fail($sformatf("reset state m_rst_n=%b m_en=%b code=%0d ready=%b flags=%b%b%b dout=%h",
                     m_rst_n, m_en, code, ready, cal_fail, cal_clip, cal_floor, m_dout));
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
    for (int row = 0; row < 16; row++) begin
      `CELLS[row] = 16'($random(seed));
      limit[row] = threshold;
    end
`ifdef MACRO_MODEL
    apply_limits();
`endif
    if (monitor != "random")
      `CELLS[MONITOR_ROW] = monitor.atohex();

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
      original[row] = `CELLS[row];
    accesses  = 0;
    recording = 1'b1;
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
    cycles    = edges - 1;
    recording = 1'b0;

    if (code !== expect_code[3:0])
      fail($sformatf("code %0d, expected %0d", code, expect_code));
    if (cal_fail !== expect_fail[0] || cal_clip !== expect_clip[0] || cal_floor !== expect_floor[0])
      fail($sformatf("flags fail=%b clip=%b floor=%b, expected %0d %0d %0d",
                     cal_fail, cal_clip, cal_floor, expect_fail, expect_clip, expect_floor));
    if (cycles != expect_cycles)
      fail($sformatf("%0d cycles to ready, expected %0d", cycles, expect_cycles));
    check_accesses(MONITOR_ROW, original[MONITOR_ROW], -1);
    if (slow_below > 0 && late_reads == 0)
      fail("no read arrived late, so the case does not test the sampling edge");

    // monitor row restored, other rows untouched
    @(posedge clk);
    for (int row = 0; row < 16; row++)
      if (`CELLS[row] !== original[row])
        fail($sformatf("row %0d holds %h, held %h before the search", row, `CELLS[row], original[row]));

    // user write then read of row 3, registered at a falling edge and
    // accessed at the following rising edge
    word = 16'($random(seed)) ^ `CELLS[3] ^ m_dout;
    if (word == `CELLS[3] || word == m_dout)
      word = ~word;
    expect_word = (code >= threshold) ? word : `CELLS[3];
    {en, we, addr, din} = {1'b1, 1'b1, 4'd3, word};
    @(posedge clk);
    {en, we, addr, din} = {1'b1, 1'b0, 4'd3, 16'h0000};
    #0.1;
    if (`CELLS[3] !== expect_word)
      fail($sformatf("user write left row 3 at %h, expected %h", `CELLS[3], expect_word));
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

  // field re-run: per-row thresholds, the user's own copy of every row, and
  // the table that lunwl_ctrl is expected to hold
  string       kind;
  string       startup_limits;
  string       drift_limits;
  int          reruns;
  real         reset_width;
  int          rerun_cases     = 0;
  int          next_row;
  int          entries [16];
  logic [15:0] user_rows [16];
  logic [15:0] user_word;
  int          user_read_row;
  int          lost_rows;
  int          resets;
  int          rescues;
  int          reruns_done;
  logic        rescue_seen;

  always @(negedge clk)
    if (started && dut.state == dut.RESCUE)
      rescue_seen = 1'b1;

  // one hex digit a row, row 0 first; G is a row that no code writes
  function automatic bit parse_limits(input string text);
    if (text.len() != 16)
      return 1'b0;
    for (int row = 0; row < 16; row++)
      if (!((text[row] >= "0" && text[row] <= "9") || (text[row] >= "A" && text[row] <= "G")))
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic int limit_of(input string text, input int row);
    return (text[row] <= "9") ? text[row] - "0" : text[row] - "A" + 10;
  endfunction

  function automatic int entry_of(input int row_limit);
    return (row_limit > 15) ? 16 : row_limit;
  endfunction

  task automatic set_limits(input string text);
    for (int row = 0; row < 16; row++)
      limit[row] = limit_of(text, row);
`ifdef MACRO_MODEL
    apply_limits();
`endif
  endtask

  task automatic check_table(input string where);
    int highest;
    int chosen;

    highest = 0;
    for (int row = 0; row < 16; row++)
      if (entries[row] > highest)
        highest = entries[row];
    chosen = (highest >= 14) ? 15 : highest + 2;
    if (code !== 4'(chosen) || cal_fail !== (highest == 16) || cal_clip !== (highest == 14 || highest == 15)
        || cal_floor !== (highest == 0))
      fail($sformatf("%s: code %0d flags %b%b%b, the table's highest entry %0d gives code %0d",
                     where, code, cal_fail, cal_clip, cal_floor, highest, chosen));
  endtask

  // every row holds what the user last wrote there
  task automatic check_rows(input string where);
    for (int row = 0; row < 16; row++)
      if (`CELLS[row] !== user_rows[row]) begin
        lost_rows++;
        fail($sformatf("%s: row %0d holds %h, the user wrote %h", where, row, `CELLS[row], user_rows[row]));
      end
  endtask

  task automatic wait_ready(input string where);
    int edges;

    edges = 0;
    while (ready !== 1'b1 && edges < READY_LIMIT) begin
      @(negedge clk);
      edges++;
      #0.1;
    end
    if (ready !== 1'b1)
      fail($sformatf("%s: ready not asserted within %0d falling edges", where, READY_LIMIT));
  endtask

  // one user access set up after a rising edge, registered at the falling
  // edge and made at the next rising edge; a read is checked at the falling
  // edge after it
  task automatic user_access(input logic write, input int row, input logic [15:0] word);
    {en, we, addr, din} = {1'b1, write, 4'(row), word};
    @(posedge clk);
    {en, we, addr, din} = {1'b0, 1'b0, 4'd0, 16'h0000};
    if (write) begin
      user_rows[row] = written(user_rows[row], word, row);
    end else begin
      user_read_row = row;
      user_word     = user_rows[row];
    end
    @(negedge clk);
    #0.1;
    if (!write && m_dout !== user_rows[row])
      fail($sformatf("user read of row %0d gave %h, expected %h", row, m_dout, user_rows[row]));
    @(posedge clk);
  endtask

  task automatic user_traffic(input int count);
    int row;

    for (int i = 0; i < count; i++) begin
      row = {$random(seed)} % 16;
      user_access(i != count - 1 && $random(seed) % 2 == 0, row, 16'($random(seed)));
    end
  endtask

  task automatic start_up(input string text);
    assert_reset();
    code_before = 4'd15;
    set_limits(text);
    for (int row = 0; row < 16; row++) begin
      `CELLS[row]     = 16'($random(seed));
      user_rows[row] = `CELLS[row];
    end
    release_reset();
    wait_ready("start-up");
    @(posedge clk);
    for (int row = 0; row < 16; row++)
      entries[row] = entry_of(limit[MONITOR_ROW]);
    next_row      = MONITOR_ROW;
    user_read_row = MONITOR_ROW;
    check_table("start-up");
    check_rows("start-up");
  endtask

  // recal from the rising edge before the falling edge that registers it
  // until ready is back, optionally with a user access registered at the
  // same edge and a reset pulse at a given half cycle of the re-run
  task automatic rerun(input int access, input int access_row, input int phase, input real width);
    logic [15:0] word;
    logic [15:0] dout_before;
    int          row;
    logic        write;

    // a write into the row of the user's last read would change the word
    // that the re-run reads back for dout
    if (access == 1 && access_row == user_read_row)
      access_row = (access_row + 1) % 16;
    row      = next_row;
    write    = (access == 1);
    word     = 16'($random(seed));
    if (access != 0)
      {en, we, addr, din} = {1'b1, write, 4'(access_row), word};
    recal = 1'b1;
    @(negedge clk);
    #0.1;
    if (ready !== 1'b0)
      fail("ready still high after the falling edge that registered recal");
    {en, we, addr, din} = {1'b0, 1'b0, 4'd0, 16'h0000};
    if (access == 1)
      user_rows[access_row] = written(user_rows[access_row], word, access_row);
    if (access == 2) begin
      user_read_row = access_row;
      user_word     = user_rows[access_row];
    end

    // the access in flight is made at the next rising edge; dout carries a
    // read registered with recal until the re-run's own save read
    @(posedge clk);
    #0.1;
    accesses    = 0;
    recording   = 1'b1;
    rescue_seen = 1'b0;
    if (phase >= 0)
      fork
        begin
          #(phase * PERIOD / 2.0 + 0.9 - 0.1);
          rst_n = 1'b0;
          #(width);
          rst_n = 1'b1;
        end
      join_none
    @(negedge clk);
    #0.1;
    if (access == 2 && m_dout !== user_word)
      fail($sformatf("read registered with recal gave %h, expected %h", m_dout, user_word));
    dout_before = user_word;

    if (phase >= 0) begin
      #(phase * PERIOD / 2.0 + width + 1.0);
      wait_ready("reset in a re-run");
      recording = 1'b0;
      resets++;
      if (rescue_seen)
        rescues++;
      @(posedge clk);
      recal = 1'b0;
      for (int i = 0; i < 16; i++)
        entries[i] = entry_of(limit[MONITOR_ROW]);
      next_row      = MONITOR_ROW;
      user_read_row = MONITOR_ROW;
      check_table($sformatf("reset %0.1f ns after the re-run of row %0d", phase * PERIOD / 2.0, row));
      check_rows($sformatf("reset %0.1f ns after the re-run of row %0d", phase * PERIOD / 2.0, row));
      return;
    end

    wait_ready($sformatf("re-run of row %0d", row));
    recording = 1'b0;
    reruns_done++;
    entries[row] = entry_of(limit[row]);
    next_row     = (row + 1) % 16;
    check_accesses(row, user_rows[row], user_read_row);
    check_table($sformatf("re-run of row %0d", row));
    if (m_dout !== dout_before)
      fail($sformatf("dout %h after the re-run of row %0d, the user's last read gave %h", m_dout, row, dout_before));
    @(posedge clk);
    recal = 1'b0;
    check_rows($sformatf("re-run of row %0d", row));
  endtask

  task automatic run_rerun_case();
    late_reads  = 0;
    lost_rows   = 0;
    resets      = 0;
    rescues     = 0;
    reruns_done = 0;
    junk_mode   = 2;
    slow_below  = 0;
    start_up(startup_limits);
    set_limits(drift_limits);

    if (kind == "track") begin
      for (int i = 0; i < reruns; i++) begin
        user_traffic(6);
        rerun(0, 0, -1, 0.0);
      end
    end else if (kind == "collide") begin
      for (int i = 0; i < reruns; i++) begin
        user_traffic(3);
        rerun(1 + i % 2, {$random(seed)} % 16, -1, 0.0);
      end
    end else begin
      // every half cycle of a re-run, each from a fresh start-up with the
      // row counter moved on by reruns re-runs
      for (int phase = 0; phase < 2 * READY_LIMIT - 60; phase++) begin
        if (phase != 0)
          start_up(startup_limits);
        for (int i = 0; i < reruns; i++) begin
          user_traffic(2);
          rerun(0, 0, -1, 0.0);
        end
        for (int row = 0; row < 16; row++)
          user_access(1'b1, row, 16'($random(seed)));
        user_access(1'b0, {$random(seed)} % 16, 16'h0000);
        rerun(0, 0, phase, reset_width);
      end
    end

    $display("rerun %s: code=%0d fail=%0d clip=%0d floor=%0d reruns=%0d resets=%0d rescues=%0d lost_rows=%0d",
             name, code, cal_fail, cal_clip, cal_floor, reruns_done, resets, rescues, lost_rows);
  endtask

  task automatic run_rerun_file(input string path);
    string line;
    int    file;
    int    fields;
    int    count;
    int    line_number;

    file = $fopen(path, "r");
    if (file == 0) begin
      name = "setup";
      fail($sformatf("cannot open re-run case file %s", path));
      return;
    end
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      line_number++;
      if (count == 0 || line.len() == 0 || line[0] == "#" || line == "\n")
        continue;
      fields = $sscanf(line, "%s %s %s %s %s %d %f %d %d %d %d",
                       name, kind, below, startup_limits, drift_limits, reruns, reset_width,
                       expect_code, expect_fail, expect_clip, expect_floor);
      if (fields != 11 || !(kind == "track" || kind == "collide" || kind == "reset")
          || !(below == "keep" || below == "rise_only" || below == "fall_only")
          || !parse_limits(startup_limits) || !parse_limits(drift_limits)) begin
        name = $sformatf("%s line %0d", path, line_number);
        fail("garbled case line");
        continue;
      end
      rerun_cases++;
      run_rerun_case();
      if (code !== expect_code[3:0] || cal_fail !== expect_fail[0] || cal_clip !== expect_clip[0]
          || cal_floor !== expect_floor[0])
        fail($sformatf("code %0d flags %b%b%b at the end, expected %0d %0d%0d%0d", code, cal_fail, cal_clip,
                       cal_floor, expect_code, expect_fail, expect_clip, expect_floor));
    end
    $fclose(file);
    if (rerun_cases == 0) begin
      name = "setup";
      fail($sformatf("no cases in %s", path));
    end
  endtask

  // power-up: every flop unknown, rst_n low, recal low; +recal_unknown
  // leaves recal unknown for 20 ns, which the check must catch
  task automatic power_up();
    name = "power-up";
    if ($test$plusargs("recal_unknown"))
      fork
        begin
          recal = 1'bx;
          #20 recal = 1'b0;
        end
      join_none
    #2 rst_n = 1'b0;
    @(negedge clk);
    #0.1;
    started = 1'b1;
    check_known("at the first clock after power-up");
  endtask

  // case files: +cases=PATH and +reruns=PATH, one case a line, # comments
  initial begin
    string path;
    string line;
    int    file;
    int    fields;
    int    count;
    int    line_number;

    {en, we, addr, din} = 'x;
`ifdef MACRO_MODEL
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vref=%f", vref))
      $fatal(1, "lunwl_ctrl_tb: the model needs +vdd and +vref");
`endif
    power_up();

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
`ifdef MACRO_MODEL
        // The model's sense amplifiers fire within the clock's high phase or
        // not at all, so a read that ends after the falling edge is made by
        // the behavioural array alone.
        if (slow_below > 0) begin
          behavioural_only++;
          $display("case %s: behavioural array only", name);
          continue;
        end
`endif
        cases++;
        run_case();
      end
      $fclose(file);
      if (cases == 0) begin
        name = "setup";
        fail($sformatf("no cases in %s", path));
      end
    end

    if (!$value$plusargs("reruns=%s", path))
      path = "tests/cases/ctrl_rerun_cases.txt";
    run_rerun_file(path);

    if (wrapper_mismatches != 0) begin
      name = "cosim wrapper";
      fail($sformatf("out differs from the module's ports at %0d edges", wrapper_mismatches));
    end

    $display("cases = %0d", cases);
`ifdef MACRO_MODEL
    $display("behavioural_only = %0d", behavioural_only);
`endif
    $display("rerun_cases = %0d", rerun_cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "FAIL");
    $display("PASS");
    $finish;
  end

endmodule
