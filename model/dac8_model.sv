// dac8 behavioural model

module dac8_model #(
  parameter int SETS = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rtc_en,
  input  logic       pd,
  input  logic [7:0] code,
  output real        vout [SETS],
  output real        vout_average [SETS],
  output int         cycles
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int RING = 16;
  localparam int BIN_WIDTH = 4;
  localparam int CELLS = RING + BIN_WIDTH;
  localparam int P = 0;
  localparam int N = 1;

  logic [RING-1:0]      unary;
  logic [BIN_WIDTH-1:0] bin;

  // Selection from the encoder's own RTL
  rtc_encoder #(.RING(RING), .BIN_WIDTH(BIN_WIDTH)) encoder (
    .clk(clk), .rst_n(rst_n), .rtc_en(rtc_en), .pd(pd), .code(code), .unary(unary), .bin(bin)
  );

  // Every parameter has one value for each set, so that one run of the encoder can serve
  // several mismatch draws.

  // Load of each side as a Norton source, and the voltage at which the cells were held
  real hold_voltage [SETS];
  real load_voltage [SETS][2];
  real load_conductance [SETS][2];
  real capacitance [SETS][2];

  // Cell k on side s draws current + conductance (V - hold_voltage)
  real current [SETS][CELLS][2];
  real conductance [SETS][CELLS][2];
  int  high_side [SETS][CELLS];

  // Latency L of both sides from the falling clock edge. Cell k switches its skew s_k
  // later and adds its glitch area, on or off, to the cycle in which it switches.
  real latency [SETS];
  real latest [SETS];
  real skew [SETS][CELLS];
  real area_on [SETS][CELLS];
  real area_off [SETS][CELLS];

  // Sums over the cells on each side, G_L V_L - sum (I_k - g_k V0) and G_L + sum g_k.
  // The load and the unary cells are kept from cycle to cycle, and each unary cell that
  // switches moves them by its change from low to high. The binary cells add a table
  // entry for their word, because they switch in most cycles.
  real numerator [SETS][2];
  real total [SETS][2];
  real rise_numerator [SETS][CELLS][2];
  real rise_total [SETS][CELLS][2];
  real word_numerator [SETS][2**BIN_WIDTH][2];
  real word_total [SETS][2**BIN_WIDTH][2];

  // Read the parameter file
  int    file;
  string path;

  task automatic read_value(input string name, output real value);
    string found;
    int    count;
    count = $fscanf(file, " %s %g", found, value);
    if (count != 2)
      $fatal(1, "dac8_model: %s ends or is garbled where %s is expected", path, name);
    if (found != name)
      $fatal(1, "dac8_model: %s holds %s where %s is expected", path, found, name);
  endtask

  initial begin
    real   number;
    string extra;
    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "dac8_model: no parameter file (+parameters=FILE)");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "dac8_model: cannot open %s", path);
    for (int set = 0; set < SETS; set++) begin
      read_value("set", number);
      if (number != set)
        $fatal(1, "dac8_model: %s holds set %g where set %0d is expected", path, number, set);
      read_value("hold_voltage", hold_voltage[set]);
      read_value("load_voltage_p", load_voltage[set][P]);
      read_value("load_conductance_p", load_conductance[set][P]);
      read_value("capacitance_p", capacitance[set][P]);
      read_value("load_voltage_n", load_voltage[set][N]);
      read_value("load_conductance_n", load_conductance[set][N]);
      read_value("capacitance_n", capacitance[set][N]);
      read_value("latency", latency[set]);
      for (int k = 0; k < CELLS; k++) begin
        read_value($sformatf("high_side_%0d", k), number);
        if (number != 0.0 && number != 1.0)
          $fatal(1, "dac8_model: high_side_%0d is %g, not 0 (P) or 1 (N)", k, number);
        high_side[set][k] = int'(number);
        read_value($sformatf("current_p_%0d", k), current[set][k][P]);
        read_value($sformatf("conductance_p_%0d", k), conductance[set][k][P]);
        read_value($sformatf("current_n_%0d", k), current[set][k][N]);
        read_value($sformatf("conductance_n_%0d", k), conductance[set][k][N]);
        read_value($sformatf("skew_%0d", k), skew[set][k]);
        read_value($sformatf("area_on_%0d", k), area_on[set][k]);
        read_value($sformatf("area_off_%0d", k), area_off[set][k]);
      end
      for (int s = 0; s < 2; s++)
        if (!(load_conductance[set][s] > 0.0 && capacitance[set][s] > 0.0))
          $fatal(1, "dac8_model: set %0d side %0d has load conductance %g and capacitance %g",
                 set, s, load_conductance[set][s], capacitance[set][s]);
      if (latency[set] < 0.0)
        $fatal(1, "dac8_model: set %0d has latency %g", set, latency[set]);
      latest[set] = latency[set];
      for (int k = 0; k < CELLS; k++) begin
        if (latency[set] + skew[set][k] < 0.0)
          $fatal(1, "dac8_model: set %0d cell %0d switches before the edge (skew %g)", set, k, skew[set][k]);
        if (latency[set] + skew[set][k] > latest[set])
          latest[set] = latency[set] + skew[set][k];
      end
    end
    if ($fscanf(file, " %s", extra) == 1)
      $fatal(1, "dac8_model: %s holds %s after %0d parameter set(s)", path, extra, SETS);
    $fclose(file);

    for (int set = 0; set < SETS; set++)
      for (int s = 0; s < 2; s++) begin
        for (int k = 0; k < CELLS; k++) begin
          number = s == high_side[set][k] ? 1.0 : -1.0;
          rise_numerator[set][k][s] = -number * (current[set][k][s] - conductance[set][k][s] * hold_voltage[set]);
          rise_total[set][k][s] = number * conductance[set][k][s];
        end
        for (int word = 0; word < 2 ** BIN_WIDTH; word++) begin
          word_numerator[set][word][s] = 0.0;
          word_total[set][word][s] = 0.0;
          for (int k = RING; k < CELLS; k++)
            if ((word[k - RING] ? high_side[set][k] : 1 - high_side[set][k]) == s) begin
              word_numerator[set][word][s] -= current[set][k][s] - conductance[set][k][s] * hold_voltage[set];
              word_total[set][word][s] += conductance[set][k][s];
            end
        end
      end
  end

  // Each side follows V(t) = target + (origin - target) exp(-(t - start) / tau) from the
  // latency after its last update on, and its integral from a to b is
  // target (b - a) + tau (V(a) - V(b)). The integral over the latency at the start of a
  // cycle, still on the path before, is known at the edge and kept as head.
  real target [SETS][2];
  real origin [SETS][2];
  real tau [SETS][2];
  real head [SETS][2];

  // A cell k that switches moves VOUT by its step dV_k, and because it starts s_k after
  // the sides and has settled long before the next edge, its cycle loses dV_k s_k. The
  // areas of the cells that switch at an edge are kept until that cycle ends.
  real switching_area [SETS];

  // Update the drivers at the falling edge. PD is read there too: because the bias turns
  // off at once, a cycle that ends with PD high carries no cell current throughout, and
  // both sides leave that edge from rest at their load voltages. The wake-up transient of
  // the bias is not modelled.
  logic [CELLS-1:0] data;
  logic [CELLS-1:0] last_data;
  logic [CELLS-1:0] changed;
  real              last_edge;

  initial
    cycles = 0;

  always @(negedge clk) begin
    real now;
    real span;
    real area;
    real at_now;
    real piece;
    real level;
    real time_constant;
    real from;
    real delay;
    real sign;
    real conductance_sum [2];
    real step;
    int  word;

    // Read the drivers' new data
    now = $realtime * 1e-9;
    span = now - last_edge;
    data = {bin, unary};
    word = bin;
    if ($isunknown(data))
      $fatal(1, "dac8_model: unknown driver data %b at %0t", data, $realtime);
    if ($isunknown(pd))
      $fatal(1, "dac8_model: unknown PD at %0t", $realtime);

    // Set up the sums at the first edge with every unary cell low, then move those that switch
    if (cycles == 0) begin
      for (int set = 0; set < SETS; set++)
        for (int s = 0; s < 2; s++) begin
          numerator[set][s] = load_conductance[set][s] * load_voltage[set][s];
          total[set][s] = load_conductance[set][s];
          for (int k = 0; k < RING; k++)
            if (high_side[set][k] != s) begin
              numerator[set][s] -= current[set][k][s] - conductance[set][k][s] * hold_voltage[set];
              total[set][s] += conductance[set][k][s];
            end
        end
      last_data = '0;
    end
    changed = data ^ last_data;
    for (int k = 0; k < RING; k++)
      if (changed[k]) begin
        sign = data[k] ? 1.0 : -1.0;
        for (int set = 0; set < SETS; set++) begin
          numerator[set][P] += sign * rise_numerator[set][k][P];
          numerator[set][N] += sign * rise_numerator[set][k][N];
          total[set][P] += sign * rise_total[set][k][P];
          total[set][N] += sign * rise_total[set][k][N];
        end
      end

    for (int set = 0; set < SETS; set++) begin
      delay = latency[set];
      if (cycles > 0 && span <= latest[set])
        $fatal(1, "dac8_model: clock period %g s is not longer than the latest switching %g s", span, latest[set]);

      // Glitch areas and skews of the cells that switched at the start of the cycle
      area = switching_area[set];
      for (int s = 0; s < 2; s++) begin
        level = target[set][s];
        time_constant = tau[set][s];

        // Integrate the cycle that ends here and find where this path stands after the latency
        if (cycles > 0) begin
          from = origin[set][s];
          at_now = level + (from - level) * $exp(-(span - delay) / time_constant);
          piece = head[set][s] + level * (span - delay) + time_constant * (from - at_now);
          area += s == P ? piece : -piece;
          from = level + (at_now - level) * $exp(-delay / time_constant);
          head[set][s] = level * delay + time_constant * (at_now - from);
          origin[set][s] = from;
        end

        // Head for the new settled level, or start there at the first edge
        conductance_sum[s] = total[set][s] + word_total[set][word][s];
        level = (numerator[set][s] + word_numerator[set][word][s]) / conductance_sum[s];
        target[set][s] = level;
        tau[set][s] = capacitance[set][s] / conductance_sum[s];
        if (cycles == 0) begin
          origin[set][s] = level;
          head[set][s] = level * delay;
        end

        // Rest at the load voltage in power-down
        if (pd) begin
          origin[set][s] = load_voltage[set][s];
          head[set][s] = load_voltage[set][s] * delay;
        end
      end

      // Glitch area less dV_k s_k of each cell that switches now, none at the first edge
      // or in power-down
      switching_area[set] = 0.0;
      for (int k = 0; k < CELLS; k++)
        if (cycles > 0 && changed[k] && !pd) begin
          sign = data[k] ? 1.0 : -1.0;
          step = sign * (rise_numerator[set][k][P] / conductance_sum[P] - rise_numerator[set][k][N] / conductance_sum[N]);
          switching_area[set] += (data[k] ? area_on[set][k] : area_off[set][k]) - step * skew[set][k];
        end

      // Average and settled VOUT = V_P - V_N, both 0 in power-down
      if (cycles > 0)
        vout_average[set] = pd ? 0.0 : area / span;
      vout[set] = pd ? 0.0 : target[set][P] - target[set][N];
    end

    last_data = data;
    last_edge = now;
    cycles++;
  end

endmodule
