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

  input  logic [15:0] m_dout,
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

  typedef enum logic [2:0] {
    START,
    SAVE,
    SETTLE,
    PROBE,
    TRIM,
    RESTORE,
    DONE
  } state_t;

  localparam logic [3:0] TOP_CODE    = 4'd15;
  localparam logic [3:0] MONITOR_ROW = 4'd15;
  localparam logic [2:0] RESTORE_OP  = 3'd6;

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
  logic [3:0] probe_code;
  logic       probe_again;
  logic [3:0] chosen;

  // each read is checked one cycle late, at the end of the write that follows
  // it, because the output latches hold the word until the next read and a
  // slow read at a low code must not count as a failed write
  assign sample     = (state == PROBE) && operation[0] == 1'b0 && operation != 3'd0;
  assign sample_ok  = (m_dout == expected);
  assign pass       = !mismatch && sample_ok;
  assign found_next = found || pass;
  assign upper_next = pass ? code : upper;
  assign lower_next = pass ? lower : code + 4'd1;
  assign probe_code = midpoint(lower_next, upper_next);

  // a fifth probe tests code 15 when none of the first four passed
  assign probe_again = (probe < 3'd3) || (probe == 3'd3 && !found_next);

  assign chosen = (!found_next || upper_next >= 4'd14) ? TOP_CODE : upper_next + 4'd2;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= START;
      row       <= MONITOR_ROW;
      operation <= 3'd0;
      settle    <= 3'd0;
      probe     <= 3'd0;
      lower     <= 4'd0;
      upper     <= TOP_CODE;
      found     <= 1'b0;
      mismatch  <= 1'b0;
      saved     <= 16'h0000;
      code      <= TOP_CODE;
      ready     <= 1'b0;
      cal_fail  <= 1'b0;
      cal_clip  <= 1'b0;
      cal_floor <= 1'b0;
      m_en      <= 1'b0;
      m_we      <= 1'b0;
      m_addr    <= MONITOR_ROW;
      m_din     <= 16'h0000;
    end else begin
      case (state)

        // save read at the reset code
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
              code   <= probe_code;
              settle <= settle_after(code, probe_code);
              probe  <= probe + 3'd1;
              state  <= SETTLE;
            end else begin
              code      <= chosen;
              settle    <= settle_after(code, chosen);
              cal_fail  <= !found_next;
              cal_clip  <= found_next && upper_next >= 4'd14;
              cal_floor <= found_next && upper_next == 4'd0;
              state     <= TRIM;
            end
          end
        end

        // settle at the chosen code and restore the monitor row once more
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

        RESTORE: begin
          m_en  <= 1'b0;
          ready <= 1'b1;
          state <= DONE;
        end

        // user port, registered into the macro port
        default: begin
          m_en   <= en;
          m_we   <= we;
          m_addr <= addr;
          m_din  <= din;
        end

      endcase
    end
  end

endmodule
