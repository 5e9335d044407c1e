// Bring-up sequencer

module devis_sequencer #(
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
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        far_end_idle,
    input  logic        cal_bypass,
    input  logic        centre_bypass,
    input  logic        align_manual,
    input  logic [1:0]  align_now,
    input  logic        cal_done,
    input  logic        usable,
    input  logic        centre_done,
    input  logic        synced,
    input  logic [4:0]  word_errors,
    input  logic [15:0] error_count,
    output logic [3:0]  state,
    output logic [3:0]  failed_state,
    output logic        cal_start,
    output logic        cal_short,
    output logic        dlev_enable,
    output logic        loop_enable,
    output logic        integral_enable,
    output logic        loop_fast,
    output logic        integral_clear,
    output logic        align_load,
    output logic [1:0]  align_value,
    output logic        resync,
    output logic        loss_enable,
    output logic        count_clear,
    output logic        count_enable,
    output logic        centre_start,
    output logic        locked,
    output logic        train_done,
    output logic        train_error
);

    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] SETTLE      = 4'd1;
    localparam logic [3:0] WAIT_IDLE   = 4'd2;
    localparam logic [3:0] CALIBRATE   = 4'd3;
    localparam logic [3:0] WAIT_DATA   = 4'd4;
    localparam logic [3:0] ADAPT       = 4'd5;
    localparam logic [3:0] ALIGN       = 4'd6;
    localparam logic [3:0] CENTRE      = 4'd7;
    localparam logic [3:0] CHECK       = 4'd8;
    localparam logic [3:0] RUN         = 4'd9;
    localparam logic [3:0] TRAIN_ERROR = 4'd10;

    logic [23:0] timer;
    logic [3:0]  attempts;
    logic        sync_seen;
    logic [1:0]  candidate;

    // time-outs, each counted in cycles
    function automatic logic timed_out(input logic [23:0] cycles, input int limit);
        timed_out = (cycles >= 24'(limit - 1));
    endfunction

    assign cal_short    = (state == CALIBRATE);
    assign dlev_enable  = (state >= ADAPT) && (state <= RUN);
    assign loop_enable  = ((state == ADAPT) && timed_out(timer, DLEV_FIRST)) || ((state > ADAPT) && (state <= RUN));
    assign integral_enable = ((state == ADAPT) && timed_out(timer, INTEGRAL_FIRST)) || ((state > ADAPT) && (state <= RUN));
    assign loop_fast    = (state == ADAPT) && !timed_out(timer, FAST_CYCLES);
    assign loss_enable  = (state == CHECK) || (state == RUN);
    assign count_enable = (state == CHECK) || (state == RUN);
    assign locked       = (state >= CENTRE) && (state <= RUN);
    assign train_done   = (state == RUN);
    assign train_error  = (state == TRAIN_ERROR);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            failed_state <= '0;
            timer <= '0;
            attempts <= '0;
            sync_seen <= 1'b0;
            candidate <= '0;
            cal_start <= 1'b0;
            integral_clear <= 1'b0;
            align_load <= 1'b0;
            align_value <= '0;
            resync <= 1'b0;
            count_clear <= 1'b0;
            centre_start <= 1'b0;
        end else begin
            cal_start <= 1'b0;
            integral_clear <= 1'b0;
            align_load <= 1'b0;
            resync <= 1'b0;
            count_clear <= 1'b0;
            centre_start <= 1'b0;
            timer <= timer + 24'd1;

            if (start) begin
                state <= SETTLE;
                failed_state <= '0;
                timer <= '0;
            end else begin
                case (state)
                    IDLE: begin
                        state <= SETTLE;
                        timer <= '0;
                    end

                    // let the input common mode settle
                    SETTLE: begin
                        if (timed_out(timer, SETTLE_CYCLES)) begin
                            state <= cal_bypass ? WAIT_DATA : WAIT_IDLE;
                            timer <= '0;
                        end
                    end

                    // calibrate offsets while the far end is idle
                    WAIT_IDLE: begin
                        if (far_end_idle) begin
                            state <= CALIBRATE;
                            cal_start <= 1'b1;
                            timer <= '0;
                        end else if (timed_out(timer, IDLE_TIMEOUT)) begin
                            failed_state <= state;
                            state <= TRAIN_ERROR;
                        end
                    end

                    // stop when no slicer phase is left for the loops
                    CALIBRATE: begin
                        if (cal_done && !usable) begin
                            failed_state <= state;
                            state <= TRAIN_ERROR;
                        end else if (cal_done) begin
                            state <= WAIT_DATA;
                            timer <= '0;
                        end else if (timed_out(timer, CAL_TIMEOUT)) begin
                            failed_state <= state;
                            state <= TRAIN_ERROR;
                        end
                    end

                    WAIT_DATA: begin
                        if (!far_end_idle) begin
                            state <= ADAPT;
                            timer <= '0;
                            attempts <= '0;
                            candidate <= align_now;
                            integral_clear <= 1'b1;
                        end else if (timed_out(timer, DATA_TIMEOUT)) begin
                            failed_state <= state;
                            state <= TRAIN_ERROR;
                        end
                    end

                    // adapt dlev, then lock with this word-alignment candidate
                    ADAPT: begin
                        if (timed_out(timer, LOCK_CYCLES)) begin
                            state <= ALIGN;
                            timer <= '0;
                            sync_seen <= 1'b0;
                            resync <= 1'b1;
                        end
                    end

                    // accept the candidate once the checker runs clean
                    ALIGN: if (!resync) begin
                        if (!sync_seen) begin
                            if (synced) begin
                                sync_seen <= 1'b1;
                                timer <= '0;
                            end
                        end

                        if ((sync_seen && (!synced || word_errors != 0))
                            || (!sync_seen && !synced && timed_out(timer, SYNC_TIMEOUT))) begin
                            if (attempts == 4'(ALIGN_ATTEMPTS - 1)) begin
                                failed_state <= state;
                                state <= TRAIN_ERROR;
                            end else begin
                                attempts <= attempts + 4'd1;
                                candidate <= align_manual ? candidate : candidate + 2'd1;
                                align_load <= !align_manual;
                                align_value <= align_manual ? candidate : candidate + 2'd1;
                                integral_clear <= 1'b1;
                                state <= ADAPT;
                                timer <= '0;
                            end
                        end else if (sync_seen && timed_out(timer, ALIGN_CYCLES)) begin
                            state <= centre_bypass ? CHECK : CENTRE;
                            centre_start <= !centre_bypass;
                            count_clear <= centre_bypass;
                            timer <= '0;
                        end
                    end

                    CENTRE: begin
                        if (centre_done) begin
                            state <= CHECK;
                            count_clear <= 1'b1;
                            timer <= '0;
                        end else if (timed_out(timer, CENTRE_TIMEOUT)) begin
                            failed_state <= state;
                            state <= TRAIN_ERROR;
                        end
                    end

                    // count PRBS errors before declaring the link up
                    CHECK: begin
                        if (timed_out(timer, CHECK_CYCLES)) begin
                            if (synced && error_count <= 16'(CHECK_ERRORS)) begin
                                state <= RUN;
                            end else begin
                                failed_state <= state;
                                state <= TRAIN_ERROR;
                            end
                        end
                    end

                    RUN: ;

                    TRAIN_ERROR: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
