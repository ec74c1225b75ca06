module registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic       lock,
  input  logic       lol,
  input  logic       cal_fail,
  input  logic       busy,
  input  logic [2:0] band,
  input  logic [7:0] count,
  input  logic       lol_event,
  output logic       enable,
  output logic       force_band,
  output logic [2:0] forced_band,
  output logic [2:0] swallow,
  output logic       restart);

  localparam logic [2:0] ADDR_CTRL    = 3'd0;
  localparam logic [2:0] ADDR_BAND    = 3'd1;
  localparam logic [2:0] ADDR_SWALLOW = 3'd2;
  localparam logic [2:0] ADDR_STATUS  = 3'd3;
  localparam logic [2:0] ADDR_STICKY  = 3'd4;
  localparam logic [2:0] ADDR_COUNT   = 3'd5;

  logic sticky;
  logic write_ctrl;
  logic write_band;
  logic write_swallow;
  logic write_sticky;

  assign write_ctrl    = reg_we && reg_addr == ADDR_CTRL;
  assign write_band    = reg_we && reg_addr == ADDR_BAND;
  assign write_swallow = reg_we && reg_addr == ADDR_SWALLOW;
  assign write_sticky  = reg_we && reg_addr == ADDR_STICKY;

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b1;
      force_band  <= 1'b0;
      forced_band <= 3'd3;
      swallow     <= 3'd2;
    end else begin
      if (write_ctrl) begin
        enable     <= reg_wdata[0];
        force_band <= reg_wdata[1];
      end
      if (write_band)
        forced_band <= reg_wdata[2:0];
      if (write_swallow)
        swallow <= reg_wdata[2:0] > 3'd4 ? 3'd4 : reg_wdata[2:0];
    end

  // restart is issued one cycle after the write, once the new values are held
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      restart <= 1'b0;
    else
      restart <= write_band || write_swallow
              || (write_ctrl && reg_wdata[1] != force_band)
              || (write_ctrl && reg_wdata[0] && !enable);

  // a loss of lock in the same cycle as the clearing write wins
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sticky <= 1'b0;
    else if (lol_event)
      sticky <= 1'b1;
    else if (write_sticky && reg_wdata[0])
      sticky <= 1'b0;

  // reads
  always_comb
    case (reg_addr)
      ADDR_CTRL:    reg_rdata = {6'd0, force_band, enable};
      ADDR_BAND:    reg_rdata = {5'd0, forced_band};
      ADDR_SWALLOW: reg_rdata = {5'd0, swallow};
      ADDR_STATUS:  reg_rdata = {1'b0, band, busy, cal_fail, lol, lock};
      ADDR_STICKY:  reg_rdata = {7'd0, sticky};
      ADDR_COUNT:   reg_rdata = count;
      default:      reg_rdata = 8'd0;
    endcase

endmodule
