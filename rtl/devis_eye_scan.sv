// Eye scan controller

module devis_eye_scan #(
    parameter int SETTLE_WAIT = 6,
    parameter int DWELL_LIMIT = 4096
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              start,
    input  logic signed [7:0] scan_phase,
    input  logic              select,
    input  logic [15:0]       dwell,
    input  logic [15:0]       error,
    input  logic [15:0]       reference,
    input  logic [15:0]       phase0_mask,
    input  logic              at_target,
    output logic              busy,
    output logic              done,
    output logic              hold,
    output logic              threshold_active,
    output logic              active_select,
    output logic signed [8:0] offset_target,
    output logic [15:0]       count
);

    typedef enum logic [2:0] {IDLE, MOVE, SETTLE, COUNT, RETURN, FINISH} state_t;

    state_t            state;
    logic [15:0]       timer;
    logic [15:0]       dwell_cycles;
    logic signed [7:0] target;
    logic [4:0]        new_errors;
    logic [16:0]       count_sum;

    function automatic logic [4:0] ones16(input logic [15:0] value);
        ones16 = 5'($countones(value));
    endfunction

    // count the scanned slicer's decisions that differ from the reference
    assign new_errors = ones16((error ^ reference) & (active_select ? ~phase0_mask : phase0_mask));
    assign count_sum = {1'b0, count} + 17'(new_errors);

    assign busy = (state != IDLE);
    assign hold = busy;
    assign threshold_active = (state == MOVE) || (state == SETTLE) || (state == COUNT);
    assign offset_target = threshold_active ? 9'(target) <<< 1 : 9'sd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            dwell_cycles <= '0;
            target <= '0;
            active_select <= 1'b0;
            done <= 1'b0;
            count <= '0;
        end else if (!enable) begin
            state <= IDLE;
        end else begin
            case (state)
                IDLE: begin
                    if (start && enable) begin
                        done <= 1'b0;
                        count <= '0;
                        target <= scan_phase;
                        active_select <= select;
                        dwell_cycles <= (dwell == 16'd0) ? 16'd1 : (dwell > 16'(DWELL_LIMIT)) ? 16'(DWELL_LIMIT) : dwell;
                        state <= MOVE;
                    end
                end

                // ramp to the point and let the codes settle
                MOVE: begin
                    timer <= '0;
                    if (at_target) state <= SETTLE;
                end

                SETTLE: begin
                    if (timer == 16'(SETTLE_WAIT - 1)) begin
                        timer <= '0;
                        state <= COUNT;
                    end else begin
                        timer <= timer + 16'd1;
                    end
                end

                // count for the bounded dwell
                COUNT: begin
                    count <= count_sum[16] ? 16'hFFFF : count_sum[15:0];
                    if (timer == dwell_cycles - 16'd1) begin
                        timer <= '0;
                        state <= RETURN;
                    end else begin
                        timer <= timer + 16'd1;
                    end
                end

                // back to the lock point before the loop resumes
                RETURN: begin
                    timer <= '0;
                    if (at_target) state <= FINISH;
                end

                FINISH: begin
                    if (timer == 16'(SETTLE_WAIT - 1)) begin
                        done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        timer <= timer + 16'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
