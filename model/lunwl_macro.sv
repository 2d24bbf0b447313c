`timescale 1ns / 1fs

module lunwl_macro #(
  parameter int  TAPS          = 42,
  parameter int  TAP_OFFSET    = 27,
  parameter int  REPLICA_CELLS = 4,
  parameter real STEP_NS       = 0.001
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  output logic [15:0] dout,
  input  logic [3:0]  code,
  input  real         vref,
  output real         vwl,
  input  real         vdd,
  input  real         vdda,
  input  real         vss
);

  // parameter tables from the block runs, in volts, amperes, farads and seconds
  localparam int POINTS = 128;
  typedef enum int {
    OFFSET, CURRENT_LEVEL, CELL_HIGH, CELL_MID, REPLICA_HIGH, REPLICA_MID, BL_HIGH, BL_MID, C_BL, C_RBL,
    FRONT_LEVEL, DROOP, WL_START, WL_RISE, RWL_START, RWL_RISE, SAE_TRANSITION, SAE_DELAY,
    SENSE_SPLIT, SENSE_RISE, SENSE_FALL, W, TABLES
  } table_t;

  real tables [TABLES][POINTS];
  bit  given [TABLES][POINTS];
  int  current_points, front_points;

  logic [15:0] memory [16];

  // minimum writing level of each cell for taking a 1 and for taking a 0, one
  // half cell each; W unless a testbench gives a die's spread or drift
  real w_one  [256];
  real w_zero [256];

  // state of the last access, for the testbench
  real level, top, wl, rwl, bl, rbl, split;
  real t_trip, t_sae;

  function automatic int find(input string name);
    for (int id = 0; id < TABLES; id++)
      if (name == lower(table_t'(id)))
        return id;
    return -1;
  endfunction

  function automatic string lower(input table_t id);
    string name, result;
    byte   c;
    name = id.name();
    result = "";
    for (int i = 0; i < name.len(); i++) begin
      c = name[i];
      result = $sformatf("%0s%c", result, (c >= "A" && c <= "Z") ? c + 8'd32 : c);
    end
    return result;
  endfunction

  // entries a table must hold: the grids set the length of their tables
  function automatic int length(input int id);
    case (id)
      OFFSET:                                                     return 16;
      CURRENT_LEVEL, CELL_HIGH, CELL_MID, REPLICA_HIGH, REPLICA_MID: return current_points;
      FRONT_LEVEL, DROOP, WL_START, WL_RISE, RWL_START, RWL_RISE:  return front_points;
      SAE_TRANSITION, SAE_DELAY, SENSE_SPLIT, SENSE_RISE, SENSE_FALL: return 2;
      default:                                                    return 1;
    endcase
  endfunction

  // parameter file, one "name index value" a line
  task automatic load(input string path);
    int          file, count, index, line, id;
    real         value;
    logic [255:0] name;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "lunwl_macro: can't open %0s", path);
    line = 0;
    forever begin
      count = $fscanf(file, "%s %d %f\n", name, index, value);
      if (count == -1)
        break;
      line++;
      if (count != 3 || $isunknown(index) || index < 0 || index >= POINTS)
        $fatal(1, "lunwl_macro: %0s line %0d is not 'name index value'", path, line);
      id = find($sformatf("%0s", name));
      if (id < 0)
        $fatal(1, "lunwl_macro: %0s line %0d, unknown parameter %0s", path, line, name);
      if (given[id][index])
        $fatal(1, "lunwl_macro: %0s line %0d repeats %0s %0d", path, line, name, index);
      tables[id][index] = value;
      given[id][index] = 1'b1;
    end
    $fclose(file);

    current_points = 0;
    while (current_points < POINTS && given[CURRENT_LEVEL][current_points])
      current_points++;
    front_points = 0;
    while (front_points < POINTS && given[FRONT_LEVEL][front_points])
      front_points++;
    if (current_points < 2 || front_points < 2)
      $fatal(1, "lunwl_macro: %0s has fewer than two points in a grid", path);
    for (int id = 0; id < TABLES; id++)
      for (int i = 0; i < POINTS; i++)
        if (given[id][i] != (i < length(id)))
          $fatal(1, "lunwl_macro: %0s %0s %0s %0d", path, given[id][i] ? "has a stray" : "lacks", lower(table_t'(id)), i);
    for (int i = 1; i < current_points; i++)
      if (!(tables[CURRENT_LEVEL][i] > tables[CURRENT_LEVEL][i - 1]))
        $fatal(1, "lunwl_macro: %0s current_level does not rise", path);
    for (int i = 1; i < front_points; i++)
      if (!(tables[FRONT_LEVEL][i] > tables[FRONT_LEVEL][i - 1]))
        $fatal(1, "lunwl_macro: %0s front_level does not rise", path);
    if (!(tables[BL_HIGH][0] > tables[BL_MID][0]) || !(tables[C_BL][0] > 0.0) || !(tables[C_RBL][0] > 0.0)
        || !(tables[SENSE_SPLIT][0] > 0.0) || !(tables[SENSE_SPLIT][1] > tables[SENSE_SPLIT][0])
        || !(tables[SAE_TRANSITION][1] > tables[SAE_TRANSITION][0]))
      $fatal(1, "lunwl_macro: %0s holds an impossible value", path);
  endtask

  // y against x, linear between the points and extended past the ends; the
  // segment is the first whose upper end is at or above x, found by bisection
  function automatic real interpolate(input real x, input int xs, input int ys, input int count);
    int i, last, middle;
    i = 0;
    last = count - 2;
    while (i < last) begin
      middle = (i + last) / 2;
      if (x > tables[xs][middle + 1])
        i = middle + 1;
      else
        last = middle;
    end
    return tables[ys][i] + (tables[ys][i + 1] - tables[ys][i]) * (x - tables[xs][i]) / (tables[xs][i + 1] - tables[xs][i]);
  endfunction

  function automatic real front(input real v, input int ys);
    return interpolate(v, FRONT_LEVEL, ys, front_points);
  endfunction

  // read current at word-line level v_wl, linear in the bit line between its two sweeps
  function automatic real read_current(input real v_wl, input real v_bl, input bit replica);
    real high, mid;
    high = interpolate(v_wl, CURRENT_LEVEL, replica ? REPLICA_HIGH : CELL_HIGH, current_points);
    mid  = interpolate(v_wl, CURRENT_LEVEL, replica ? REPLICA_MID : CELL_MID, current_points);
    return mid + (high - mid) * (v_bl - tables[BL_MID][0]) / (tables[BL_HIGH][0] - tables[BL_MID][0]);
  endfunction

  // sense and dout delay against the split, linear in its logarithm
  function automatic real sense_delay(input real v_split, input logic rising);
    real x0, x1, y0, y1;
    x0 = $ln(tables[SENSE_SPLIT][0]);
    x1 = $ln(tables[SENSE_SPLIT][1]);
    y0 = tables[rising ? SENSE_RISE : SENSE_FALL][0];
    y1 = tables[rising ? SENSE_RISE : SENSE_FALL][1];
    return y0 + (y1 - y0) * ($ln(v_split) - x0) / (x1 - x0);
  endfunction

  function automatic real ramp(input real t, input real start, input real rise, input real final_level);
    if (t <= start)
      return 0.0;
    if (t >= start + rise)
      return final_level;
    return final_level * (t - start) / rise;
  endfunction

  function automatic real code_level(input logic [3:0] k);
    return vref * (TAP_OFFSET + k) / TAPS + tables[OFFSET][k];
  endfunction

  // word-line level of an access at code k, after the droop
  function automatic real access_level(input logic [3:0] k);
    real settled;
    settled = code_level(k);
    return settled - front(settled, DROOP);
  endfunction

  task automatic set_minimum_writing_level(input int row, input int column, input real one, input real zero);
    w_one[16 * row + column]  = one;
    w_zero[16 * row + column] = zero;
  endtask

  initial begin
    string path;
    int    seed;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "lunwl_macro: no +model_params=FILE");
    load(path);
    foreach (w_one[i]) begin
      w_one[i]  = tables[W][0];
      w_zero[i] = tables[W][0];
    end

    // seeded power-up state of the array
    if (!$value$plusargs("model_seed=%d", seed))
      seed = 1;
    foreach (memory[row])
      memory[row] = $random(seed);
  end

  // the output latches power up unknown and are cleared by rst_n
  initial begin
    dout = 16'hxxxx;
    wl   = 0.0;
    rwl  = 0.0;
  end

  always @(code or vref)
    if (!(wl > 0.0))
      vwl = code_level(code);

  always @(rst_n)
    if (rst_n === 1'b0)
      dout <= 16'h0000;

  // access, from the latches that close at the rising edge
  always @(posedge clk) begin : access
    logic        read, write;
    logic [3:0]  row;
    logic [15:0] data;
    real         t, transition;
    real         wl_start, wl_rise, rwl_start, rwl_rise;
    bit          tripped;

    read  = rst_n && en && !we;
    write = rst_n && en && we;
    row   = addr;
    data  = din;

    if (read || write) begin
      level = code_level(code);
      top   = access_level(code);
      vwl   = top;

      // a write lands only where the word line reaches the cell's minimum writing level
      if (write)
        for (int i = 0; i < 16; i++)
          if (data[i] != memory[row][i] && top >= (data[i] ? w_one[16 * row + i] : w_zero[16 * row + i]))
            memory[row][i] = data[i];
    end

    if (read) begin
      bl      = vdda;
      rbl     = vdda;
      t       = 0.0;
      tripped = 1'b0;
      t_sae   = 0.0;

      wl_start  = 1e9 * front(level, WL_START);
      wl_rise   = 1e9 * front(level, WL_RISE);
      rwl_start = 1e9 * front(level, RWL_START);
      rwl_rise  = 1e9 * front(level, RWL_RISE);

      // word lines rise; the replica bit line falls to the trip at half supply, and the
      // data bit line goes on falling until sae
      while (clk && (!tripped || t < t_sae)) begin
        #(STEP_NS);
        t   = t + STEP_NS;
        wl  = ramp(t, wl_start, wl_rise, top);
        rwl = ramp(t, rwl_start, rwl_rise, top);
        bl  = bl - 1e-9 * STEP_NS * read_current(wl, bl, 1'b0) / tables[C_BL][0];
        rbl = rbl - 1e-9 * STEP_NS * REPLICA_CELLS * read_current(rwl, rbl, 1'b1) / tables[C_RBL][0];
        if (!tripped && rbl <= vdd / 2) begin
          tripped    = 1'b1;
          t_trip     = t;
          transition = vdd * tables[C_RBL][0] / (REPLICA_CELLS * read_current(rwl, rbl, 1'b1));
          t_sae      = t + 1e9 * interpolate(transition, SAE_TRANSITION, SAE_DELAY, 2);
        end
      end

      // sense amplifiers and dout latches; a read cut off by the falling clock leaves dout
      if (tripped && t >= t_sae) begin
        split = vdda - bl;
        for (int i = 0; i < 16; i++)
          if (memory[row][i] !== dout[i])
            dout[i] <= #(1e9 * sense_delay(split, memory[row][i])) memory[row][i];
      end
    end
  end

  always @(negedge clk) begin
    wl  = 0.0;
    rwl = 0.0;
    vwl = code_level(code);
  end

endmodule
