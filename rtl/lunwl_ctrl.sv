`timescale 1ns / 10ps

// maximum word-line voltage margin (MWLV) search after "6T CMOS SRAM Stability
// in Nanoelectronic Era: From Metrics to Built-in Monitoring", 3.2.2.1 and 4.2
module lunwl_ctrl (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        en,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic        recal,

  input  logic [15:0] m_dout,
  output logic        m_rst_n,
  output logic        m_en,
  output logic        m_we,
  output logic [3:0]  m_addr,
  output logic [15:0] m_din,

  output logic [3:0]  code,
  output logic        ready,
  output logic        cal_fail,
  output logic        cal_clip,
  output logic        cal_floor
);

  typedef enum logic [3:0] {
    START,
    SAVE,
    SETTLE,
    PROBE,
    TRIM,
    RESTORE,
    DONE,
    REREAD,
    RESCUE,
    WRITEBACK
  } state_t;

  localparam logic [3:0] TOP_CODE    = 4'd15;
  localparam logic [3:0] MONITOR_ROW = 4'd15;
  localparam logic [2:0] RESTORE_OP  = 3'd6;
  localparam logic [4:0] NO_WRITE    = 5'd16;

  state_t      state;
  logic [3:0]  row;
  // The monitor's column counter counts the accesses of a probe (0 to 6),
  // because one access covers all 16 columns and there is no column address.
  logic [2:0]  operation;
  logic [2:0]  settle;
  logic [2:0]  probe;
  logic [3:0]  lower;
  logic [3:0]  upper;
  logic        found;
  logic        mismatch;
  logic [15:0] saved;

  // field re-run
  logic        rerun;
  logic        dirty;
  logic        armed;
  logic [3:0]  previous_code;
  logic [3:0]  read_row;
  logic        hold;
  logic        restart;
  logic [1:0]  reset_sync;

  // lowest writing code of each row, NO_WRITE when code 15 failed too
  logic [4:0]  lowest [16];

  // settle cycles after a code step, less the one the step is made in. The
  // pass device only sources current, so a large upward step slews on the
  // OTA's output and needs the longest wait.
  localparam logic [2:0] SETTLE_SMALL = 3'd2;
  localparam logic [2:0] SETTLE_LARGE = 3'd3;
  localparam logic [2:0] SETTLE_RISE  = 3'd6;

  function automatic logic [2:0] settle_after(input logic [3:0] from, input logic [3:0] to);
    logic [3:0] step;
    step = (from > to) ? from - to : to - from;
    if (step < 4'd4)
      return SETTLE_SMALL;
    return (to > from) ? SETTLE_RISE : SETTLE_LARGE;
  endfunction

  function automatic logic [3:0] midpoint(input logic [3:0] low, input logic [3:0] high);
    return 4'(({1'b0, low} + {1'b0, high}) >> 1);
  endfunction

  // reset gating
  // While hold is set (from the save read of a re-run to its last restore)
  // and recal is still high, rst_n reaches neither the registers nor the
  // macro. The FSM sees it through reset_sync, writes the saved word back and
  // drops hold, and the reset then takes effect. No register can tell a
  // re-run from its power-up state, so the deferral is also gated by recal,
  // which must be low at power-up. Release is still straight from rst_n, so
  // the start-up search keeps its cycle count.
  logic core_rst_n;
  logic hold_rst_n;
  logic reset_request;

  assign core_rst_n    = (rst_n | (hold & recal)) & ~restart;
  assign hold_rst_n    = rst_n | recal;
  assign m_rst_n       = core_rst_n;
  assign reset_request = ~reset_sync[1];

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  // row checkerboard and the data of each probe access
  logic [15:0] pattern;
  logic [15:0] expected;
  logic [15:0] next_data;
  logic [2:0]  next_operation;

  assign pattern        = row[0] ? 16'hAAAA : 16'h5555;
  assign expected       = (operation == 3'd4) ? ~pattern : pattern;
  assign next_operation = operation + 3'd1;

  always_comb begin
    case (next_operation)
      3'd2:       next_data = ~pattern;
      RESTORE_OP: next_data = saved;
      default:    next_data = pattern;
    endcase
  end

  // read-back check and search step at the end of a probe
  logic       sample;
  logic       sample_ok;
  logic       pass;
  logic       found_next;
  logic [3:0] lower_next;
  logic [3:0] upper_next;
  logic       probe_again;
  logic [4:0] entry;
  logic [4:0] highest;

  // each read is checked one cycle late, at the end of the write that follows
  // it, because the output latches hold the word until the next read and a
  // slow read at a low code must not count as a failed write
  assign sample     = (state == PROBE) && operation[0] == 1'b0 && operation != 3'd0;
  assign sample_ok  = (m_dout == expected);
  assign pass       = !mismatch && sample_ok;

  // The other rows' highest entry is registered. The table and the row
  // counter stay put for the whole of a re-run.
  // The maximum is taken as a tree of four levels; a chain of 15
  // comparisons missed the cycle at the slow corner.
  logic [4:0]       others_max;
  logic [4:0]       others_highest;
  logic [15:0][4:0] others;
  logic [7:0][4:0]  pairs;
  logic [3:0][4:0]  quads;
  logic [1:0][4:0]  halves;

  function automatic logic [4:0] larger(input logic [4:0] a, input logic [4:0] b);
    return (a > b) ? a : b;
  endfunction

  always_comb begin
    for (int i = 0; i < 16; i++)
      others[i] = (4'(i) == row) ? 5'd0 : lowest[i];
    for (int i = 0; i < 8; i++)
      pairs[i] = larger(others[2*i], others[2*i+1]);
    for (int i = 0; i < 4; i++)
      quads[i] = larger(pairs[2*i], pairs[2*i+1]);
    for (int i = 0; i < 2; i++)
      halves[i] = larger(quads[2*i], quads[2*i+1]);
  end

  assign others_max = larger(halves[0], halves[1]);

  always_ff @(negedge clk)
    others_highest <= others_max;

  // search step at the end of a probe
  typedef struct packed {
    logic       found;
    logic [3:0] lower;
    logic [3:0] upper;
    logic       again;
    logic [4:0] entry;
    logic [4:0] highest;
    logic [3:0] code;
    logic [2:0] settle;
  } outcome_t;

  // A fifth probe tests code 15 when none of the first four passed. The code
  // follows the highest entry of the table, and the flags describe that
  // entry after a re-run as they describe row 15 after start-up: cal_fail
  // when some row failed at code 15 too, cal_clip when the highest entry is
  // 14 or 15, cal_floor when every row wrote at code 0.
  function automatic outcome_t outcome(input logic passed, input logic found_now,
                                       input logic [3:0] code_now, input logic [3:0] lower_now,
                                       input logic [3:0] upper_now, input logic [2:0] probe_now,
                                       input logic rerun_now, input logic [4:0] others);
    outcome_t next;
    next.found   = found_now || passed;
    next.upper   = passed ? code_now : upper_now;
    next.lower   = passed ? lower_now : code_now + 4'd1;
    next.again   = (probe_now < 3'd3) || (probe_now == 3'd3 && !next.found);
    next.entry   = next.found ? {1'b0, next.upper} : NO_WRITE;
    next.highest = (rerun_now && others > next.entry) ? others : next.entry;
    if (next.again)
      next.code = midpoint(next.lower, next.upper);
    else
      next.code = (next.highest >= 5'd14) ? TOP_CODE : 4'(next.highest + 5'd2);
    next.settle  = settle_after(code_now, next.code);
    return next;
  endfunction

  // Both outcomes are prepared from registers alone, so that the read-back
  // meets only a multiplexer on its way to the registers.
  outcome_t if_pass;
  outcome_t if_fail;
  outcome_t next;

  assign if_pass = outcome(1'b1, found, code, lower, upper, probe, rerun, others_highest);
  assign if_fail = outcome(1'b0, found, code, lower, upper, probe, rerun, others_highest);
  assign next    = pass ? if_pass : if_fail;

  assign found_next  = next.found;
  assign lower_next  = next.lower;
  assign upper_next  = next.upper;
  assign probe_again = next.again;
  assign entry       = next.entry;
  assign highest     = next.highest;

  // reset request while probe data are in the row under test
  logic rescue;
  logic drop_hold;

  assign rescue    = hold && reset_request && state != RESCUE && state != WRITEBACK;
  assign drop_hold = (rescue && !dirty) || state == WRITEBACK;

  always_ff @(negedge clk or negedge hold_rst_n)
    if (!hold_rst_n)
      hold <= 1'b0;
    else if (drop_hold || state == RESTORE)
      hold <= 1'b0;
    else if (state == START && rerun)
      hold <= 1'b1;

  // a reset that arrived during the deferral and has already ended is
  // applied here, for one cycle, to the registers and the macro alike
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      restart <= 1'b0;
    else
      restart <= drop_hold;

  always_ff @(negedge clk)
    if (state == PROBE && operation == RESTORE_OP && !probe_again)
      for (int i = 0; i < 16; i++)
        if (!rerun || 4'(i) == row)
          lowest[i] <= entry;

  always_ff @(negedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      state         <= START;
      row           <= MONITOR_ROW;
      operation     <= 3'd0;
      settle        <= 3'd0;
      probe         <= 3'd0;
      lower         <= 4'd0;
      upper         <= TOP_CODE;
      found         <= 1'b0;
      mismatch      <= 1'b0;
      saved         <= 16'h0000;
      rerun         <= 1'b0;
      dirty         <= 1'b0;
      armed         <= 1'b0;
      previous_code <= TOP_CODE;
      read_row      <= MONITOR_ROW;
      code          <= TOP_CODE;
      ready         <= 1'b0;
      cal_fail      <= 1'b0;
      cal_clip      <= 1'b0;
      cal_floor     <= 1'b0;
      m_en          <= 1'b0;
      m_we          <= 1'b0;
      m_addr        <= MONITOR_ROW;
      m_din         <= 16'h0000;
    end else begin
      if (!recal)
        armed <= 1'b1;

      if (rescue) begin
        // the access launched at the last edge has completed; go back to the
        // code in use before the re-run, which wrote this row, and restore it
        m_en <= 1'b0;
        if (dirty) begin
          code   <= previous_code;
          settle <= settle_after(code, previous_code);
          state  <= RESCUE;
        end
      end else begin
        case (state)

          // save read at the reset code, or at the code in use for a re-run
          START: begin
            m_en   <= 1'b1;
            m_we   <= 1'b0;
            m_addr <= row;
            state  <= SAVE;
          end

          SAVE: begin
            m_en   <= 1'b0;
            code   <= midpoint(lower, upper);
            settle <= settle_after(code, midpoint(lower, upper));
            state  <= SETTLE;
          end

          // wait for vwl, then start the probe with a checkerboard write
          SETTLE: begin
            if (settle != 3'd0) begin
              settle <= settle - 3'd1;
            end else begin
              // save read, still held by the output latches
              if (probe == 3'd0)
                saved <= m_dout;
              if (rerun)
                dirty <= 1'b1;
              m_en      <= 1'b1;
              m_we      <= 1'b1;
              m_din     <= pattern;
              operation <= 3'd0;
              mismatch  <= 1'b0;
              state     <= PROBE;
            end
          end

          // write, read, write inverse, read, write, read, restore
          PROBE: begin
            if (sample && !sample_ok)
              mismatch <= 1'b1;

            if (operation != RESTORE_OP) begin
              m_we      <= ~next_operation[0];
              if (!next_operation[0])
                m_din <= next_data;
              operation <= next_operation;
            end else begin
              m_en  <= 1'b0;
              found <= found_next;
              lower <= lower_next;
              upper <= upper_next;
              if (probe_again) begin
                code   <= next.code;
                settle <= next.settle;
                probe  <= probe + 3'd1;
                state  <= SETTLE;
              end else begin
                code      <= next.code;
                settle    <= next.settle;
                cal_fail  <= highest == NO_WRITE;
                cal_clip  <= highest == 5'd14 || highest == 5'd15;
                cal_floor <= highest == 5'd0;
                state     <= TRIM;
              end
            end
          end

          // settle at the chosen code and restore the row once more
          TRIM: begin
            if (settle != 3'd0) begin
              settle <= settle - 3'd1;
            end else begin
              m_en  <= 1'b1;
              m_we  <= 1'b1;
              m_din <= saved;
              state <= RESTORE;
            end
          end

          // a re-run's reads have overwritten dout, so the row of the
          // user's last read is read again before ready rises
          RESTORE: begin
            dirty <= 1'b0;
            if (rerun) begin
              m_we   <= 1'b0;
              m_addr <= read_row;
              state  <= REREAD;
            end else begin
              m_en  <= 1'b0;
              ready <= 1'b1;
              state <= DONE;
            end
          end

          REREAD: begin
            m_en  <= 1'b0;
            ready <= 1'b1;
            rerun <= 1'b0;
            row   <= row + 4'd1;
            state <= DONE;
          end

          RESCUE: begin
            if (settle != 3'd0) begin
              settle <= settle - 3'd1;
            end else begin
              m_en   <= 1'b1;
              m_we   <= 1'b1;
              m_addr <= row;
              m_din  <= saved;
              state  <= WRITEBACK;
            end
          end

          // hold drops here, and the reset takes effect after this edge
          WRITEBACK: begin
            m_en  <= 1'b0;
            dirty <= 1'b0;
          end

          // user port, registered into the macro port; the access registered
          // together with recal is still made
          default: begin
            m_en   <= en;
            m_we   <= we;
            m_addr <= addr;
            m_din  <= din;
            if (en && !we)
              read_row <= addr;
            if (recal && armed) begin
              armed         <= 1'b0;
              ready         <= 1'b0;
              rerun         <= 1'b1;
              previous_code <= code;
              probe         <= 3'd0;
              lower         <= 4'd0;
              upper         <= TOP_CODE;
              found         <= 1'b0;
              state         <= START;
            end
          end

        endcase
      end
    end
  end

endmodule
