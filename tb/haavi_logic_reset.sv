`timescale 1ns / 1ps

module haavi_logic_reset;

  logic        clk = 1'b0;
  logic        fb = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = 4'h0;
  logic [7:0]  pwdata = 8'h00;
  logic [3:0]  code = 4'd8;
  logic [11:0] meas_count = 12'd0;

  logic [7:0]  prdata;
  logic        pready;
  logic        pslverr;
  logic [3:0]  band;
  logic [9:0]  dac;
  logic [1:0]  cp_mode;
  logic [4:0]  cp_trim;
  logic [2:0]  p;
  logic        s;
  logic        meas_en;
  logic        div_rst;
  logic        lock;
  logic        ref_lost;
  logic        cal_fail;

  haavi_logic dut (.*);

  always #4 clk = ~clk;
  always #3.7 fb = ~fb;

  localparam int BITS = 8 + 1 + 1 + 4 + 10 + 2 + 5 + 3 + 1 + 1 + 1 + 1 + 1 + 1;

  logic [BITS-1:0] outputs;
  logic [BITS-1:0] unknown = '0;

  assign outputs = {prdata, pready, pslverr, band, dac, cp_mode, cp_trim, p, s, meas_en, div_rst,
                    lock, ref_lost, cal_fail};

  string names[BITS];
  int    named = 0;

  task automatic name_bits(input string name, input int width);
    for (int bit_index = width - 1; bit_index >= 0; bit_index--) begin
      if (width == 1)
        names[named] = name;
      else
        names[named] = $sformatf("%s[%0d]", name, bit_index);
      named++;
    end
  endtask

  task automatic sample();
    for (int index = 0; index < BITS; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        unknown[index] = 1'b1;
  endtask

  // the register address walks the map, so every read-back path is sampled
  always @(negedge clk)
    paddr <= paddr + 4'h1;

  int count = 0;

  initial begin
    name_bits("prdata", 8);
    name_bits("pready", 1);
    name_bits("pslverr", 1);
    name_bits("band", 4);
    name_bits("dac", 10);
    name_bits("cp_mode", 2);
    name_bits("cp_trim", 5);
    name_bits("p", 3);
    name_bits("s", 1);
    name_bits("meas_en", 1);
    name_bits("div_rst", 1);
    name_bits("lock", 1);
    name_bits("ref_lost", 1);
    name_bits("cal_fail", 1);

    // reset held over a few edges of both clocks, then released
    repeat (4) @(posedge clk);
    repeat (16) begin
      @(posedge clk);
      #1 sample();
    end
    @(negedge clk) rst_n = 1'b1;
    repeat (64) begin
      @(posedge clk);
      #1 sample();
    end

    for (int bit_index = BITS - 1; bit_index >= 0; bit_index--)
      if (unknown[bit_index]) begin
        $display("unknown %s", names[BITS - 1 - bit_index]);
        count++;
      end
    $display("reset_unknowns = %0d", count);
    $display("reset test done");
    $finish;
  end

endmodule
