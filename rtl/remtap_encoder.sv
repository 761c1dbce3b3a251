module remtap_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] therm,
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

  // output register
  // code lags the comparator decision by two clk edges, one for the capture and one here.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else        code <= binary;
  end

endmodule
