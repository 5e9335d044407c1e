// Sampling phase centring

module devis_centring #(
    parameter int STEP = 2,
    parameter int DWELL_CYCLES = 16,
    parameter int SETTLE_WAIT = 6,
    parameter int ERROR_LIMIT = 2,
    parameter int RANGE = 64,
    parameter int RELOCK_CYCLES = 64,
    parameter int PASSES = 8,
    parameter int BIAS_SETTLE_CYCLES = 256,
    parameter int TOLERANCE = 2,
    parameter int GAIN_SHIFT = 1,
    parameter int DELTA_LIMIT = 16,
    parameter int BIAS_LIMIT = 56
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              abort,
    input  logic [15:0]       error,
    input  logic [15:0]       reference,
    input  logic [15:0]       phase0_mask,
    input  logic [1:0]        phase_ok,
    input  logic              at_target,
    input  logic signed [7:0] bias,
    output logic              busy,
    output logic              done,
    output logic              converged,
    output logic              hold,
    output logic              zero_thresholds,
    output logic signed [8:0] offset_target,
    output logic              integral_clear,
    output logic              fast,
    output logic              bias_load,
    output logic signed [7:0] bias_value,
    output logic signed [7:0] early_even,
    output logic signed [7:0] late_even,
    output logic signed [7:0] early_odd,
    output logic signed [7:0] late_odd
);

    typedef enum logic [3:0] {IDLE, MOVE, SETTLE, COUNT, JUDGE, RETURN, RELOCK, EVALUATE, WAIT_BIAS} state_t;

    state_t            state;
    logic              late_side;
    logic signed [7:0] position;
    logic [1:0]        found;
    logic [7:0]        count_even;
    logic [7:0]        count_odd;
    logic [8:0]        timer;
    logic [3:0]        pass;
    logic [2:0]        shift;
    logic              last_positive;
    logic [15:0]       mismatch;
    logic [4:0]        new_even;
    logic [4:0]        new_odd;
    logic signed [7:0] low_edge;
    logic signed [7:0] high_edge;
    logic signed [8:0] middle;
    logic [2:0]        next_shift;
    logic signed [8:0] delta;
    logic signed [9:0] bias_sum;
    logic [1:0]        judged;
    logic              lost;
    logic signed [7:0] bias_good;
    logic              recovering;

    localparam logic signed [7:0] STEP_CODES = 8'(STEP);
    localparam logic signed [7:0] RANGE_CODES = 8'(RANGE);

    function automatic logic [4:0] ones16(input logic [15:0] value);
        ones16 = 5'($countones(value));
    endfunction

    // count error-slicer decisions that differ from the reference
    assign mismatch = error ^ reference;
    assign new_even = ones16(mismatch & phase0_mask);
    assign new_odd  = ones16(mismatch & ~phase0_mask);

    assign busy = (state != IDLE);

    // after a lost lock, find the rate again on the fast integral gain
    assign fast = recovering && (timer < 9'(BIAS_SETTLE_CYCLES / 2));
    assign hold = (state == MOVE) || (state == SETTLE) || (state == COUNT) || (state == JUDGE) || (state == RETURN);
    assign zero_thresholds = (state == MOVE) || (state == SETTLE) || (state == COUNT) || (state == JUDGE);
    assign offset_target = (state == RETURN || !hold) ? 9'sd0 : 9'(position) <<< 1;

    // phases whose edge this step has found
    assign judged = found | {count_odd >= 8'(ERROR_LIMIT), count_even >= 8'(ERROR_LIMIT)};

    // middle of the common opening, in half codes
    assign low_edge  = (phase_ok == 2'b01 || (phase_ok == 2'b11 && early_even > early_odd)) ? early_even : early_odd;
    assign high_edge = (phase_ok == 2'b01 || (phase_ok == 2'b11 && late_even < late_odd)) ? late_even : late_odd;

    always_comb begin
        middle = 9'(low_edge) + 9'(high_edge);
        next_shift = (pass != 0 && (middle > 0) != last_positive && shift != 3'd7) ? shift + 3'd1 : shift;
        delta = middle >>> (next_shift + 3'(GAIN_SHIFT));
        if (delta == 0) delta = (middle > 0) ? 9'sd1 : -9'sd1;
        if (delta > 9'(DELTA_LIMIT)) delta = 9'(DELTA_LIMIT);
        if (delta < -9'(DELTA_LIMIT)) delta = -9'(DELTA_LIMIT);
        bias_sum = 10'(bias) + 10'(delta);
        if (bias_sum > 10'(BIAS_LIMIT)) bias_sum = 10'(BIAS_LIMIT);
        if (bias_sum < -10'(BIAS_LIMIT)) bias_sum = -10'(BIAS_LIMIT);
    end

    // An opening of one step either side means the last bias pushed the loop off its
    // lock, because a bias beyond the vote's reach makes the phase run away.
    assign lost = (low_edge >= -STEP_CODES) && (high_edge <= STEP_CODES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            late_side <= 1'b0;
            position <= '0;
            found <= '0;
            count_even <= '0;
            count_odd <= '0;
            timer <= '0;
            pass <= '0;
            shift <= '0;
            last_positive <= 1'b0;
            done <= 1'b0;
            converged <= 1'b0;
            bias_load <= 1'b0;
            bias_value <= '0;
            bias_good <= '0;
            recovering <= 1'b0;
            integral_clear <= 1'b0;
            early_even <= '0;
            late_even <= '0;
            early_odd <= '0;
            late_odd <= '0;
        end else begin
            done <= 1'b0;
            bias_load <= 1'b0;
            integral_clear <= 1'b0;
            if (abort) state <= IDLE;
            else case (state)
                IDLE: begin
                    if (start) begin
                        pass <= '0;
                        shift <= '0;
                        converged <= 1'b0;
                        late_side <= 1'b0;
                        position <= -STEP_CODES;
                        found <= ~phase_ok;
                        if (phase_ok == 2'b00) done <= 1'b1;
                        else state <= MOVE;
                    end
                end

                // ramp to the next phase and let the codes settle
                MOVE: begin
                    timer <= '0;
                    if (at_target) state <= SETTLE;
                end

                SETTLE: begin
                    count_even <= '0;
                    count_odd <= '0;
                    if (timer == 9'(SETTLE_WAIT - 1)) begin
                        timer <= '0;
                        state <= COUNT;
                    end else begin
                        timer <= timer + 9'd1;
                    end
                end

                COUNT: begin
                    count_even <= (count_even > 8'd200) ? count_even : count_even + 8'(new_even);
                    count_odd <= (count_odd > 8'd200) ? count_odd : count_odd + 8'(new_odd);
                    if (timer == 9'(DWELL_CYCLES - 1)) begin
                        timer <= '0;
                        state <= JUDGE;
                    end else begin
                        timer <= timer + 9'd1;
                    end
                end

                // note the first failing phase on each side, for each slicer phase
                JUDGE: begin
                    found <= judged;
                    if (!found[0] && judged[0]) begin
                        if (late_side) late_even <= position; else early_even <= position;
                    end
                    if (!found[1] && judged[1]) begin
                        if (late_side) late_odd <= position; else early_odd <= position;
                    end
                    if (judged == 2'b11) begin
                        state <= RETURN;
                    end else if (position >= RANGE_CODES || position <= -RANGE_CODES) begin
                        if (!judged[0]) begin
                            if (late_side) late_even <= position; else early_even <= position;
                        end
                        if (!judged[1]) begin
                            if (late_side) late_odd <= position; else early_odd <= position;
                        end
                        state <= RETURN;
                    end else begin
                        position <= late_side ? position + STEP_CODES : position - STEP_CODES;
                        state <= MOVE;
                    end
                end

                // back to the lock point, then let the loop run before the other side
                RETURN: begin
                    timer <= '0;
                    if (at_target) state <= RELOCK;
                end

                RELOCK: begin
                    if (timer == 9'(RELOCK_CYCLES - 1)) begin
                        timer <= '0;
                        if (!late_side) begin
                            late_side <= 1'b1;
                            position <= STEP_CODES;
                            found <= ~phase_ok;
                            state <= MOVE;
                        end else begin
                            state <= EVALUATE;
                        end
                    end else begin
                        timer <= timer + 9'd1;
                    end
                end

                // move the bias toward the middle of the opening
                EVALUATE: begin
                    if (lost && pass != 0) begin
                        bias_value <= bias_good;
                        bias_load <= 1'b1;
                        integral_clear <= 1'b1;
                        recovering <= 1'b1;
                        shift <= (shift == 3'd7) ? shift : shift + 3'd1;
                        timer <= '0;
                        if (pass == 4'(PASSES - 1)) begin
                            done <= 1'b1;
                            state <= IDLE;
                        end else begin
                            pass <= pass + 4'd1;
                            state <= WAIT_BIAS;
                        end
                    end else if (middle <= 9'(TOLERANCE) && middle >= -9'(TOLERANCE)) begin
                        converged <= 1'b1;
                        done <= 1'b1;
                        state <= IDLE;
                    end else if (pass == 4'(PASSES - 1)) begin
                        done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        bias_value <= bias_sum[7:0];
                        bias_load <= 1'b1;
                        bias_good <= bias;
                        shift <= next_shift;
                        last_positive <= (middle > 0);
                        pass <= pass + 4'd1;
                        timer <= '0;
                        state <= WAIT_BIAS;
                    end
                end

                WAIT_BIAS: begin
                    if (timer == 9'(BIAS_SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        recovering <= 1'b0;
                        late_side <= 1'b0;
                        position <= -STEP_CODES;
                        found <= ~phase_ok;
                        state <= MOVE;
                    end else begin
                        timer <= timer + 9'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
