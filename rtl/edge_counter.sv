module edge_counter #(
  parameter int WIDTH = 5) (
  input  logic             fdiv,
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] edges);

  logic             fdiv_rst_n;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_last;

  // fdiv domain
  reset_sync fdiv_reset (
    .clk        (fdiv),
    .rst_n      (rst_n),
    .rst_sync_n (fdiv_rst_n));

  assign count_next = count + 1'b1;

  // the gray value is taken straight from flip-flops so that the reference
  // domain never samples a decoder glitch
  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

  // reference domain
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int i = 0; i < WIDTH; i++)
      binary[i] = ^(gray_sync >> i);

  // edges seen since the previous reference cycle
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      binary_last <= '0;
      edges       <= '0;
    end else begin
      binary_last <= binary;
      edges       <= binary - binary_last;
    end

endmodule
