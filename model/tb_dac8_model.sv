// dac8 model testbench

module tb_dac8_model #(
  parameter int SETS = 1
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       rtc_en = 1'b0;
  logic       pd = 1'b0;
  logic [7:0] code = '0;
  real        vout [SETS];
  real        vout_average [SETS];
  int         cycles;

  dac8_model #(.SETS(SETS)) dut (
    .clk(clk), .rst_n(rst_n), .rtc_en(rtc_en), .pd(pd), .code(code),
    .vout(vout), .vout_average(vout_average), .cycles(cycles)
  );

  always #(PERIOD / 2) clk = ~clk;

  int    codes [$];
  string codes_path;
  string out_path;
  int    enable;
  int    start_position;
  bit    hold_start;

  // Read the code file, one decimal code a line
  task automatic read_codes();
    int    file;
    int    value;
    int    count;
    string word;
    file = $fopen(codes_path, "r");
    if (file == 0)
      $fatal(1, "tb_dac8_model: cannot open %s", codes_path);
    forever begin
      count = $fscanf(file, " %s", word);
      if (count != 1 && $feof(file))
        break;
      if (count != 1 || word.len() == 0 || word.len() > 3)
        $fatal(1, "tb_dac8_model: %s is garbled after code %0d", codes_path, codes.size());
      for (int i = 0; i < word.len(); i++)
        if (word[i] < "0" || word[i] > "9")
          $fatal(1, "tb_dac8_model: %s, code %0d is %s", codes_path, codes.size(), word);
      value = word.atoi();
      if (value < 0 || value > 255)
        $fatal(1, "tb_dac8_model: %s, code %0d is %0d", codes_path, codes.size(), value);
      codes.push_back(value);
    end
    $fclose(file);
    if (codes.size() == 0)
      $fatal(1, "tb_dac8_model: %s holds no code", codes_path);
  endtask

  initial begin
    int out;
    int next;

    // Read the options
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "tb_dac8_model: no code file (+codes=FILE)");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "tb_dac8_model: no output file (+out=FILE)");
    if (!$value$plusargs("rtc_en=%d", enable) || (enable != 0 && enable != 1))
      $fatal(1, "tb_dac8_model: +rtc_en=0 or +rtc_en=1 is needed");
    hold_start = $value$plusargs("start=%d", start_position);
    if (hold_start && (enable != 0 || start_position < 0 || start_position > 15))
      $fatal(1, "tb_dac8_model: +start=%0d needs +rtc_en=0 and a start from 0 to 15", start_position);
    read_codes();
    $display("tb_dac8_model: %0d codes from %s, RTC_EN %0d, %0d parameter set(s)",
             codes.size(), codes_path, enable, SETS);
    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "tb_dac8_model: cannot write %s", out_path);
    rtc_en = enable[0];

    // Reset for two cycles
    repeat (2) @(negedge clk);

    // Apply code j just after falling edge j and write its cycle average two edges later
    for (int j = 0; j < codes.size() + 2; j++) begin
      if (j > 0)
        @(negedge clk);
      #0.1;
      if (j == 0) begin
        rst_n = 1'b1;

        // Hold a static start position for a ramp, testbench only
        if (hold_start)
          dut.encoder.start = start_position[3:0];
      end
      if (j >= 2) begin
        for (int set = 0; set < SETS; set++) begin
          if (set > 0)
            $fwrite(out, " ");
          $fwrite(out, "%.12e", vout_average[set]);
        end
        $fwrite(out, "\n");
      end
      if (j < codes.size()) begin
        next = codes[j];
        code = next[7:0];
      end
    end
    $fclose(out);
    $display("tb_dac8_model: wrote %0d cycle averages to %s", codes.size(), out_path);
    $finish;
  end

endmodule
