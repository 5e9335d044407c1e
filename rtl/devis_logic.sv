// DEVIS lane logic

module devis_logic #(
    parameter int SETTLE_CYCLES = 1_250_000,
    parameter int IDLE_TIMEOUT = 2_500_000,
    parameter int CAL_TIMEOUT = 8192,
    parameter int DATA_TIMEOUT = 2_500_000,
    parameter int DLEV_FIRST = 256,
    parameter int LOCK_CYCLES = 2048,
    parameter int INTEGRAL_FIRST = 256,
    parameter int FAST_CYCLES = 1536,
    parameter int SYNC_TIMEOUT = 256,
    parameter int ALIGN_CYCLES = 64,
    parameter int ALIGN_ATTEMPTS = 8,
    parameter int CENTRE_TIMEOUT = 262_144,
    parameter int CHECK_CYCLES = 4096,
    parameter int CHECK_ERRORS = 0
) (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [3:0]  d0q,
    input  logic [3:0]  e0q,
    input  logic [3:0]  d1q,
    input  logic [3:0]  e1q,
    input  logic        far_end_idle,
    output logic [6:0]  pi_code,
    output logic [7:0]  d0_code,
    output logic [7:0]  e0_code,
    output logic [7:0]  d1_code,
    output logic [7:0]  e1_code,
    output logic        cal_short,
    output logic        clk125,
    output logic [15:0] word,
    output logic        word_valid,
    input  logic [5:0]  reg_addr,
    input  logic        reg_wr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        train_done,
    output logic        train_error
);

    logic        rst250_n;
    logic        rst125_n;
    logic        second_half;
    logic [1:0]  idle_sync;
    logic        idle;

    logic [31:0] raw;
    logic [15:0] data;
    logic [15:0] error;
    logic [15:0] phase0_mask;
    logic [3:0]  flagged;
    logic [1:0]  dlev_ok;
    logic [1:0]  detector_ok;

    logic        start, hold_proportional, hold_dlev, cal_bypass, centre_bypass, align_manual;
    logic        prbs_clear, prbs_resync, order, odd_delay, dlev_load, scan_select, scan_start;
    logic [3:0]  slip;
    logic [31:0] trims;
    logic [9:0]  dlev_value;
    logic [7:0]  bias, scan_phase, scan_threshold;
    logic [15:0] scan_dwell;

    logic [3:0]  state, failed_state;
    logic        cal_start, sequencer_short, dlev_enable, loop_enable, integral_enable, loop_fast;
    logic        integral_clear;
    logic        align_load, resync, loss_enable, count_clear, count_enable, centre_start, locked;
    logic [1:0]  align_value;

    logic        cal_busy, cal_done;
    logic [31:0] cal_codes;
    logic [3:0]  trim_load, stuck, not_quiet;
    logic [31:0] trim_value;

    logic [9:0]  level;
    logic signed [5:0]  vote;
    logic [4:0]  estimates;
    logic signed [15:0] integral;
    logic [6:0]  code;
    logic        at_target;
    logic signed [8:0]  offset_target;

    logic        synced;
    logic [15:0] reference;
    logic [4:0]  word_errors;
    logic [15:0] error_count;
    logic [31:0] bit_count;

    logic        centre_busy, centre_done, centre_converged, centre_hold, zero_thresholds, bias_load;
    logic        centre_clear, centre_fast;
    logic signed [8:0] centre_target;
    logic signed [7:0] bias_value, early_even, late_even, early_odd, late_odd;

    logic        scan_busy, scan_done, scan_hold, threshold_active, active_select;
    logic signed [8:0] scan_target;
    logic [15:0] scan_count;

    logic [31:0] lane_codes;
    logic        lane_short;

    // saturate a threshold sum to the DAC range
    function automatic logic [7:0] saturate(input logic [7:0] trim, input logic [7:0] level_code);
        logic signed [8:0] sum;
        sum = 9'($signed(trim)) + 9'($signed(level_code));
        if (sum > 9'sd127) saturate = 8'sd127;
        else if (sum < -9'sd127) saturate = -8'sd127;
        else saturate = sum[7:0];
    endfunction

    // convert a signed code to the DAC's sign and magnitude
    function automatic logic [7:0] sign_magnitude(input logic [7:0] value);
        sign_magnitude = value[7] ? {1'b1, 7'(-value)} : {1'b0, value[6:0]};
    endfunction

    // resets and the clk125 divider
    devis_reset_sync reset250 (.clk(clk250), .rst_n(rst_n), .sync_rst_n(rst250_n));

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            clk125 <= 1'b0;
            second_half <= 1'b0;
        end else begin
            clk125 <= !clk125;
            second_half <= !second_half;
        end
    end

    devis_reset_sync reset125 (.clk(clk125), .rst_n(rst_n), .sync_rst_n(rst125_n));

    // synchronise the far-end idle bit
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) idle_sync <= '0;
        else idle_sync <= {idle_sync[0], far_end_idle};
    end
    assign idle = idle_sync[1];

    // words from the four demultiplexers
    devis_deserializer deserializer (
        .clk250(clk250), .rst250_n(rst250_n), .second_half(second_half),
        .clk125(clk125), .rst125_n(rst125_n),
        .d0q(d0q), .e0q(e0q), .d1q(d1q), .e1q(e1q),
        .order(order), .odd_delay(odd_delay), .slip(slip),
        .raw(raw), .data(data), .error(error), .word(word)
    );

    // keep flagged slicers out of the loops
    assign phase0_mask = order ? 16'hAAAA : 16'h5555;
    assign flagged     = stuck | not_quiet;
    assign dlev_ok     = {!flagged[2] && !flagged[3], !flagged[0] && !flagged[1]};
    assign detector_ok = {!flagged[3], !flagged[1]} & {2{!flagged[0] && !flagged[2]}};

    devis_registers registers (
        .clk(clk125), .rst_n(rst125_n),
        .reg_addr(reg_addr), .reg_wr(reg_wr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .state(state), .failed_state(failed_state), .locked(locked),
        .train_done(train_done), .train_error(train_error), .synced(synced), .far_end_idle(idle),
        .centre_converged(centre_converged), .cal_busy(cal_busy), .centre_busy(centre_busy),
        .scan_busy(scan_busy), .scan_done(scan_done),
        .align_load(align_load), .align_value(align_value),
        .trim_load(trim_load), .trim_value(trim_value), .stuck(stuck), .not_quiet(not_quiet),
        .dlev(level), .pi_code(code), .integral(integral),
        .bias_load(bias_load), .bias_value(bias_value),
        .error_count(error_count), .bit_count(bit_count), .scan_count(scan_count),
        .early_even(early_even), .late_even(late_even), .early_odd(early_odd), .late_odd(late_odd),
        .start(start), .hold_proportional(hold_proportional), .hold_dlev(hold_dlev),
        .cal_bypass(cal_bypass), .centre_bypass(centre_bypass), .align_manual(align_manual),
        .prbs_clear(prbs_clear), .prbs_resync(prbs_resync),
        .order(order), .odd_delay(odd_delay), .slip(slip), .trims(trims),
        .dlev_load(dlev_load), .dlev_value(dlev_value), .bias(bias),
        .scan_phase(scan_phase), .scan_threshold(scan_threshold), .scan_select(scan_select),
        .scan_start(scan_start), .scan_dwell(scan_dwell)
    );

    devis_sequencer #(
        .SETTLE_CYCLES(SETTLE_CYCLES), .IDLE_TIMEOUT(IDLE_TIMEOUT), .CAL_TIMEOUT(CAL_TIMEOUT),
        .DATA_TIMEOUT(DATA_TIMEOUT), .DLEV_FIRST(DLEV_FIRST), .LOCK_CYCLES(LOCK_CYCLES),
        .INTEGRAL_FIRST(INTEGRAL_FIRST), .FAST_CYCLES(FAST_CYCLES), .SYNC_TIMEOUT(SYNC_TIMEOUT),
        .ALIGN_CYCLES(ALIGN_CYCLES),
        .ALIGN_ATTEMPTS(ALIGN_ATTEMPTS), .CENTRE_TIMEOUT(CENTRE_TIMEOUT),
        .CHECK_CYCLES(CHECK_CYCLES), .CHECK_ERRORS(CHECK_ERRORS)
    ) sequencer (
        .clk(clk125), .rst_n(rst125_n),
        .start(start), .far_end_idle(idle), .cal_bypass(cal_bypass), .centre_bypass(centre_bypass),
        .align_manual(align_manual), .align_now({odd_delay, order}),
        .cal_done(cal_done), .usable(detector_ok != 2'b00), .centre_done(centre_done), .synced(synced),
        .word_errors(word_errors), .error_count(error_count),
        .state(state), .failed_state(failed_state), .cal_start(cal_start), .cal_short(sequencer_short),
        .dlev_enable(dlev_enable), .loop_enable(loop_enable), .integral_enable(integral_enable),
        .loop_fast(loop_fast),
        .integral_clear(integral_clear), .align_load(align_load), .align_value(align_value),
        .resync(resync), .loss_enable(loss_enable), .count_clear(count_clear),
        .count_enable(count_enable), .centre_start(centre_start), .locked(locked),
        .train_done(train_done), .train_error(train_error)
    );

    devis_offset_cal offset_cal (
        .clk(clk125), .rst_n(rst125_n), .start(cal_start), .raw(raw),
        .busy(cal_busy), .done(cal_done), .codes(cal_codes),
        .trim_load(trim_load), .trim_value(trim_value), .stuck(stuck), .not_quiet(not_quiet)
    );

    devis_dlev dlev (
        .clk(clk125), .rst_n(rst125_n),
        .enable(dlev_enable && !hold_dlev && !centre_hold && !scan_hold),
        .data(data), .error(error), .phase0_mask(phase0_mask), .phase_ok(dlev_ok),
        .load(dlev_load), .load_value(dlev_value), .level(level)
    );

    devis_mm_detector detector (
        .clk(clk125), .rst_n(rst125_n), .data(data), .error(error),
        .phase0_mask(phase0_mask), .phase_ok(detector_ok), .vote(vote), .estimates(estimates)
    );

    assign offset_target = centre_busy ? centre_target : scan_target;

    devis_phase_loop phase_loop (
        .clk(clk125), .rst_n(rst125_n), .vote(vote), .estimates(estimates), .bias(bias),
        .enable(loop_enable && !hold_proportional && !centre_hold && !scan_hold),
        .integral_enable(integral_enable), .fast(loop_fast || centre_fast),
        .integral_clear(integral_clear || centre_clear), .offset_target(offset_target),
        .pi_code(code), .integral(integral), .at_target(at_target)
    );

    devis_prbs_checker prbs_checker (
        .clk(clk125), .rst_n(rst125_n), .data(data),
        .resync(resync || prbs_resync), .loss_enable(loss_enable && !scan_hold),
        .count_clear(count_clear || prbs_clear), .count_enable(count_enable && !scan_hold),
        .synced(synced), .reference(reference), .word_errors(word_errors),
        .error_count(error_count), .bit_count(bit_count)
    );

    devis_centring centring (
        .clk(clk125), .rst_n(rst125_n), .start(centre_start), .abort(state != 4'd7),
        .error(error), .reference(reference), .phase0_mask(phase0_mask), .phase_ok(detector_ok),
        .at_target(at_target), .bias(bias),
        .busy(centre_busy), .done(centre_done), .converged(centre_converged), .hold(centre_hold),
        .zero_thresholds(zero_thresholds), .offset_target(centre_target),
        .integral_clear(centre_clear), .fast(centre_fast),
        .bias_load(bias_load), .bias_value(bias_value),
        .early_even(early_even), .late_even(late_even), .early_odd(early_odd), .late_odd(late_odd)
    );

    devis_eye_scan eye_scan (
        .clk(clk125), .rst_n(rst125_n), .enable(train_done), .start(scan_start),
        .scan_phase(scan_phase), .select(scan_select), .dwell(scan_dwell),
        .error(error), .reference(reference), .phase0_mask(phase0_mask), .at_target(at_target),
        .busy(scan_busy), .done(scan_done), .hold(scan_hold), .threshold_active(threshold_active),
        .active_select(active_select), .offset_target(scan_target), .count(scan_count)
    );

    // slicer codes in the clk125 domain
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            lane_codes <= '0;
            lane_short <= 1'b0;
            word_valid <= 1'b0;
        end else begin
            lane_short <= sequencer_short;
            word_valid <= train_done && !scan_hold;
            for (int p = 0; p < 2; p++) begin
                if (cal_busy) begin
                    lane_codes[16*p +: 16] <= cal_codes[16*p +: 16];
                end else begin
                    lane_codes[16*p +: 8] <= trims[16*p +: 8];
                    if (zero_thresholds)
                        lane_codes[16*p + 8 +: 8] <= trims[16*p + 8 +: 8];
                    else if (threshold_active && active_select == p[0])
                        lane_codes[16*p + 8 +: 8] <= saturate(trims[16*p + 8 +: 8], scan_threshold);
                    else
                        lane_codes[16*p + 8 +: 8] <= saturate(trims[16*p + 8 +: 8], {1'b0, level[9:3]});
                end
            end
        end
    end

    // Outputs to the lane load on the edge where clk125 falls, half a clk125 cycle after
    // their sources change, so the interpolator's register takes them a whole clk250 cycle later.
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            pi_code <= '0;
            d0_code <= '0;
            e0_code <= '0;
            d1_code <= '0;
            e1_code <= '0;
            cal_short <= 1'b0;
        end else if (second_half) begin
            pi_code <= code;
            d0_code <= sign_magnitude(lane_codes[7:0]);
            e0_code <= sign_magnitude(lane_codes[15:8]);
            d1_code <= sign_magnitude(lane_codes[23:16]);
            e1_code <= sign_magnitude(lane_codes[31:24]);
            cal_short <= lane_short;
        end
    end

endmodule
