`timescale 1ns / 1ps

module haavi_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic [3:0]  code,
    input  logic [11:0] meas_count,

    output logic [3:0]  band,
    output logic [9:0]  dac,
    output logic [1:0]  cp_mode,
    output logic [4:0]  cp_trim,
    output logic [2:0]  p,
    output logic        s,
    output logic        meas_en,
    output logic        div_rst,
    output logic        lock,
    output logic        ref_lost,
    output logic        cal_fail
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
  localparam logic [3:0] ADDR_STATUS = 4'hB;
  localparam logic [3:0] ADDR_TRIM_RESULT = 4'hC;
  localparam logic [3:0] ADDR_GAIN_RESULT = 4'hD;
  localparam logic [3:0] ADDR_BAND_STEP = 4'hE;

  // cp cell modes
  localparam logic [1:0] PARKED = 2'b00;
  localparam logic [1:0] NORMAL = 2'b01;
  localparam logic [1:0] FORCED_UP = 2'b10;

  // sequence lengths in reference cycles
  localparam int START_CYCLES = 125;
  localparam int SETTLE_CYCLES = 16;
  localparam int SEARCH_WINDOW = 64;
  localparam int CAL_WINDOW = 256;
  localparam int READ_CYCLES = 3;
  localparam int ALIGN_CYCLES = 2;
  localparam int LOCK_CYCLES = 64;
  localparam int RESEARCH_CYCLES = 256;
  localparam int TRACK_HOLDOFF = 64;

  // calibration points
  localparam int DAC_HALF_SPAN = 128;
  localparam int TRIM_STEP = 12;
  localparam int TRACK_MARGIN = 64;

  // crossover fc = 2.7 MHz, the bandwidth row's top less a trim step at M = 7, to cut the ring's
  // noise, and the integral zero at fc/6.5, which keeps the integral path's bang-bang slope
  // 16 x 1024*(2*pi*fc)^2*25 ps*8 ns/13 x 256 cycles x 256 codes, so that gain = this*P/(16*dC)
  localparam int GAIN_CONSTANT = 4754;
  // 16 x 2*12*2*pi*fc*8 ns x 256 cycles, so that trim = this*P/(16*(4*C1 - 3*C0 - C2))
  localparam int TRIM_CONSTANT = 13342;

  typedef enum logic [4:0] {
    START, SEARCH, BOTTOM, CHOOSE, DAC_LOW, DAC_HIGH, SOLVE, PRESET, TRIM_PARKED,
    TRIM_SINGLE, TRIM_DOUBLE, TRIM, ACQUIRE, LOCKED, HOLD, FAIL, RECOUNT
  } state_t;

  typedef enum logic [1:0] {SETTLE, WINDOW, READ} phase_t;

  // reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // fb watchdog
  // ref edges reach the fb domain as a 3-bit Gray count, not a toggle, because fb can run at half
  // the ref rate during the search, where every sampled toggle would look unchanged
  logic [2:0] ref_binary;
  logic [2:0] ref_gray;
  logic [1:0] fb_reset_sync;
  logic       fb_reset_n;
  logic [2:0] gray_meta, gray_sync, gray_last;
  logic [3:0] idle;
  logic [1:0] seen;
  logic       lost;
  logic       lost_meta, lost_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ref_binary <= 3'd0;
      ref_gray <= 3'd0;
    end else begin
      ref_binary <= ref_binary + 3'd1;
      ref_gray <= (ref_binary + 3'd1) ^ ((ref_binary + 3'd1) >> 1);
    end
  end

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n)
      fb_reset_sync <= 2'b00;
    else
      fb_reset_sync <= {fb_reset_sync[0], 1'b1};
  end

  assign fb_reset_n = fb_reset_sync[1];

  always_ff @(posedge fb or negedge fb_reset_n) begin
    if (!fb_reset_n) begin
      gray_meta <= 3'b000;
      gray_sync <= 3'b000;
      gray_last <= 3'b000;
      idle <= 4'd0;
      seen <= 2'd0;
      lost <= 1'b0;
    end else begin
      gray_meta <= ref_gray;
      gray_sync <= gray_meta;
      gray_last <= gray_sync;
      if (gray_sync != gray_last) begin
        idle <= 4'd0;
        if (lost) begin
          seen <= seen + 2'd1;
          if (seen == 2'd3)
            lost <= 1'b0;
        end
      end else if (idle != 4'd8) begin
        idle <= idle + 4'd1;
        if (idle == 4'd7) begin
          lost <= 1'b1;
          seen <= 2'd0;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      lost_meta <= 1'b0;
      lost_sync <= 1'b0;
    end else begin
      lost_meta <= lost;
      lost_sync <= lost_meta;
    end
  end

  // register port
  logic       manual;
  logic       integral_en;
  logic       div_rst_register;
  logic       meas_en_register;
  logic [3:0] band_register;
  logic [7:0] preset_low;
  logic [1:0] preset_high;
  logic [7:0] preset_fraction;
  logic [1:0] cp_mode_register;
  logic [4:0] cp_trim_register;
  logic [3:0] m;
  logic [7:0] gain;
  logic [3:0] code_q;

  logic access, write, mapped, writable, write_error, write_ok, restart;

  assign access = psel && penable;
  assign write = access && pwrite;
  assign mapped = paddr <= ADDR_BAND_STEP;
  assign writable = paddr <= ADDR_GAIN || paddr == ADDR_PRESET_FRACTION;
  assign write_error = !writable || (paddr == ADDR_M && (pwdata < 8'd7 || pwdata > 8'd14));
  assign write_ok = write && !write_error;
  assign pslverr = access && (pwrite ? write_error : !mapped);
  assign pready = 1'b1;
  assign restart = write_ok && paddr == ADDR_M;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      manual <= 1'b0;
      integral_en <= 1'b0;
      div_rst_register <= 1'b1;
      meas_en_register <= 1'b0;
      band_register <= 4'd8;
      preset_low <= 8'd0;
      preset_high <= 2'd2;
      preset_fraction <= 8'd0;
      cp_mode_register <= PARKED;
      cp_trim_register <= 5'd16;
      m <= 4'd14;
      gain <= 8'd32;
    end else if (write_ok) begin
      case (paddr)
        ADDR_CONTROL: {manual, meas_en_register, div_rst_register, integral_en} <= pwdata[3:0];
        ADDR_BAND: band_register <= pwdata[3:0];
        ADDR_PRESET_LOW: preset_low <= pwdata;
        ADDR_PRESET_HIGH: preset_high <= pwdata[1:0];
        ADDR_PRESET_FRACTION: preset_fraction <= pwdata;
        ADDR_CP: {cp_mode_register, cp_trim_register} <= pwdata[6:0];
        ADDR_M: m <= pwdata[3:0];
        ADDR_GAIN: gain <= pwdata;
        default: ;
      endcase
    end
  end

  assign p = m[3:1];
  assign s = m[0];

  // sequencer registers
  state_t      state;
  phase_t      phase;
  logic [8:0]  timer;
  logic [3:0]  seq_band;
  logic [1:0]  seq_cp_mode;
  logic [4:0]  seq_cp_trim;
  logic        seq_meas_en;
  logic        seq_div_rst;
  logic        seq_integrate;
  logic        seq_load;
  logic [WIDTH-1:0] seq_load_value;
  logic signed [WIDTH+1:0] seq_shift;
  logic        locked;
  logic        failed;
  logic        calibrated;
  logic        recounting;

  logic [3:0]  trial;
  logic [3:0]  result;
  logic        kept, rejected;
  logic [11:0] count_kept, count_kept_previous, count_rejected;
  logic [11:0] count_low, count_high, count_parked, count_single;
  logic [11:0] dac_counts;
  logic [9:0]  dac_low_code;
  logic [7:0]  band_step;
  logic [WIDTH-1:0] preset;
  logic [WIDTH-1:0] track_shift;
  logic [7:0]  cal_gain;
  logic [4:0]  cal_trim;
  logic [6:0]  lock_count;
  logic [8:0]  saturated_count;
  logic [15:0] saturated_history;
  logic [6:0]  holdoff;
  logic [WIDTH-1:0] accumulator;

  // divider, one quotient bit a cycle
  logic        divide_start;
  logic [27:0] divide_dividend;
  logic [17:0] divide_divisor;
  logic [27:0] quotient;
  logic [17:0] divisor;
  logic [17:0] remainder;
  logic [18:0] partial;
  logic [4:0]  divide_left;
  logic        divide_busy;

  assign partial = {remainder, quotient[27]};
  assign divide_busy = divide_left != 5'd0;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      quotient <= '0;
      divisor <= '0;
      remainder <= '0;
      divide_left <= 5'd0;
    end else if (divide_start) begin
      quotient <= divide_dividend;
      divisor <= divide_divisor;
      remainder <= '0;
      divide_left <= 5'd28;
    end else if (divide_busy) begin
      if (partial >= {1'b0, divisor}) begin
        remainder <= 18'(partial - {1'b0, divisor});
        quotient <= {quotient[26:0], 1'b1};
      end else begin
        remainder <= partial[17:0];
        quotient <= {quotient[26:0], 1'b0};
      end
      divide_left <= divide_left - 5'd1;
    end
  end

  // target counts, P pulses a reference cycle on target
  logic [11:0] search_target, cal_target;

  assign search_target = {3'd0, p, 6'd0};
  assign cal_target = {1'b0, p, 8'd0};

  // counts wrap at 4096, so differences are taken modulo 4096 and read as signed
  function automatic logic signed [11:0] difference(input logic [11:0] later, input logic [11:0] earlier);
    return later - earlier;
  endfunction

  // DAC codes per search count, times 16, for a DAC span of 13.5% of f
  logic [9:0] codes_per_count;

  always_comb begin
    case (p)
      3'd3: codes_per_count = 10'd632;
      3'd4: codes_per_count = 10'd474;
      3'd5: codes_per_count = 10'd379;
      3'd6: codes_per_count = 10'd316;
      default: codes_per_count = 10'd271;
    endcase
  end

  // band choice from the search's counts
  logic               below;
  logic [3:0]         chosen_band;
  logic signed [11:0] deficit, excess, chosen_error;
  logic signed [23:0] predicted;
  logic [9:0]         first_code;
  logic [11:0]        step_count;

  assign below = difference(meas_count, search_target) < 0;

  always_comb begin
    deficit = difference(search_target, count_kept);
    excess = difference(count_rejected, search_target);
    if (kept && rejected && deficit < excess) begin
      chosen_band = result;
      chosen_error = deficit;
    end else if (kept && rejected) begin
      chosen_band = result + 4'd1;
      chosen_error = -excess;
    end else if (kept) begin
      chosen_band = result;
      chosen_error = deficit;
    end else begin
      chosen_band = 4'd0;
      chosen_error = deficit;
    end

    if (kept && rejected)
      step_count = 12'(difference(count_rejected, count_kept));
    else if (kept)
      step_count = 12'(difference(count_kept, count_kept_previous));
    else
      step_count = 12'(difference(count_rejected, count_kept));

    predicted = 24'sd512 + ((chosen_error * $signed({1'b0, codes_per_count})) >>> 4);
    if (predicted < 24'sd128)
      first_code = 10'd0;
    else if (predicted > 24'sd895)
      first_code = 10'd767;
    else
      first_code = 10'(predicted - 24'sd128);
  end

  // calibration arithmetic
  logic signed [11:0] dac_slope, cal_error;
  logic signed [13:0] trim_slope;
  logic [11:0]        slope_magnitude, error_magnitude;
  logic signed [20:0] preset_signed;
  logic [9:0]         preset_code;
  logic [7:0]         gain_bounded;
  logic [4:0]         trim_bounded;

  assign dac_slope = difference(count_high, count_low);
  assign cal_error = difference(cal_target, count_low);
  assign trim_slope = 14'sd4 * difference(count_single, count_parked) - difference(meas_count, count_parked);
  assign slope_magnitude = recounting ? dac_counts : 12'(dac_slope);
  assign error_magnitude = cal_error < 0 ? 12'(-cal_error) : 12'(cal_error);
  assign preset_signed = $signed({3'b000, dac_low_code, 8'd0})
                         + (cal_error < 0 ? -$signed({2'b00, quotient[18:0]}) : $signed({2'b00, quotient[18:0]}));
  assign preset_code = preset_signed[17:8] + 10'(preset_signed[7] && preset_signed[17:8] != 10'd1023);
  assign gain_bounded = quotient == 0 ? 8'd1 : quotient > 255 ? 8'd255 : quotient[7:0];
  assign trim_bounded = quotient == 0 ? 5'd1 : quotient > 31 ? 5'd31 : quotient[4:0];

  logic saturated, centred;

  assign saturated = code == 4'd0 || code == 4'd15;
  assign centred = code >= 4'd6 && code <= 4'd9;

  logic [4:0] saturated_recent;

  always_comb begin
    saturated_recent = '0;
    for (int index = 0; index < 16; index++)
      saturated_recent = saturated_recent + 5'(saturated_history[index]);
  end

  logic [9:0] held_code;

  assign held_code = accumulator[WIDTH-1:FRACTION];

  // start-up sequencer
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= START;
      phase <= SETTLE;
      timer <= 9'(START_CYCLES - 1);
      seq_band <= 4'd8;
      seq_cp_mode <= PARKED;
      seq_cp_trim <= 5'd16;
      seq_meas_en <= 1'b0;
      seq_div_rst <= 1'b1;
      seq_integrate <= 1'b0;
      seq_load <= 1'b0;
      seq_load_value <= {10'd512, {FRACTION{1'b0}}};
      seq_shift <= '0;
      locked <= 1'b0;
      failed <= 1'b0;
      calibrated <= 1'b0;
      recounting <= 1'b0;
      trial <= 4'd8;
      result <= 4'd0;
      kept <= 1'b0;
      rejected <= 1'b0;
      count_kept <= '0;
      count_kept_previous <= '0;
      count_rejected <= '0;
      count_low <= '0;
      count_high <= '0;
      count_parked <= '0;
      count_single <= '0;
      dac_counts <= '0;
      dac_low_code <= '0;
      band_step <= '0;
      preset <= {10'd512, {FRACTION{1'b0}}};
      track_shift <= '0;
      cal_gain <= 8'd1;
      cal_trim <= 5'd16;
      lock_count <= '0;
      saturated_count <= '0;
      saturated_history <= '0;
      holdoff <= '0;
      divide_start <= 1'b0;
      divide_dividend <= '0;
      divide_divisor <= '0;
    end else begin
      seq_load <= 1'b0;
      seq_shift <= '0;
      divide_start <= 1'b0;

      if (manual || restart) begin
        state <= START;
        phase <= SETTLE;
        timer <= 9'(START_CYCLES - 1);
        seq_band <= 4'd8;
        seq_cp_mode <= PARKED;
        seq_meas_en <= 1'b0;
        seq_div_rst <= 1'b1;
        seq_integrate <= 1'b0;
        seq_load <= !manual;
        seq_load_value <= {10'd512, {FRACTION{1'b0}}};
        locked <= 1'b0;
        failed <= 1'b0;
        calibrated <= 1'b0;
        recounting <= 1'b0;
        saturated_count <= '0;
      end else if (lost_sync && state != HOLD && state != FAIL) begin
        // the reference stopped: hold the DAC with the pump parked until it returns
        state <= HOLD;
        seq_cp_mode <= PARKED;
        seq_meas_en <= 1'b0;
        seq_integrate <= 1'b0;
        locked <= 1'b0;
      end else begin
        case (state)
          START: begin
            if (timer == 0) begin
              state <= SEARCH;
              phase <= SETTLE;
              timer <= 9'(SETTLE_CYCLES - 1);
              trial <= 4'd8;
              result <= 4'd0;
              kept <= 1'b0;
              rejected <= 1'b0;
              recounting <= 1'b0;
              seq_band <= 4'd8;
              seq_div_rst <= 1'b0;
            end else begin
              timer <= timer - 9'd1;
            end
          end

          // counts: settle, count for the window, read once the counter has stopped
          SEARCH, BOTTOM, DAC_LOW, DAC_HIGH, TRIM_PARKED, TRIM_SINGLE, TRIM_DOUBLE, RECOUNT: begin
            case (phase)
              SETTLE: begin
                if (timer == 0) begin
                  phase <= WINDOW;
                  timer <= 9'((state == SEARCH || state == BOTTOM) ? SEARCH_WINDOW - 1 : CAL_WINDOW - 1);
                  seq_meas_en <= 1'b1;
                end else begin
                  timer <= timer - 9'd1;
                end
              end
              WINDOW: begin
                if (timer == 0) begin
                  phase <= READ;
                  timer <= 9'(READ_CYCLES - 1);
                  seq_meas_en <= 1'b0;
                end else begin
                  timer <= timer - 9'd1;
                end
              end
              default: begin
                if (timer != 0) begin
                  timer <= timer - 9'd1;
                end else begin
                  phase <= SETTLE;
                  timer <= 9'(SETTLE_CYCLES - 1);
                  case (state)
                    SEARCH: begin
                      if (below) begin
                        result <= result | trial;
                        kept <= 1'b1;
                        count_kept_previous <= count_kept;
                        count_kept <= meas_count;
                      end else begin
                        rejected <= 1'b1;
                        count_rejected <= meas_count;
                      end
                      if (trial != 4'd1) begin
                        trial <= trial >> 1;
                        seq_band <= (below ? result | trial : result) | (trial >> 1);
                      end else if (kept || below) begin
                        state <= CHOOSE;
                      end else begin
                        // no band counted below the target, so band 0 is counted too
                        state <= BOTTOM;
                        seq_band <= 4'd0;
                      end
                    end
                    BOTTOM: begin
                      count_kept <= meas_count;
                      kept <= below;
                      state <= CHOOSE;
                    end
                    DAC_LOW: begin
                      count_low <= meas_count;
                      state <= DAC_HIGH;
                      seq_load <= 1'b1;
                      seq_load_value <= {dac_low_code + 10'(2 * DAC_HALF_SPAN), {FRACTION{1'b0}}};
                    end
                    DAC_HIGH, RECOUNT: begin
                      if (state == DAC_HIGH)
                        count_high <= meas_count;
                      else
                        count_low <= meas_count;
                      state <= SOLVE;
                    end
                    TRIM_PARKED: begin
                      count_parked <= meas_count;
                      state <= TRIM_SINGLE;
                      seq_cp_mode <= FORCED_UP;
                      seq_cp_trim <= 5'(TRIM_STEP);
                      cal_gain <= gain_bounded;
                      divide_start <= 1'b1;
                      divide_dividend <= {band_step, 20'd0};
                      divide_divisor <= {6'd0, slope_magnitude};
                    end
                    TRIM_SINGLE: begin
                      count_single <= meas_count;
                      state <= TRIM_DOUBLE;
                      seq_cp_trim <= 5'(2 * TRIM_STEP);
                      track_shift <= quotient[27:WIDTH] != 0 ? TOP : quotient[WIDTH-1:0];
                    end
                    default: begin
                      // twice the slope at vfine_ref, with the fine control's compression cancelled
                      state <= TRIM;
                      seq_cp_mode <= PARKED;
                      seq_cp_trim <= 5'd16;
                      if (trim_slope <= 0) begin
                        state <= FAIL;
                        failed <= 1'b1;
                      end else begin
                        divide_start <= 1'b1;
                        divide_dividend <= 28'(TRIM_CONSTANT * p) + 28'({trim_slope, 3'd0});
                        divide_divisor <= 18'({trim_slope, 4'd0});
                      end
                    end
                  endcase
                end
              end
            endcase
          end

          CHOOSE: begin
            seq_band <= chosen_band;
            band_step <= step_count[11] || step_count[11:8] == 0 ? step_count[7:0] : 8'd255;
            if (step_count[11])
              band_step <= 8'd0;
            dac_low_code <= first_code;
            seq_load <= 1'b1;
            seq_load_value <= {first_code, {FRACTION{1'b0}}};
            state <= DAC_LOW;
            phase <= SETTLE;
            timer <= 9'(SETTLE_CYCLES - 1);
          end

          SOLVE: begin
            if (!recounting && dac_slope <= 0) begin
              state <= FAIL;
              failed <= 1'b1;
            end else begin
              dac_counts <= slope_magnitude;
              state <= PRESET;
              divide_start <= 1'b1;
              divide_dividend <= {error_magnitude, 16'd0};
              divide_divisor <= {6'd0, slope_magnitude};
            end
          end

          // a preset beyond either rail means no band reaches the target
          PRESET: begin
            if (!divide_start && !divide_busy) begin
              if (recounting && (quotient[27:19] != 0 || preset_signed < 0 || preset_signed >= 21'sd262144)) begin
                state <= START;
                timer <= '0;
                recounting <= 1'b0;
                calibrated <= 1'b0;
              end else if (quotient[27:19] != 0 || preset_signed < 0 || preset_signed >= 21'sd262144) begin
                state <= FAIL;
                failed <= 1'b1;
              end else if (recounting) begin
                preset <= {preset_signed[17:0], 2'b00};
                recounting <= 1'b0;
                state <= ACQUIRE;
                timer <= 9'(2 * ALIGN_CYCLES - 1);
                seq_load <= 1'b1;
                seq_load_value <= {preset_signed[17:0], 2'b00};
                seq_div_rst <= 1'b1;
              end else begin
                preset <= {preset_signed[17:0], 2'b00};
                seq_load <= 1'b1;
                seq_load_value <= {preset_code, {FRACTION{1'b0}}};
                state <= TRIM_PARKED;
                phase <= SETTLE;
                timer <= 9'(SETTLE_CYCLES - 1);
                divide_start <= 1'b1;
                divide_dividend <= 28'(GAIN_CONSTANT * p) + 28'({slope_magnitude, 3'd0});
                divide_divisor <= 18'({slope_magnitude, 4'd0});
              end
            end
          end

          TRIM: begin
            if (!divide_start && !divide_busy) begin
              cal_trim <= trim_bounded;
              calibrated <= 1'b1;
              state <= ACQUIRE;
              timer <= 9'(2 * ALIGN_CYCLES - 1);
              seq_load <= 1'b1;
              seq_load_value <= preset;
              seq_div_rst <= 1'b1;
            end
          end

          // the divider restarts from a ref edge, then the pump and the integral path close the loop
          ACQUIRE: begin
            if (timer != 0) begin
              timer <= timer - 9'd1;
              if (timer == 9'(ALIGN_CYCLES)) begin
                seq_div_rst <= 1'b0;
                seq_cp_mode <= NORMAL;
                seq_cp_trim <= cal_trim;
              end
              if (timer == 9'd1)
                seq_integrate <= 1'b1;
              lock_count <= '0;
              saturated_history <= '0;
            end else begin
              saturated_history <= {saturated_history[14:0], saturated};
              lock_count <= centred ? lock_count + 7'd1 : 7'd0;
              if (saturated)
                saturated_count <= saturated_count + 9'd1;
              if (saturated && saturated_count == 9'(RESEARCH_CYCLES - 1)) begin
                state <= START;
                timer <= '0;
                seq_cp_mode <= PARKED;
                seq_integrate <= 1'b0;
                calibrated <= 1'b0;
                saturated_count <= '0;
                seq_load <= 1'b1;
                seq_load_value <= {10'd512, {FRACTION{1'b0}}};
              end else if (centred && lock_count == 7'(LOCK_CYCLES - 1)) begin
                state <= LOCKED;
                locked <= 1'b1;
                saturated_count <= '0;
                holdoff <= '0;
              end
            end
          end

          // band tracking: one band toward a rail, the accumulator moved by the band step
          LOCKED: begin
            saturated_history <= {saturated_history[14:0], saturated};
            if (holdoff != 0)
              holdoff <= holdoff - 7'd1;
            if (saturated_recent >= 5'd8 && holdoff != 0) begin
              // lost just after a band change: count the new band at the held code for a new preset
              locked <= 1'b0;
              state <= RECOUNT;
              phase <= SETTLE;
              timer <= 9'(SETTLE_CYCLES - 1);
              seq_cp_mode <= PARKED;
              seq_integrate <= 1'b0;
              recounting <= 1'b1;
              dac_low_code <= held_code;
              seq_load <= 1'b1;
              seq_load_value <= {held_code, {FRACTION{1'b0}}};
            end else if (saturated_recent >= 5'd8) begin
              locked <= 1'b0;
              state <= ACQUIRE;
              timer <= 9'(2 * ALIGN_CYCLES - 1);
              seq_cp_mode <= PARKED;
              seq_integrate <= 1'b0;
              seq_div_rst <= 1'b1;
            end else if (holdoff == 0 && held_code < 10'(TRACK_MARGIN) && seq_band != 4'd0) begin
              seq_band <= seq_band - 4'd1;
              seq_shift <= $signed({2'b00, track_shift});
              holdoff <= 7'(TRACK_HOLDOFF);
            end else if (holdoff == 0 && held_code > 10'(1023 - TRACK_MARGIN) && seq_band != 4'd15) begin
              seq_band <= seq_band + 4'd1;
              seq_shift <= -$signed({2'b00, track_shift});
              holdoff <= 7'(TRACK_HOLDOFF);
            end
          end

          HOLD: begin
            if (!lost_sync) begin
              recounting <= 1'b0;
              if (calibrated) begin
                state <= ACQUIRE;
                timer <= 9'(2 * ALIGN_CYCLES - 1);
                seq_div_rst <= 1'b1;
              end else begin
                state <= START;
                timer <= '0;
                seq_load <= 1'b1;
                seq_load_value <= {10'd512, {FRACTION{1'b0}}};
              end
            end
          end

          default: begin
            seq_cp_mode <= PARKED;
            seq_meas_en <= 1'b0;
            seq_integrate <= 1'b0;
          end
        endcase
      end
    end
  end

  // integral accumulator
  logic                    accumulator_load;
  logic [WIDTH-1:0]        accumulator_value;
  logic                    integrate;
  logic [7:0]              gain_active;
  logic signed [WIDTH+1:0] shift_active;

  always_comb begin
    if (manual) begin
      accumulator_load = write_ok && paddr == ADDR_PRESET_HIGH;
      accumulator_value = {pwdata[1:0], preset_low, preset_fraction, {(FRACTION - 8){1'b0}}};
      integrate = integral_en;
      gain_active = gain;
      shift_active = '0;
    end else begin
      accumulator_load = seq_load;
      accumulator_value = seq_load_value;
      integrate = seq_integrate || seq_shift != 0;
      gain_active = seq_integrate ? cal_gain : 8'd0;
      shift_active = seq_shift;
    end
  end

  logic signed [5:0]        error;
  logic signed [14:0]       step;
  logic signed [WIDTH+1:0]  sum;
  logic [WIDTH-1:0]         accumulator_next;

  assign error = $signed({1'b0, code, 1'b0}) - 6'sd15;
  assign step = error * $signed({1'b0, gain_active});
  assign sum = $signed({2'b00, accumulator}) + step + shift_active;

  assign accumulator_next = (sum < 0) ? '0 : (sum > $signed({2'b00, TOP})) ? TOP : sum[WIDTH-1:0];

  // first-order delta-sigma: the fraction's carry reaches the DAC's LSB
  logic [FRACTION-1:0] residue;
  logic [FRACTION:0]   dither;
  logic [10:0]         dac_next;

  assign dither = {1'b0, residue} + {1'b0, accumulator_next[FRACTION-1:0]};
  assign dac_next = {1'b0, accumulator_next[WIDTH-1:FRACTION]} + {10'd0, dither[FRACTION]};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code_q <= 4'd8;
      accumulator <= {10'd512, {FRACTION{1'b0}}};
      residue <= '0;
      dac <= 10'd512;
    end else begin
      code_q <= code;
      if (accumulator_load) begin
        accumulator <= accumulator_value;
        residue <= '0;
        dac <= accumulator_value[WIDTH-1:FRACTION];
      end else if (integrate) begin
        accumulator <= accumulator_next;
        residue <= dither[FRACTION-1:0];
        dac <= dac_next[10] ? 10'd1023 : dac_next[9:0];
      end
    end
  end

  // outputs
  assign band = manual ? band_register : seq_band;
  assign cp_mode = lost ? PARKED : manual ? cp_mode_register : seq_cp_mode;
  assign cp_trim = manual ? cp_trim_register : seq_cp_trim;
  assign meas_en = manual ? meas_en_register : seq_meas_en;
  assign div_rst = manual ? div_rst_register : seq_div_rst;
  assign lock = locked && !lost;
  assign ref_lost = lost;
  assign cal_fail = failed;

  // read back
  always_comb begin
    case (paddr)
      ADDR_CONTROL: prdata = {4'd0, manual, meas_en_register, div_rst_register, integral_en};
      ADDR_BAND: prdata = {4'd0, band_register};
      ADDR_PRESET_LOW: prdata = preset_low;
      ADDR_PRESET_HIGH: prdata = {6'd0, preset_high};
      ADDR_CP: prdata = {1'b0, cp_mode_register, cp_trim_register};
      ADDR_M: prdata = {4'd0, m};
      ADDR_GAIN: prdata = gain;
      ADDR_DAC_LOW: prdata = 8'(dac);
      ADDR_DAC_HIGH: prdata = 8'(dac >> 8);
      ADDR_CODE: prdata = {4'd0, code_q};
      ADDR_PRESET_FRACTION: prdata = preset_fraction;
      ADDR_STATUS: prdata = {cal_fail, ref_lost, lock, state};
      ADDR_TRIM_RESULT: prdata = {3'd0, cal_trim};
      ADDR_GAIN_RESULT: prdata = cal_gain;
      ADDR_BAND_STEP: prdata = band_step;
      default: prdata = 8'd0;
    endcase
  end

endmodule
