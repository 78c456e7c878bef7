// Start-up sequencer, calibration, offset trim and lock detection of foydl.
// After the bias wait it finds the band with a binary search on short counts,
// counts the result and its slower neighbour at both ends of the preset range
// and keeps the band that holds the target nearest its centre. The two end
// counts set icp and the vctrl preset; then the ring is captured, the trim is
// searched from the early samples and tracked, and lock is judged on them.
// A wake from standby and the return of a lost reference keep the band: they
// preset vctrl from the stored code and correct it from one count.

module foydl_sequencer #(
  parameter int BiasCycles     = 25,
  parameter int SettleCycles   = 5,
  parameter int WakeCycles     = 10,
  parameter int AcquireCycles  = 16,
  parameter int TrimSettle     = 4,
  parameter int TrimSamples    = 4,
  parameter int TrackInterval  = 8,
  parameter int LockWindow     = 16,
  parameter int LossRun        = 64,
  parameter int RecaptureRun   = 32,
  parameter int ShortTarget    = 32,
  parameter int LongTarget     = 128,
  // icp weights: 8192 * T_ref * Icp_eff(code) / (C * preset span * LongTarget),
  // with Icp_eff from settled detector events on a free vctrl and C = 0.705 pF,
  // the pump and filter node as the model bench measures them at tt (geometric
  // DAC, 51.7 to 218 uA).
  parameter logic [71:0] IcpWeight = {9'd222, 9'd178, 9'd144, 9'd117, 9'd96, 9'd79, 9'd64, 9'd53},
  // The end counts see the ring's gain but not the pump's current over the
  // filter capacitance, which is about 1.2 times its tt value at fast. The
  // delay line's memory (alpha near 0.38) slows the loop's slower mode, so the
  // target is 0.40 * 8192, which puts that mode near 9.7 MHz at tt.
  parameter int GainTarget     = 3277
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       standby_request,
  input  logic       manual_band,
  input  logic       manual_trim,
  input  logic       trim_enable,
  input  logic [3:0] band_setting,
  input  logic       restart,

  input  logic       early,
  input  logic       skip,
  input  logic       reference_lost,
  output logic       reference_clear,

  output logic       count_start,
  output logic       count_long,
  input  logic       count_done,
  input  logic       count_idle,
  input  logic [8:0] count_value,

  output logic [3:0] band,
  output logic [2:0] icp_auto,
  output logic [6:0] trim,
  output logic [5:0] preset,
  output logic       preset_en,
  output logic       iso,
  output logic       inj_en,
  output logic       capture,
  output logic       load,
  output logic       pump_en,
  output logic       standby,

  output logic       locked,
  output logic       lock_lost,
  output logic       cal_fail,
  output logic       busy
);

  typedef enum logic [4:0] {
    DISABLED, BIAS, SEARCH_SETTLE, SEARCH_COUNT, ENDS_SETTLE, ENDS_COUNT,
    CHOOSE, ICP_SEARCH, PRESET_CODE, PRESET_START, PRESET, CLEAR, CAPTURE, RELEASE, ACQUIRE,
    TRIM_SETTLE, TRIM_SAMPLE, TRACK, STANDBY, WAKE, RETURN, CHECK_COUNT, FAIL
  } state_t;

  localparam logic [5:0] PresetCentre = 6'd32;
  localparam logic [5:0] PresetTop    = 6'd63;

  state_t      state;
  logic [7:0]  timer;

  // calibration results
  logic [2:0]  bit_index;
  logic [3:0]  band_work;
  logic [3:0]  band_first;
  logic [3:0]  band_second;
  logic        two_bands;
  logic [1:0]  measure;
  logic [8:0]  counts [4];
  logic [8:0]  span_low;
  logic [8:0]  span;
  logic [5:0]  preset_work;
  logic [6:0]  trim_work;
  logic        calibrated;
  logic        trim_done;
  logic        wake_check;
  logic        correcting;

  // early statistics
  logic [3:0]  ones;
  logic [3:0]  samples;
  logic [3:0]  interval;

  // lock detection
  logic [4:0]  window;
  logic        seen_high;
  logic        seen_low;
  logic        seen_skip;
  logic        last_early;
  logic [6:0]  sign_run;
  logic [5:0]  skip_run;

  // A higher band code is slower, so the search keeps a band bit while the
  // ring still counts at least the target.
  logic [3:0]  search_result;
  assign search_result = count_value >= 9'(ShortTarget) ? band : band_work;

  // band choice
  logic        holds_first;
  logic        holds_second;
  logic [9:0]  distance_first;
  logic [9:0]  distance_second;
  logic        take_second;

  function automatic logic [9:0] distance(input logic [8:0] low, input logic [8:0] high);
    logic [9:0] sum;
    sum = 10'(low) + 10'(high);
    return sum >= 10'(2 * LongTarget) ? sum - 10'(2 * LongTarget) : 10'(2 * LongTarget) - sum;
  endfunction

  // loop gain of one icp code for the measured span, against the target
  logic [3:0]  icp_index;
  logic [17:0] icp_product;
  logic [17:0] icp_error;
  logic [17:0] icp_best_error;
  assign icp_product = 18'(span) * 18'(IcpWeight[icp_index[2:0]*9 +: 9]);
  assign icp_error   = icp_product > 18'(GainTarget) ? icp_product - 18'(GainTarget)
                                                      : 18'(GainTarget) - icp_product;

  assign holds_first     = counts[0] <= 9'(LongTarget) && counts[1] >= 9'(LongTarget);
  assign holds_second    = two_bands && counts[2] <= 9'(LongTarget) && counts[3] >= 9'(LongTarget);
  assign distance_first  = distance(counts[0], counts[1]);
  assign distance_second = distance(counts[2], counts[3]);
  assign take_second     = holds_second && (!holds_first || distance_second < distance_first);

  // preset interpolation, one bit a cycle
  logic [5:0]  preset_trial;
  logic [16:0] reached;
  logic [16:0] goal;
  assign preset_trial = preset_work | (6'd1 << bit_index);
  assign goal         = 17'(LongTarget) * 17'(PresetTop);
  assign reached      = 17'(span_low) * 17'(PresetTop) + 17'(preset_trial) * 17'(span);

  logic [16:0] floor_reached;
  logic [17:0] residual_twice;
  assign floor_reached  = 17'(span_low) * 17'(PresetTop) + 17'(preset_work) * 17'(span);
  assign residual_twice = {goal - floor_reached, 1'b0};

  // early samples so far, this cycle's included
  logic [4:0] votes;
  assign votes = 5'(ones) + 5'(early);

  logic [6:0] trim_trial;
  logic [6:0] trim_result;
  assign trim_trial  = trim_work | (7'd1 << bit_index);
  assign trim_result = {votes, 1'b0} > 6'(TrimSamples) ? trim_trial : trim_work;

  // The wake count has the end counts' length. A 32-cycle count resolves only
  // 3 %, and the loop does not pull in from a start that far off.
  logic [9:0]  shifted_low;
  logic [8:0]  drifted_low;
  logic        drifted;
  assign shifted_low = 10'(span_low) + 10'(count_value);
  assign drifted_low = shifted_low < 10'(LongTarget) ? 9'd0
                     : shifted_low - 10'(LongTarget) > 10'h1ff ? 9'h1ff
                     : 9'(shifted_low - 10'(LongTarget));
  assign drifted     = count_value != 9'(LongTarget);

  assign busy = state != DISABLED && state != TRACK && state != STANDBY && state != FAIL;

  // The flag of a lost reference is cleared once the loop is off in this state.
  assign reference_clear = state == RETURN || state == STANDBY || state == FAIL || state == DISABLED;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= DISABLED;
      timer       <= '0;
      bit_index   <= '0;
      band_work   <= '0;
      band_first  <= 4'd8;
      band_second <= 4'd9;
      two_bands   <= 1'b0;
      measure     <= '0;
      for (int i = 0; i < 4; i++)
        counts[i] <= '0;
      span_low    <= '0;
      span        <= '0;
      icp_index   <= '0;
      preset_work <= '0;
      icp_best_error <= '0;
      trim_work   <= '0;
      calibrated  <= 1'b0;
      trim_done   <= 1'b0;
      wake_check  <= 1'b0;
      correcting  <= 1'b0;
      ones        <= '0;
      samples     <= '0;
      interval    <= '0;
      window      <= '0;
      seen_high   <= 1'b0;
      seen_low    <= 1'b0;
      seen_skip   <= 1'b0;
      last_early  <= 1'b0;
      sign_run    <= '0;
      skip_run    <= '0;
      count_start <= 1'b0;
      count_long  <= 1'b0;
      band        <= 4'd8;
      icp_auto    <= 3'd3;
      trim        <= 7'd64;
      preset      <= PresetCentre;
      preset_en   <= 1'b0;
      iso         <= 1'b1;
      inj_en      <= 1'b0;
      capture     <= 1'b0;
      load        <= 1'b1;
      pump_en     <= 1'b0;
      standby     <= 1'b1;
      locked      <= 1'b0;
      lock_lost   <= 1'b0;
      cal_fail    <= 1'b0;
    end else begin
      count_start <= 1'b0;
      lock_lost   <= 1'b0;
      if (timer != 0)
        timer <= timer - 8'd1;

      // skipped injections while the loop runs
      if (inj_en && !capture && skip)
        skip_run <= skip_run == 6'(RecaptureRun) ? skip_run : skip_run + 6'd1;
      else
        skip_run <= '0;

      if (!enable) begin
        state     <= DISABLED;
        standby   <= 1'b1;
        iso       <= 1'b1;
        preset_en <= 1'b0;
        inj_en    <= 1'b0;
        capture   <= 1'b0;
        load      <= 1'b1;
        pump_en   <= 1'b0;
        locked    <= 1'b0;
        cal_fail  <= 1'b0;
      end else if (restart || state == DISABLED) begin
        state      <= BIAS;
        timer      <= 8'(BiasCycles);
        standby    <= 1'b0;
        iso        <= 1'b0;
        preset     <= PresetCentre;
        preset_en  <= 1'b1;
        inj_en     <= 1'b0;
        capture    <= 1'b0;
        load       <= 1'b0;
        pump_en    <= 1'b0;
        locked     <= 1'b0;
        cal_fail   <= 1'b0;
        calibrated <= 1'b0;
        trim_done  <= 1'b0;
        wake_check <= 1'b0;
        correcting <= 1'b0;
        trim       <= 7'd64;
        band       <= manual_band ? band_setting : 4'd8;
      end else if (standby_request && state != STANDBY && state != FAIL) begin
        state     <= STANDBY;
        standby   <= 1'b1;
        iso       <= 1'b1;
        preset_en <= 1'b0;
        inj_en    <= 1'b0;
        capture   <= 1'b0;
        load      <= 1'b1;
        pump_en   <= 1'b0;
        locked    <= 1'b0;
      end else if (reference_lost && state != RETURN && state != STANDBY && state != FAIL) begin
        // The pins are already gated by the flag; the codes are kept.
        state     <= RETURN;
        preset_en <= 1'b0;
        inj_en    <= 1'b0;
        capture   <= 1'b0;
        load      <= 1'b1;
        pump_en   <= 1'b0;
        locked    <= 1'b0;
        lock_lost <= locked;
      end else begin
        case (state)
          BIAS: begin
            if (timer == 0) begin
              timer <= 8'(SettleCycles);
              if (manual_band) begin
                band_first <= band_setting;
                two_bands  <= 1'b0;
                measure    <= 2'd0;
                band       <= band_setting;
                preset     <= 6'd0;
                state      <= ENDS_SETTLE;
              end else begin
                bit_index <= 3'd3;
                band_work <= 4'd0;
                band      <= 4'd8;
                state     <= SEARCH_SETTLE;
              end
            end
          end

          // binary band search at the preset centre
          SEARCH_SETTLE: begin
            if (timer == 0) begin
              count_start <= 1'b1;
              count_long  <= 1'b0;
              state       <= SEARCH_COUNT;
            end
          end
          SEARCH_COUNT: begin
            if (count_done) begin
              band_work <= search_result;
              if (bit_index == 0) begin
                band_first  <= search_result;
                band_second <= search_result == 4'd15 ? 4'd14 : search_result + 4'd1;
                band        <= search_result;
                two_bands   <= 1'b1;
                measure     <= 2'd0;
                preset      <= 6'd0;
                state       <= ENDS_SETTLE;
              end else begin
                band      <= search_result | (4'd1 << (bit_index - 3'd1));
                bit_index <= bit_index - 3'd1;
                state     <= SEARCH_SETTLE;
              end
              timer <= 8'(SettleCycles);
            end
          end

          // both bands at both preset ends
          ENDS_SETTLE: begin
            if (timer == 0) begin
              count_start <= 1'b1;
              count_long  <= 1'b1;
              state       <= ENDS_COUNT;
            end
          end
          ENDS_COUNT: begin
            if (count_done) begin
              counts[measure] <= count_value;
              if (measure == 2'd3 || (measure == 2'd1 && !two_bands)) begin
                state <= CHOOSE;
              end else begin
                measure <= measure + 2'd1;
                band    <= measure[0] ? band_second : band;
                preset  <= measure[0] ? 6'd0 : PresetTop;
                timer   <= 8'(SettleCycles);
                state   <= ENDS_SETTLE;
              end
            end
          end

          CHOOSE: begin
            if (!holds_first && !holds_second) begin
              cal_fail <= 1'b1;
              state    <= FAIL;
            end else begin
              band           <= take_second ? band_second : band_first;
              span_low       <= take_second ? counts[2] : counts[0];
              span           <= take_second ? counts[3] - counts[2] : counts[1] - counts[0];
              icp_index      <= '0;
              icp_best_error <= '1;
              state          <= ICP_SEARCH;
            end
          end

          // icp code whose loop gain lies nearest the target, one code a cycle
          ICP_SEARCH: begin
            if (icp_error < icp_best_error) begin
              icp_best_error <= icp_error;
              icp_auto       <= icp_index[2:0];
            end
            if (icp_index == 4'd7) begin
              preset_work <= '0;
              bit_index   <= 3'd5;
              state       <= PRESET_CODE;
            end else begin
              icp_index <= icp_index + 4'd1;
            end
          end

          // preset code that interpolates the target between the two end counts
          PRESET_CODE: begin
            if (reached <= goal)
              preset_work <= preset_trial;
            if (bit_index == 0) begin
              state <= PRESET_START;
            end else begin
              bit_index <= bit_index - 3'd1;
            end
          end
          PRESET_START: begin
            if (!calibrated || correcting)
              preset <= (residual_twice > 18'(span) && preset_work != PresetTop) ? preset_work + 6'd1
                                                                                  : preset_work;
            calibrated <= 1'b1;
            correcting <= 1'b0;
            preset_en  <= 1'b1;
            timer      <= 8'(SettleCycles);
            state      <= PRESET;
          end
          // A count that a stop or standby cut short must drain first, because
          // the frequency counter takes no start until then.
          PRESET: begin
            if (timer == 0 && wake_check && count_idle) begin
              wake_check  <= 1'b0;
              count_start <= 1'b1;
              count_long  <= 1'b1;
              state       <= CHECK_COUNT;
            end else if (timer == 0 && !wake_check) begin
              preset_en <= 1'b0;
              load      <= 1'b1;
              state     <= CLEAR;
            end
          end

          // count at the stored preset; a drift since calibration moves the
          // low end count and the preset is interpolated again
          CHECK_COUNT: begin
            if (count_done) begin
              if (drifted) begin
                span_low    <= drifted_low;
                preset_work <= '0;
                bit_index   <= 3'd5;
                correcting  <= 1'b1;
                state       <= PRESET_CODE;
              end else begin
                preset_en <= 1'b0;
                load      <= 1'b1;
                state     <= CLEAR;
              end
            end
          end

          // capture: the ring waits for the reference edge
          CLEAR: begin
            inj_en  <= 1'b1;
            capture <= 1'b1;
            state   <= CAPTURE;
          end
          CAPTURE: begin
            // The counter is released one clk50 cycle after capture began, a few
            // hundred ps after a reference edge on which the ring restarted, so
            // its first count is the first ring edge after that reference edge.
            load    <= 1'b0;
            capture <= 1'b0;
            state   <= RELEASE;
          end
          RELEASE: begin
            // The pump waits one more clk50 cycle, because the select flop
            // holds sel high until the reference edge after capture falls.
            pump_en <= 1'b1;
            timer   <= 8'(AcquireCycles);
            state   <= ACQUIRE;
          end
          ACQUIRE: begin
            // A long run of skips may have pumped vctrl far off, so the
            // recapture starts again from the stored preset.
            if (skip_run == 6'(RecaptureRun)) begin
              load    <= 1'b1;
              pump_en <= 1'b0;
              inj_en  <= 1'b0;
              state   <= PRESET_START;
            end else if (timer == 0) begin
              if (trim_done || manual_trim || !trim_enable) begin
                interval <= '0;
                ones     <= '0;
                state    <= TRACK;
              end else begin
                trim_work <= '0;
                bit_index <= 3'd6;
                trim      <= 7'd64;
                timer     <= 8'(TrimSettle);
                state     <= TRIM_SETTLE;
              end
              window    <= '0;
              seen_high <= 1'b0;
              seen_low  <= 1'b0;
              seen_skip <= 1'b0;
              sign_run  <= '0;
            end
          end

          // binary trim search; early means the balance point must move later
          TRIM_SETTLE: begin
            if (skip_run == 6'(RecaptureRun)) begin
              load    <= 1'b1;
              pump_en <= 1'b0;
              inj_en  <= 1'b0;
              trim    <= 7'd64;
              state   <= PRESET_START;
            end else if (timer == 0) begin
              ones    <= '0;
              samples <= '0;
              state   <= TRIM_SAMPLE;
            end
          end
          TRIM_SAMPLE: begin
            ones    <= ones + 4'(early);
            samples <= samples + 4'd1;
            if (samples == 4'(TrimSamples - 1)) begin
              if ({votes, 1'b0} > 6'(TrimSamples)) begin
                if (bit_index == 0) begin
                  trim_work <= trim_trial;
                  trim      <= trim_trial;
                end else begin
                  trim_work <= trim_trial;
                  trim      <= trim_trial | (7'd1 << (bit_index - 3'd1));
                end
              end else begin
                trim <= bit_index == 0 ? trim_work : trim_work | (7'd1 << (bit_index - 3'd1));
              end
              if (bit_index == 0) begin
                if (trim_result == 7'd0 || trim_result == 7'd127) begin
                  cal_fail <= 1'b1;
                  state    <= FAIL;
                end else begin
                  trim_done <= 1'b1;
                  interval  <= '0;
                  ones      <= '0;
                  state     <= TRACK;
                end
              end else begin
                bit_index <= bit_index - 3'd1;
                timer     <= 8'(TrimSettle);
                state     <= TRIM_SETTLE;
              end
            end
          end

          // tracking by one step, and the lock detector
          TRACK: begin
            if (skip_run == 6'(RecaptureRun)) begin
              load    <= 1'b1;
              pump_en <= 1'b0;
              inj_en  <= 1'b0;
              state   <= PRESET_START;
            end

            interval <= interval == 4'(TrackInterval - 1) ? 4'd0 : interval + 4'd1;
            ones     <= interval == 4'(TrackInterval - 1) ? 4'd0 : ones + 4'(early);
            if (interval == 4'(TrackInterval - 1) && trim_enable && !manual_trim) begin
              if ({votes, 1'b0} > 6'(TrackInterval)) begin
                trim <= trim + 7'd1;
                if (trim == 7'd126) begin
                  cal_fail <= 1'b1;
                  state    <= FAIL;
                end
              end else if ({votes, 1'b0} < 6'(TrackInterval)) begin
                trim <= trim - 7'd1;
                if (trim == 7'd1) begin
                  cal_fail <= 1'b1;
                  state    <= FAIL;
                end
              end
            end

            sign_run   <= (early == last_early && sign_run != 7'(LossRun)) ? sign_run + 7'd1
                        : (early == last_early ? sign_run : 7'd1);
            last_early <= early;

            window    <= window == 5'(LockWindow - 1) ? 5'd0 : window + 5'd1;
            seen_high <= window == 5'(LockWindow - 1) ? 1'b0 : seen_high | early;
            seen_low  <= window == 5'(LockWindow - 1) ? 1'b0 : seen_low | !early;
            seen_skip <= window == 5'(LockWindow - 1) ? 1'b0 : seen_skip | skip;

            if (skip || sign_run == 7'(LossRun)) begin
              locked    <= 1'b0;
              lock_lost <= locked;
            end else if (window == 5'(LockWindow - 1) && (seen_high || early) && (seen_low || !early)
                         && !seen_skip) begin
              locked <= 1'b1;
            end
          end

          STANDBY: begin
            if (!standby_request) begin
              if (calibrated) begin
                standby <= 1'b0;
                timer   <= 8'(WakeCycles);
                state   <= WAKE;
              end else begin
                state <= DISABLED;
              end
            end
          end
          // wake: bias first, then the filter switch, then the stored preset
          WAKE: begin
            if (timer == 0) begin
              iso        <= 1'b0;
              load       <= 1'b0;
              wake_check <= 1'b1;
              state      <= PRESET_START;
            end
          end

          // A stopped reference may have left vctrl at a rail, so its return
          // takes the wake path. Before calibration ends it starts again.
          RETURN: begin
            if (!reference_lost) begin
              if (calibrated) begin
                iso        <= 1'b0;
                load       <= 1'b0;
                wake_check <= 1'b1;
                state      <= PRESET_START;
              end else begin
                state <= DISABLED;
              end
            end
          end

          FAIL: ;
          default: state <= DISABLED;
        endcase
      end
    end
  end

endmodule
