// Randomized thermometer encoder

module rtc_encoder #(
  parameter int RING = 16,
  parameter int BIN_WIDTH = 4
) (
  input  logic                                 clk,
  input  logic                                 rst_n,
  input  logic                                 rtc_en,
  input  logic                                 pd,
  input  logic [$clog2(RING)+BIN_WIDTH-1:0]    code,
  output logic [RING-1:0]                      unary,
  output logic [BIN_WIDTH-1:0]                 bin
);

  localparam int POINTER_WIDTH = $clog2(RING);
  localparam int LFSR_WIDTH = 15;
  localparam logic [LFSR_WIDTH-1:0] LFSR_SEED = 15'h0001;

  // The start pointer wraps by truncation, which only works for a power-of-two ring
  if (RING != 2 ** POINTER_WIDTH || POINTER_WIDTH < 1 || POINTER_WIDTH > LFSR_WIDTH)
    $error("rtc_encoder: RING must be a power of two from 2 to 2**%0d", LFSR_WIDTH);

  logic [LFSR_WIDTH-1:0]    lfsr;
  logic [1:0]               phase;
  logic                     started;
  logic [POINTER_WIDTH-1:0] start;
  logic [POINTER_WIDTH-1:0] next_start;
  logic [POINTER_WIDTH-1:0] hop_start;
  logic [POINTER_WIDTH-1:0] count;
  logic [POINTER_WIDTH-1:0] offset;
  logic [RING-1:0]          next_unary;
  logic                     clear_n;

  assign count = code[BIN_WIDTH +: POINTER_WIDTH];
  assign hop_start = lfsr[POINTER_WIDTH-1:0];

  // Hop to a new start cell every fourth code
  always_comb begin
    next_start = start;
    if (rtc_en && started && phase == 2'd0)
      next_start = hop_start;
  end

  // Fill the run from the start cell
  always_comb begin
    for (int slot = 0; slot < RING; slot++) begin
      offset = slot - next_start;
      next_unary[slot] = offset < count;
    end
  end

  // Register state, frozen while powered down
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr    <= LFSR_SEED;
      phase   <= '0;
      started <= 1'b0;
      start   <= '0;
    end else if (!pd) begin
      lfsr    <= {lfsr[LFSR_WIDTH-2:0], lfsr[0] ^ lfsr[LFSR_WIDTH-1]};
      phase   <= phase + 2'd1;
      started <= 1'b1;
      start   <= next_start;
    end
  end

  // Clear the outputs at once in power-down, with CLK stopped at either level, so that
  // no DVDD-high output sits at an AVDD gate. PD must change while CLK is stopped or a
  // setup time ahead of a rising edge, as CODE does.
  assign clear_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      unary <= '0;
      bin   <= '0;
    end else begin
      unary <= next_unary;
      bin   <= code[BIN_WIDTH-1:0];
    end
  end

endmodule
