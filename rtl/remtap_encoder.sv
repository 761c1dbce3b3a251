module remtap_encoder #(
  // clkd cycles from the release of the detector (after its two synchroniser
  // flops) to the rise of ready
  parameter int READY_CYCLES = 80
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bias_ok,
  input  logic [14:0] therm,
  output logic        ready,
  output logic [3:0]  code
);

  logic [14:0] captured;
  logic [16:0] padded;
  logic [14:0] voted;
  logic [14:0] hot;
  logic [3:0]  binary;

  // capture the comparator decisions
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) captured <= '0;
    else        captured <= therm;
  end

  // bubble correction
  // A constant 1 sits below the lowest bit and a constant 0 above the highest.
  assign padded = {1'b0, captured, 1'b1};

  always_comb begin
    for (int i = 0; i < 15; i++) begin
      voted[i] = (padded[i] & padded[i + 1]) | (padded[i] & padded[i + 2])
               | (padded[i + 1] & padded[i + 2]);
    end
  end

  // one-hot
  assign hot = voted & ~{1'b0, voted[14:1]};

  // one-hot to binary
  always_comb begin
    binary = '0;
    for (int i = 0; i < 15; i++) begin
      binary = binary | ({4{hot[i]}} & 4'(i + 1));
    end
  end

  // reset synchroniser
  // A low rst_n or bias_ok clears it at once, without a clock edge, because a
  // system may stop clk together with its bias generator. Only the release
  // passes the two flops. Their output clears the count, ready and the code
  // at once too, and releases them on an edge.
  logic       clear_n;
  logic [1:0] release_sync;
  logic       released;

  assign clear_n = rst_n & bias_ok;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) release_sync <= '0;
    else          release_sync <= {release_sync[0], 1'b1};
  end

  assign released = release_sync[1];

  // ready count
  // ready rises READY_CYCLES clk edges after released, that is on edge
  // READY_CYCLES + 2 after the release of rst_n and bias_ok, and the count
  // then stops.
  localparam int COUNT_BITS = READY_CYCLES > 1 ? $clog2(READY_CYCLES) : 1;
  localparam logic [COUNT_BITS - 1:0] LAST = COUNT_BITS'(READY_CYCLES - 1);

  logic [COUNT_BITS - 1:0] count;

  always_ff @(posedge clk or negedge released) begin
    if (!released) begin
      count <= '0;
      ready <= 1'b0;
    end else if (count == LAST) begin
      ready <= 1'b1;
    end else begin
      count <= count + 1'b1;
    end
  end

  // output register
  // code lags the comparator decision by two clk edges, one for the capture and
  // one here. It reads 0 while ready is low and loads from the edge on which
  // ready rises, so the first code beside a high ready is already valid.
  always_ff @(posedge clk or negedge released) begin
    if (!released)          code <= '0;
    else if (count == LAST) code <= binary;
  end

endmodule
