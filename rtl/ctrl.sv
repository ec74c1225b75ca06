module ctrl (
  input  logic       ref_clk,
  input  logic       fdiv,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [2:0] band,
  output logic [2:0] swallow,
  output logic       cp_en,
  output logic       preset,
  output logic       div_rst,
  output logic       clk_en,
  output logic       lock,
  output logic       lol);

  localparam int EDGE_WIDTH = 5;

  logic                  ref_rst_n;
  logic [EDGE_WIDTH-1:0] edges;
  logic                  enable;
  logic                  force_band;
  logic [2:0]            forced_band;
  logic [2:0]            swallow_value;
  logic                  restart;
  logic                  lol_event;
  logic                  cal_fail;
  logic                  busy;
  logic [7:0]            count;

  reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n));

  edge_counter #(.WIDTH(EDGE_WIDTH)) divided_edges (
    .fdiv      (fdiv),
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .ref_rst_n (ref_rst_n),
    .edges     (edges));

  registers control_registers (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (reg_rdata),
    .lock        (lock),
    .lol         (lol),
    .cal_fail    (cal_fail),
    .busy        (busy),
    .band        (band),
    .count       (count),
    .lol_event   (lol_event),
    .enable      (enable),
    .force_band  (force_band),
    .forced_band (forced_band),
    .swallow     (swallow_value),
    .restart     (restart));

  sequencer #(.EDGE_WIDTH(EDGE_WIDTH)) control_sequence (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .enable        (enable),
    .force_band    (force_band),
    .forced_band   (forced_band),
    .swallow_value (swallow_value),
    .restart       (restart),
    .edges         (edges),
    .band          (band),
    .swallow       (swallow),
    .cp_en         (cp_en),
    .preset        (preset),
    .div_rst       (div_rst),
    .lock          (lock),
    .lol           (lol),
    .lol_event     (lol_event),
    .cal_fail      (cal_fail),
    .busy          (busy),
    .count         (count));

  gate_enable output_gate (
    .fdiv   (fdiv),
    .lock   (lock),
    .clk_en (clk_en));

endmodule
