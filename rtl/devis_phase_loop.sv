// Second-order phase loop on a phase accumulator

module devis_phase_loop #(
    parameter int KI_FAST = 128,
    parameter int KI_SLOW = 8,
    parameter int INTEGRAL_LIMIT = 24576,
    parameter int AVERAGE_SHIFT = 10,
    parameter int FAST_SHIFT = 8
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [5:0]  vote,
    input  logic [4:0]         estimates,
    input  logic signed [7:0]  bias,
    input  logic               enable,
    input  logic               integral_enable,
    input  logic               fast,
    input  logic               integral_clear,
    input  logic signed [8:0]  offset_target,
    output logic [6:0]         pi_code,
    output logic signed [15:0] integral,
    output logic               at_target
);

    // one code is 2^16 in the accumulator and the integral
    localparam logic signed [23:0] HALF_CODE = 24'sd32768;
    localparam logic signed [16:0] LIMIT = 17'(INTEGRAL_LIMIT);

    logic [22:0]               phase;
    logic [5:0]                bias_fraction;
    logic signed [12:0]        bias_product;
    logic signed [8:0]         offset;
    logic                      was_fast;
    logic [9:0]                fast_cycles;
    logic signed [15:0]        rate;
    logic signed [15:0]        held_rate;
    logic signed [15:0]        measured;
    logic signed [15:0]        estimate;
    logic                      estimate_valid;
    logic signed [15+AVERAGE_SHIFT:0] average;
    logic signed [15+FAST_SHIFT:0] fast_average;
    logic [6:0]                fraction_sum;
    logic signed [7:0]         total;
    logic signed [1:0]         direction;
    logic signed [16:0]        integral_next;
    logic signed [23:0]        proportional;
    logic signed [23:0]        ramp;
    logic signed [23:0]        settling;
    logic signed [23:0]        dither;
    logic signed [23:0]        correction;
    logic                      was_enabled;
    logic [7:0]                tracked;

    // The bias is counted once for each estimate in the vote, in 1/64 of an estimate,
    // so its reach does not depend on how many transitions a cycle holds. Its fraction
    // is dithered, so the lock point moves smoothly with it.
    assign bias_product = bias * $signed({1'b0, estimates});
    assign fraction_sum = {1'b0, bias_fraction} + {1'b0, bias_product[5:0]};
    assign total = 8'(vote) + 8'(bias_product >>> 6) + $signed({7'b0, fraction_sum[6]});
    assign direction = (total > 0) ? 2'sd1 : (total < 0) ? -2'sd1 : 2'sd0;

    // integral step, held at its limit
    always_comb begin
        integral_next = 17'(integral);
        if (direction > 0) integral_next = integral_next + 17'(fast ? KI_FAST : KI_SLOW);
        if (direction < 0) integral_next = integral_next - 17'(fast ? KI_FAST : KI_SLOW);
        if (integral_next > LIMIT) integral_next = LIMIT;
        if (integral_next < -LIMIT) integral_next = -LIMIT;
    end

    // The proportional path, the settling step and the ramp never act together, so with
    // the integral below 3/8 code the code moves less than one step a cycle.
    assign proportional = !enable ? 24'sd0 : (direction > 0) ? HALF_CODE : (direction < 0) ? -HALF_CODE : 24'sd0;
    assign settling = (enable || correction == 0) ? 24'sd0
                      : (correction > HALF_CODE) ? HALF_CODE : (correction < -HALF_CODE) ? -HALF_CODE : correction;
    assign ramp = (enable || correction != 0) ? 24'sd0
                  : (offset < offset_target) ? HALF_CODE : (offset > offset_target) ? -HALF_CODE : 24'sd0;
    assign at_target = (offset == offset_target);

    assign pi_code = phase[22:16];
    assign measured = estimate_valid ? estimate : 16'(average >>> AVERAGE_SHIFT);
    assign held_rate = (17'(measured) > LIMIT) ? 16'(LIMIT) : (17'(measured) < -LIMIT) ? 16'(-LIMIT) : measured;
    assign rate = enable ? integral : held_rate;

    // measure the rate from the phase itself, for holds
    devis_rate_estimator rate_estimator (
        .clk(clk), .rst_n(rst_n), .clear(integral_clear), .tracking(enable),
        .step(18'(proportional) + 18'(rate)), .rate(estimate), .valid(estimate_valid)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            bias_fraction <= '0;
            offset <= '0;
            integral <= '0;
            average <= '0;
            fast_average <= '0;
            fast_cycles <= '0;
            was_fast <= 1'b0;
            was_enabled <= 1'b0;
            tracked <= '0;
            dither <= '0;
            correction <= '0;
        end else begin
            bias_fraction <= fraction_sum[5:0];
            phase <= phase + 23'(proportional) + 23'(24'(rate)) + 23'(settling) + 23'(ramp);

            if (ramp != 0) offset <= (offset < offset_target) ? offset + 9'sd1 : offset - 9'sd1;

            // When a hold begins, step back to the mean of the last 32 cycles first, so that
            // the hold does not keep the loop's dither. Only a loop that has tracked for 128
            // cycles is stepped, because just after a hold the mean is still catching up.
            was_enabled <= enable;
            if (!enable) tracked <= '0;
            else if (!tracked[7]) tracked <= tracked + 8'd1;
            if (enable) dither <= dither + proportional - ((dither + proportional) >>> 5);
            if (was_enabled && !enable && tracked[7]) correction <= -dither;
            else correction <= correction - settling;

            // The integral dithers by several fast steps, so the slow gain starts from its
            // average over the fast gain, once that average spans 512 cycles. While the loop
            // is held the phase advances at the measured rate, or at the long average of the
            // integral until a measure exists.
            was_fast <= fast;
            if (integral_clear) begin
                integral <= '0;
                average <= '0;
                fast_average <= '0;
                fast_cycles <= '0;
            end else if (enable && was_fast && !fast && fast_cycles[9]) begin
                integral <= 16'(fast_average >>> FAST_SHIFT);
                average <= (16 + AVERAGE_SHIFT)'(16'(fast_average >>> FAST_SHIFT)) <<< AVERAGE_SHIFT;
            end else if (enable) begin
                if (integral_enable) integral <= integral_next[15:0];
                if (fast) fast_average <= fast_average + (16 + FAST_SHIFT)'(integral) - (fast_average >>> FAST_SHIFT);
                if (fast && !fast_cycles[9]) fast_cycles <= fast_cycles + 10'd1;
                average <= average + (16 + AVERAGE_SHIFT)'(integral) - (average >>> AVERAGE_SHIFT);
            end
        end
    end

endmodule
