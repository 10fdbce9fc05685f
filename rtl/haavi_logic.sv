`timescale 1ns / 1ps

module haavi_logic (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,

    input  logic [3:0] code,

    output logic [3:0] band,
    output logic [9:0] dac,
    output logic [1:0] cp_mode,
    output logic [4:0] cp_trim,
    output logic [2:0] p,
    output logic       s,
    output logic       meas_en,
    output logic       div_rst
);

  localparam int FRACTION = 10;
  localparam int WIDTH = 10 + FRACTION;
  localparam logic [WIDTH-1:0] TOP = '1;

  // register map
  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_BAND = 4'h1;
  localparam logic [3:0] ADDR_PRESET_LOW = 4'h2;
  localparam logic [3:0] ADDR_PRESET_HIGH = 4'h3;
  localparam logic [3:0] ADDR_CP = 4'h4;
  localparam logic [3:0] ADDR_M = 4'h5;
  localparam logic [3:0] ADDR_GAIN = 4'h6;
  localparam logic [3:0] ADDR_DAC_LOW = 4'h7;
  localparam logic [3:0] ADDR_DAC_HIGH = 4'h8;
  localparam logic [3:0] ADDR_CODE = 4'h9;
  localparam logic [3:0] ADDR_PRESET_FRACTION = 4'hA;

  logic             integral_en;
  logic [7:0]       preset_low;
  logic [1:0]       preset_high;
  logic [7:0]       preset_fraction;
  logic [3:0]       m;
  logic [7:0]       gain;
  logic [WIDTH-1:0] accumulator;
  logic [3:0]       code_q;
  logic             write;

  assign write = psel && penable && pwrite;
  assign pready = 1'b1;

  // configuration registers
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integral_en <= 1'b0;
      div_rst <= 1'b1;
      meas_en <= 1'b0;
      band <= 4'd8;
      preset_low <= 8'd0;
      preset_high <= 2'd2;
      preset_fraction <= 8'd0;
      cp_mode <= 2'b00;
      cp_trim <= 5'd16;
      m <= 4'd14;
      gain <= 8'd32;
    end else if (write) begin
      case (paddr)
        ADDR_CONTROL: {meas_en, div_rst, integral_en} <= pwdata[2:0];
        ADDR_BAND: band <= pwdata[3:0];
        ADDR_PRESET_LOW: preset_low <= pwdata;
        ADDR_PRESET_HIGH: preset_high <= pwdata[1:0];
        ADDR_PRESET_FRACTION: preset_fraction <= pwdata;
        ADDR_CP: {cp_mode, cp_trim} <= pwdata[6:0];
        ADDR_M: m <= (pwdata[3:0] < 4'd7) ? 4'd7 : (pwdata[3:0] > 4'd14) ? 4'd14 : pwdata[3:0];
        ADDR_GAIN: gain <= pwdata;
        default: ;
      endcase
    end
  end

  assign p = m[3:1];
  assign s = m[0];

  // integral accumulator
  logic signed [5:0]        error;
  logic signed [14:0]       step;
  logic signed [WIDTH+1:0]  sum;
  logic [WIDTH-1:0]         accumulator_next;

  assign error = $signed({1'b0, code, 1'b0}) - 6'sd15;
  assign step = error * $signed({1'b0, gain});
  assign sum = $signed({2'b00, accumulator}) + step;

  assign accumulator_next = (sum < 0) ? '0 : (sum > $signed({2'b00, TOP})) ? TOP : sum[WIDTH-1:0];

  // first-order delta-sigma: the fraction's carry reaches the DAC's LSB
  logic [FRACTION-1:0] residue;
  logic [FRACTION:0]   dither;
  logic [10:0]         dac_next;

  assign dither = {1'b0, residue} + {1'b0, accumulator_next[FRACTION-1:0]};
  assign dac_next = {1'b0, accumulator_next[WIDTH-1:FRACTION]} + {10'd0, dither[FRACTION]};

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      code_q <= 4'd8;
      accumulator <= {10'd512, {FRACTION{1'b0}}};
      residue <= '0;
      dac <= 10'd512;
    end else begin
      code_q <= code;
      if (write && paddr == ADDR_PRESET_HIGH) begin
        accumulator <= {pwdata[1:0], preset_low, preset_fraction, {(FRACTION - 8){1'b0}}};
        residue <= '0;
        dac <= {pwdata[1:0], preset_low};
      end else if (integral_en) begin
        accumulator <= accumulator_next;
        residue <= dither[FRACTION-1:0];
        dac <= dac_next[10] ? 10'd1023 : dac_next[9:0];
      end
    end
  end

  // read back
  always_comb begin
    case (paddr)
      ADDR_CONTROL: prdata = {5'd0, meas_en, div_rst, integral_en};
      ADDR_BAND: prdata = {4'd0, band};
      ADDR_PRESET_LOW: prdata = preset_low;
      ADDR_PRESET_HIGH: prdata = {6'd0, preset_high};
      ADDR_CP: prdata = {1'b0, cp_mode, cp_trim};
      ADDR_M: prdata = {4'd0, m};
      ADDR_GAIN: prdata = gain;
      ADDR_DAC_LOW: prdata = 8'(dac);
      ADDR_DAC_HIGH: prdata = 8'(dac >> 8);
      ADDR_CODE: prdata = {4'd0, code_q};
      ADDR_PRESET_FRACTION: prdata = preset_fraction;
      default: prdata = 8'd0;
    endcase
  end

endmodule
