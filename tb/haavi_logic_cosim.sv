`timescale 1ps / 1ps

// Not synthesisable. The registers are written at time zero with a clock of the wrapper's own,
// so that the loop deck needs no reference cycles for its presets.
module haavi_logic_cosim (
    input  logic        ref_clk,
    input  logic [3:0]  code,
    output logic [26:0] drive
);

  logic       preset = 1'b1;
  logic       preset_clk = 1'b0;
  logic       clk;
  logic       rst_n = 1'b1;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       pready;
  logic       pslverr;

  // the loop decks hold ref low in their alignment run, where a live watchdog would park the pump
  logic        fb = 1'b0;
  logic [11:0] meas_count = '0;

  logic [3:0] band;
  logic [9:0] dac;
  logic [1:0] cp_mode;
  logic [4:0] cp_trim;
  logic [2:0] p;
  logic       s;
  logic       meas_en;
  logic       div_rst;
  logic       lock;
  logic       ref_lost;
  logic       cal_fail;

  int band_value = 8;
  int dac_value = 512;
  int fraction_value = 0;
  int mode_value = 1;
  int trim_value = 16;
  int m_value = 14;
  int gain_value = 32;
  int integral_value = 1;
  int release_ps = 2000;

  logic [26:0] outputs;
  logic [26:0] target;

  assign clk = preset ? preset_clk : ref_clk;

  haavi_logic logic_core (.*);

  // d_cosim holds every output low until its first event, so each bit leaves the wrapper
  // relative to its preset and the deck restores it with a buffer or an inverter: the
  // operating point then sees the preset state, and nothing moves until the logic does
  assign outputs = {band, dac, cp_mode, cp_trim, p, s, meas_en, div_rst};
  assign target = {band_value[3:0], dac_value[9:0], mode_value[1:0], trim_value[4:0],
                   m_value[3:1], m_value[0], 1'b0, 1'b1};
  assign drive = preset ? '0 : outputs ^ target;

  task automatic tick();
    #5 preset_clk = 1'b1;
    #10 preset_clk = 1'b0;
    #5;
  endtask

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    psel = 1'b1;
    paddr = address;
    pwdata = data;
    pwrite = 1'b1;
    tick();
    penable = 1'b1;
    tick();
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  initial begin
    void'($value$plusargs("band=%d", band_value));
    void'($value$plusargs("dac=%d", dac_value));
    void'($value$plusargs("fraction=%d", fraction_value));
    void'($value$plusargs("mode=%d", mode_value));
    void'($value$plusargs("trim=%d", trim_value));
    void'($value$plusargs("m=%d", m_value));
    void'($value$plusargs("gain=%d", gain_value));
    void'($value$plusargs("integral=%d", integral_value));
    void'($value$plusargs("release=%d", release_ps));

    // a falling edge, so that the watchdog's flops, whose clock fb is tied low, are reset too
    #1 rst_n = 1'b0;
    preset_clk = 1'b1;
    #10 preset_clk = 1'b0;
    tick();
    rst_n = 1'b1;
    // two edges for the reset synchroniser, then manual mode before any other write
    tick();
    tick();
    write(4'h0, 8'b1010);
    write(4'h1, band_value[7:0]);
    write(4'hA, fraction_value[7:0]);
    write(4'h2, dac_value[7:0]);
    write(4'h3, dac_value[15:8]);
    write(4'h4, {1'b0, mode_value[1:0], trim_value[4:0]});
    write(4'h5, m_value[7:0]);
    write(4'h6, gain_value[7:0]);
    write(4'h0, 8'b1010);

    // the divider leaves reset at a set time so that the first fb edge does not depend on ref
    if ($time < release_ps - 40)
      #(release_ps - 40 - $time);
    write(4'h0, {5'b00001, 2'b00, integral_value[0]});
    preset = 1'b0;
  end

endmodule
